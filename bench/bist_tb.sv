`timescale 1ns / 1ps

module bist_tb;

    localparam real PERIOD = 10.0;
    localparam int  WALK_LIMIT = 1000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        sys_en = 1'b0;
    logic        sys_we = 1'b0;
    logic [3:0]  sys_addr = 4'd0;
    logic [15:0] sys_din = 16'd0;
    logic [2:0]  code_in = 3'd0;
    logic        code_load = 1'b0;
    logic        start = 1'b0;
    logic [2:0]  floor_code = 3'd3;

    logic [15:0] mem_q;
    logic        mem_en, mem_we;
    logic [3:0]  mem_addr;
    logic [15:0] mem_din;
    logic [2:0]  mem_code;
    logic        busy, done, pass_valid, fail_valid;
    logic [2:0]  pass_code, fail_code;
    logic [3:0]  codes_passed, fail_addr;
    logic [9:0]  start_errors;
    logic [1:0]  error;

    // a stuck-at-0 address bit between the controller and the macro, for one case
    logic        stuck_a3 = 1'b0;
    wire  [3:0]  macro_addr = stuck_a3 ? {1'b0, mem_addr[2:0]} : mem_addr;

    bist controller (.*);

    sram16x16_model memory (.clk, .en(mem_en), .we(mem_we), .a(macro_addr), .d(mem_din), .code(mem_code), .q(mem_q));

    always #(PERIOD / 2) clk = ~clk;

    // codes that reached the macro with a read, as a mask
    logic [7:0] read_codes = 8'd0;
    always @(posedge clk)
        if (mem_en === 1'b1 && mem_we === 1'b0)
            read_codes[mem_code] <= 1'b1;

    // Icarus compares a string wrongly in a case statement, so the case name is a vector
    logic [8*40:1] name;
    int mistakes = 0;

    task automatic expect_value(input string what, input int seen, input int wanted);
        if (seen !== wanted) begin
            mistakes++;
            $display("  %s: %0d, expected %0d", what, seen, wanted);
        end
    endtask

    task automatic expect_word(input string what, input logic [15:0] seen, input logic [15:0] wanted);
        if (seen !== wanted) begin
            mistakes++;
            $display("  %s: %h, expected %h", what, seen, wanted);
        end
    endtask

    // controller interface
    task automatic load_code(input logic [2:0] code);
        @(posedge clk) #1;
        code_in = code;
        code_load = 1'b1;
        @(posedge clk) #1;
        code_load = 1'b0;
    endtask

    task automatic run_screen(input logic [2:0] lowest);
        int cycles;
        floor_code = lowest;
        read_codes = 8'd0;
        @(posedge clk) #1;
        start = 1'b1;
        @(posedge clk) #1;
        cycles = 0;
        while (!done && cycles < WALK_LIMIT) begin
            @(posedge clk) #1;
            cycles++;
        end
        start = 1'b0;
        if (!done) begin
            mistakes++;
            $display("  the walk did not end within %0d cycles", WALK_LIMIT);
        end
        @(posedge clk) #1;
    endtask

    // Mission port: the controller passes the inputs on at the falling edge and the macro takes them at
    // the rising edge after it, so a read's Q is taken just before the edge that follows its access.
    task automatic system_write(input logic [3:0] row, input logic [15:0] word);
        @(posedge clk) #1;
        sys_en = 1'b1;
        sys_we = 1'b1;
        sys_addr = row;
        sys_din = word;
        @(posedge clk) #1;
        sys_en = 1'b0;
        sys_we = 1'b0;
    endtask

    task automatic system_read(input logic [3:0] row, output logic [15:0] word);
        @(posedge clk) #1;
        sys_en = 1'b1;
        sys_we = 1'b0;
        sys_addr = row;
        @(posedge clk) #1;
        sys_en = 1'b0;
        #(PERIOD - 1.1) word = mem_q;
    endtask

    task automatic check_walk(input int passed, input logic valid_pass, input int pass, input logic valid_fail,
                              input int address, input int code, input int errors);
        expect_value("busy", busy, 0);
        expect_value("done", done, 1);
        expect_value("codes_passed", codes_passed, passed);
        expect_value("pass_valid", pass_valid, valid_pass);
        if (valid_pass)
            expect_value("pass_code", pass_code, pass);
        expect_value("fail_valid", fail_valid, valid_fail);
        if (valid_fail) begin
            expect_value("fail_addr", fail_addr, address);
            expect_value("fail_code", fail_code, code);
        end
        expect_value("error bits", error, errors);
    endtask

    initial begin
        logic [15:0] word;

        if (!$value$plusargs("case=%s", name))
            $fatal(1, "bist_tb: no +case=NAME");
        repeat (2) @(posedge clk);
        #1 rst_n = 1'b1;

        case (name)
            // one cell of row 15 too weak below code 5
            "row15_fails_at_4": begin
                run_screen(3'd3);
                check_walk(1, 1, 5, 1, 15, 4, 0);
                expect_value("start_errors", start_errors, 0);
            end

            // one cell of row 0 too weak below code 4
            "row0_fails_at_3": begin
                run_screen(3'd3);
                check_walk(2, 1, 4, 1, 0, 3, 0);
            end

            // every cell strong: codes 5, 4 and 3 pass and the walk stops at the floor
            "all_pass_to_floor": begin
                run_screen(3'd3);
                check_walk(3, 1, 3, 0, 0, 0, 0);
                expect_value("start_errors", start_errors, 0);
                expect_value("read codes", read_codes, 8'b0011_1000);
            end

            // a code loaded below the floor: no walk, error bit 1
            "start_below_floor": begin
                load_code(3'd2);
                run_screen(3'd3);
                check_walk(0, 0, 0, 0, 0, 0, 2'b10);
                expect_value("read codes", read_codes, 8'd0);
            end

            // the reset code 5 with a floor of 6: no walk, error bit 1
            "floor_above_start": begin
                run_screen(3'd6);
                check_walk(0, 0, 0, 0, 0, 0, 2'b10);
                expect_value("read codes", read_codes, 8'd0);
            end

            // a second load is ignored and sets error bit 0; the walk starts at the first code
            "second_code_load": begin
                load_code(3'd4);
                load_code(3'd6);
                run_screen(3'd3);
                check_walk(2, 1, 3, 0, 0, 0, 2'b01);
                expect_value("read codes", read_codes, 8'b0001_1000);
            end

            // A[3] stuck low: rows 8 to 15 land on rows 0 to 7, and row 8's first read finds row 0 complemented
            "stuck_address_bit": begin
                stuck_a3 = 1'b1;
                run_screen(3'd3);
                check_walk(0, 0, 0, 1, 8, 5, 0);
            end

            // A cell of row 7 is weak only when it holds 0, in a column whose offset favours 1. The cell of
            // row 3 in the same column is weak only when it holds 1, which that offset hides, so the walk must
            // name row 7 although the ascending march reads row 3 first.
            "weak_one_side": begin
                run_screen(3'd3);
                check_walk(0, 0, 0, 1, 7, 5, 0);
                system_write(4'd7, 16'h0000);
                system_read(4'd7, word);
                expect_word("row 7 holding 0", word, 16'h1000);
                system_write(4'd7, 16'hFFFF);
                system_read(4'd7, word);
                expect_word("row 7 holding 1", word, 16'hFFFF);
                system_write(4'd3, 16'h0000);
                system_read(4'd3, word);
                expect_word("row 3 holding 0", word, 16'h0000);
                system_write(4'd3, 16'hFFFF);
                system_read(4'd3, word);
                expect_word("row 3 holding 1", word, 16'hFFFF);
            end

            // code 3 loaded, system traffic through the mission port; row 0's weak cell reads wrong at code 3,
            // which shows the loaded code at the macro
            "mission_port": begin
                load_code(3'd3);
                system_write(4'd0, 16'hFFFF);
                system_write(4'd9, 16'h1234);
                system_read(4'd9, word);
                expect_word("row 9", word, 16'h1234);
                system_read(4'd0, word);
                expect_word("row 0", word, 16'hFDFF);
                system_write(4'd0, 16'h0000);
                system_read(4'd0, word);
                expect_word("row 0 rewritten", word, 16'h0000);
                expect_value("read codes", read_codes, 8'b0000_1000);
                expect_value("busy", busy, 0);
                expect_value("error bits", error, 0);
            end

            default: $fatal(1, "bist_tb: no case %0s", name);
        endcase

        if (mistakes == 0)
            $display("case %0s: pass", name);
        else
            $display("case %0s: fail, %0d mismatches", name, mistakes);
        $finish;
    end

endmodule
