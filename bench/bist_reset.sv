`timescale 1ns / 1ps

module bist_reset;

    logic        clk = 1'b0;
    logic        rst_n;

    logic        sys_en = 1'b0;
    logic        sys_we = 1'b0;
    logic [3:0]  sys_addr = 4'd0;
    logic [15:0] sys_din = 16'd0;
    logic [2:0]  code_in = 3'd0;
    logic        code_load = 1'b0;
    logic        start = 1'b0;
    logic [2:0]  floor_code = 3'd0;

    // the macro's Q before its first read
    logic [15:0] mem_q = 'x;

    logic        mem_en;
    logic        mem_we;
    logic [3:0]  mem_addr;
    logic [15:0] mem_din;
    logic [2:0]  mem_code;
    logic        busy;
    logic        done;
    logic        pass_valid;
    logic [2:0]  pass_code;
    logic [3:0]  codes_passed;
    logic        fail_valid;
    logic [3:0]  fail_addr;
    logic [2:0]  fail_code;
    logic [9:0]  start_errors;
    logic [1:0]  error;

    bist dut (.*);

    always #5 clk = ~clk;

    localparam int OUTPUT_BITS = 55;

    wire [OUTPUT_BITS-1:0] outputs = {mem_en, mem_we, mem_addr, mem_din, mem_code, busy, done, pass_valid,
                                      pass_code, codes_passed, fail_valid, fail_addr, fail_code, start_errors,
                                      error};

    logic [OUTPUT_BITS-1:0] unknown = '0;

    task automatic sample(input string when);
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
        $display("%s, t = %0d ns: outputs %b", when, $time, outputs);
    endtask

    initial begin
        // asserted after time zero so that the reset edge is not lost in a race with the registers
        #1 rst_n = 1'b0;
        #1 sample("reset asserted, no clock edge yet");
        #22 sample("two clock cycles in reset");

        // released after a falling edge, as the tester launches it
        #3 rst_n = 1'b1;
        #32 sample("three cycles after release");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
