`timescale 1ns / 1ps

module yield_walk_tb;

    localparam real PERIOD = 10.0;
    localparam int  WALK_LIMIT = 1000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [2:0]  code_in = 3'd7;
    logic        code_load = 1'b0;
    logic        start = 1'b0;

    logic [15:0] mem_q, mem_din;
    logic        mem_en, mem_we;
    logic [3:0]  mem_addr;
    logic [2:0]  mem_code;
    logic        busy, done, pass_valid, fail_valid;
    logic [2:0]  pass_code, fail_code;
    logic [3:0]  codes_passed, fail_addr;
    logic [9:0]  start_errors;
    logic [1:0]  error;

    bist controller (.clk, .rst_n, .sys_en(1'b0), .sys_we(1'b0), .sys_addr(4'd0), .sys_din(16'd0), .code_in,
                     .code_load, .start, .floor_code(3'd0), .mem_q, .mem_en, .mem_we, .mem_addr, .mem_din, .mem_code,
                     .busy, .done, .pass_valid, .pass_code, .codes_passed, .fail_valid, .fail_addr, .fail_code,
                     .start_errors, .error);

    sram16x16_model memory (.clk, .en(mem_en), .we(mem_we), .a(mem_addr), .d(mem_din), .code(mem_code), .q(mem_q));

    always #(PERIOD / 2) clk = ~clk;

    // the whole walk, from code 7 down to code 0
    initial begin
        int cycles;
        repeat (2) @(posedge clk);
        #1 rst_n = 1'b1;
        @(posedge clk) #1 code_load = 1'b1;
        @(posedge clk) #1 code_load = 1'b0;
        start = 1'b1;
        cycles = 0;
        do begin
            @(posedge clk) #1;
            cycles++;
        end while (!done && cycles < WALK_LIMIT);
        if (!done || error != 2'b00)
            $fatal(1, "yield_walk_tb: the walk did not end cleanly (done %b, error %b)", done, error);
        $display("pass_valid = %0d", pass_valid);
        $display("pass_code = %0d", pass_code);
        $display("codes_passed = %0d", codes_passed);
        $display("fail_valid = %0d", fail_valid);
        $display("fail_code = %0d", fail_code);
        $finish;
    end

endmodule
