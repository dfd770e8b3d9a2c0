`timescale 1ns / 1ps

module bist (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        sys_en,
    input  logic        sys_we,
    input  logic [3:0]  sys_addr,
    input  logic [15:0] sys_din,

    input  logic [2:0]  code_in,
    input  logic        code_load,

    input  logic        start,
    input  logic [2:0]  floor_code,

    input  logic [15:0] mem_q,

    output logic        mem_en,
    output logic        mem_we,
    output logic [3:0]  mem_addr,
    output logic [15:0] mem_din,
    output logic [2:0]  mem_code,

    output logic        busy,
    output logic        done,
    output logic        pass_valid,
    output logic [2:0]  pass_code,
    output logic [3:0]  codes_passed,
    output logic        fail_valid,
    output logic [3:0]  fail_addr,
    output logic [2:0]  fail_code,
    output logic [9:0]  start_errors,
    output logic [1:0]  error
);

    localparam logic [2:0]  CODE_RESET = 3'd5;
    localparam logic [15:0] EVEN_ROW   = 16'h5555;
    localparam logic [15:0] ODD_ROW    = 16'hAAAA;

    typedef enum logic [1:0] {
        IDLE,
        WRITE,
        MARCH,
        DRAIN
    } state_t;

    // read, complement write, complement read
    typedef enum logic [1:0] {
        READ_TRUE,
        WRITE_COMPLEMENT,
        READ_COMPLEMENT
    } phase_t;

    function automatic logic [15:0] checker_word(input logic [3:0] row, input logic polarity);
        checker_word = (row[0] ? ODD_ROW : EVEN_ROW) ^ {16{polarity}};
    endfunction

    function automatic logic [4:0] count_ones(input logic [15:0] word);
        count_ones = '0;
        for (int i = 0; i < 16; i++)
            count_ones = count_ones + {4'd0, word[i]};
    endfunction

    // strobe edges
    logic code_load_last;
    logic start_last;
    wire  code_load_rise = code_load & ~code_load_last;
    wire  start_rise     = start & ~start_last;

    // code register
    logic [2:0] code_reg;
    logic       code_written;

    // walk
    state_t     state;
    phase_t     phase;
    logic [3:0] addr;
    logic       descending;
    logic       polarity;
    logic [2:0] walk_code;
    logic [2:0] start_code;
    logic       element_failed;

    // operation for the next rising edge
    logic        op_en;
    logic        op_we;
    logic        op_check;
    logic [3:0]  op_addr;
    logic [15:0] op_word;
    logic [2:0]  op_code;

    // operation the macro is running now
    logic        issued_check;
    logic [3:0]  issued_addr;
    logic [15:0] issued_word;
    logic [2:0]  issued_code;

    // compare of the previous read
    wire  [15:0] mismatch_bits = mem_q ^ issued_word;
    wire         miscompare    = issued_check && (mismatch_bits != 16'd0);
    wire         failed_now    = element_failed | miscompare;
    wire         last_addr     = descending ? (addr == 4'd0) : (addr == 4'd15);

    assign busy = (state != IDLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_load_last <= 1'b0;
            start_last     <= 1'b0;
            code_reg       <= CODE_RESET;
            code_written   <= 1'b0;
            error          <= 2'b00;
        end else begin
            code_load_last <= code_load;
            start_last     <= start;

            if (code_load_rise) begin
                if (code_written)
                    error[0] <= 1'b1;
                else begin
                    code_reg     <= code_in;
                    code_written <= 1'b1;
                end
            end

            if (state == IDLE && start_rise && code_reg < floor_code)
                error[1] <= 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            phase          <= READ_TRUE;
            addr           <= 4'd0;
            descending     <= 1'b0;
            polarity       <= 1'b0;
            walk_code      <= CODE_RESET;
            start_code     <= CODE_RESET;
            element_failed <= 1'b0;
            op_en          <= 1'b0;
            op_we          <= 1'b0;
            op_check       <= 1'b0;
            op_addr        <= 4'd0;
            op_word        <= 16'd0;
            op_code        <= CODE_RESET;
            issued_check   <= 1'b0;
            issued_addr    <= 4'd0;
            issued_word    <= 16'd0;
            issued_code    <= CODE_RESET;
            done           <= 1'b0;
            pass_valid     <= 1'b0;
            pass_code      <= 3'd0;
            codes_passed   <= 4'd0;
            fail_valid     <= 1'b0;
            fail_addr      <= 4'd0;
            fail_code      <= 3'd0;
            start_errors   <= 10'd0;
        end else begin
            issued_check <= op_check;
            issued_addr  <= op_addr;
            issued_word  <= op_word;
            issued_code  <= op_code;

            op_en    <= 1'b0;
            op_we    <= 1'b0;
            op_check <= 1'b0;

            // compare
            if (miscompare) begin
                element_failed <= 1'b1;
                if (!fail_valid) begin
                    fail_valid <= 1'b1;
                    fail_addr  <= issued_addr;
                    fail_code  <= issued_code;
                end
            end
            if (issued_check && issued_code == start_code)
                start_errors <= start_errors + {5'd0, count_ones(mismatch_bits)};

            case (state)
                IDLE: begin
                    if (start_rise) begin
                        done         <= (code_reg < floor_code);
                        pass_valid   <= 1'b0;
                        pass_code    <= 3'd0;
                        codes_passed <= 4'd0;
                        fail_valid   <= 1'b0;
                        fail_addr    <= 4'd0;
                        fail_code    <= 3'd0;
                        start_errors <= 10'd0;
                        if (code_reg >= floor_code) begin
                            state          <= WRITE;
                            addr           <= 4'd0;
                            descending     <= 1'b0;
                            polarity       <= 1'b0;
                            walk_code      <= code_reg;
                            start_code     <= code_reg;
                            element_failed <= 1'b0;
                        end
                    end
                end

                WRITE: begin
                    op_en   <= 1'b1;
                    op_we   <= 1'b1;
                    op_addr <= addr;
                    op_word <= checker_word(addr, 1'b0);
                    op_code <= walk_code;
                    addr    <= addr + 4'd1;
                    if (addr == 4'd15) begin
                        state <= MARCH;
                        phase <= READ_TRUE;
                    end
                end

                MARCH: begin
                    op_en   <= 1'b1;
                    op_addr <= addr;
                    op_code <= walk_code;
                    case (phase)
                        READ_TRUE: begin
                            op_check <= 1'b1;
                            op_word  <= checker_word(addr, polarity);
                            phase    <= WRITE_COMPLEMENT;
                        end
                        WRITE_COMPLEMENT: begin
                            op_we   <= 1'b1;
                            op_word <= checker_word(addr, ~polarity);
                            phase   <= READ_COMPLEMENT;
                        end
                        default: begin
                            op_check <= 1'b1;
                            op_word  <= checker_word(addr, ~polarity);
                            phase    <= READ_TRUE;
                            if (last_addr)
                                state <= DRAIN;
                            else
                                addr <= descending ? addr - 4'd1 : addr + 4'd1;
                        end
                    endcase
                end

                // The element result is taken at the edge where the op register
                // is idle, because that is the edge that compares its last read.
                DRAIN: begin
                    if (!op_en) begin
                        if (!failed_now) begin
                            pass_valid   <= 1'b1;
                            pass_code    <= walk_code;
                            codes_passed <= codes_passed + 4'd1;
                        end
                        if (failed_now || walk_code == floor_code || walk_code == 3'd0) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            state          <= MARCH;
                            walk_code      <= walk_code - 3'd1;
                            descending     <= ~descending;
                            polarity       <= ~polarity;
                            addr           <= descending ? 4'd0 : 4'd15;
                            element_failed <= 1'b0;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Launch toward the macro on the falling edge because its input
    // latches are open while clk is low and close at the rising edge.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mem_en   <= 1'b0;
            mem_we   <= 1'b0;
            mem_addr <= 4'd0;
            mem_din  <= 16'd0;
            mem_code <= CODE_RESET;
        end else if (busy) begin
            mem_en   <= op_en;
            mem_we   <= op_we;
            mem_addr <= op_addr;
            mem_din  <= op_word;
            mem_code <= op_code;
        end else begin
            mem_en   <= sys_en;
            mem_we   <= sys_we;
            mem_addr <= sys_addr;
            mem_din  <= sys_din;
            mem_code <= code_reg;
        end
    end

endmodule
