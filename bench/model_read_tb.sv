`timescale 1ns / 1ps

module model_read_tb;

    localparam real PERIOD = 10.0;

    logic        clk = 1'b0;
    logic        en = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  a = 4'd0;
    logic [15:0] d = 16'd0;
    logic [2:0]  code = 3'd5;
    logic [15:0] q;

    sram16x16_model memory (.clk, .en, .we, .a, .d, .code, .q);

    always #(PERIOD / 2) clk = ~clk;

    // last change of each Q bit
    real changed [16];
    logic [15:0] previous;
    initial previous = 'x;
    always @(q) begin
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (q[bit_index] !== previous[bit_index])
                changed[bit_index] = $realtime;
        previous = q;
    end

    // the sequence file has one access a line: we, address, data and the word expected on Q (hex), and the code
    initial begin
        string path;
        integer file, count, cycles, errors, reads;
        logic [3:0]  address [$];
        logic [15:0] data [$], expected [$];
        logic [2:0]  codes [$];
        logic        write [$];
        logic [15:0] word, wanted;
        logic [3:0]  row;
        logic [2:0]  sense_code;
        logic        writing;
        real         launch, edge_time, worst, access;

        if (!$value$plusargs("sequence=%s", path))
            $fatal(1, "model_read_tb: no +sequence=FILE");
        if (!$value$plusargs("en_rise=%f", launch))
            $fatal(1, "model_read_tb: no +en_rise=NS");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_read_tb: cannot open %s", path);
        while (($fscanf(file, "%d %h %h %h %d", writing, row, word, wanted, sense_code)) == 5) begin
            write.push_back(writing);
            codes.push_back(sense_code);
            address.push_back(row);
            data.push_back(word);
            expected.push_back(wanted);
        end
        $fclose(file);
        cycles = write.size();
        if (cycles == 0)
            $fatal(1, "model_read_tb: %s holds no access", path);

        // The first access is launched with EN, the others at the falling edge before their own.
        // Each read is judged 0.1 ns before the next rising edge, after the next launch.
        worst = -1.0;
        errors = 0;
        reads = 0;
        for (int cycle = 0; cycle <= cycles; cycle++) begin
            if (cycle < cycles) begin
                #((cycle == 0 ? launch : PERIOD * cycle) - $realtime);
                en = 1'b1;
                we = write[cycle];
                a = address[cycle];
                d = data[cycle];
                code = codes[cycle];
            end
            if (cycle > 0) begin
                edge_time = PERIOD * (cycle - 1) + PERIOD / 2;
                #(edge_time + PERIOD - 0.1 - $realtime);
                if (!write[cycle - 1]) begin
                    $display("model_read%0d_dv_mv = %.4f", reads, memory.differential_mv[0]);
                    reads++;
                    if (q !== expected[cycle - 1]) begin
                        errors++;
                        $display("read %0d of row %0d gave %h, expected %h", reads, address[cycle - 1], q, expected[cycle - 1]);
                    end
                    for (int bit_index = 0; bit_index < 16; bit_index++) begin
                        access = changed[bit_index] - edge_time;
                        if (changed[bit_index] >= edge_time && access > worst)
                            worst = access;
                    end
                end
            end
            for (int bit_index = 0; bit_index < 16; bit_index++)
                changed[bit_index] = -1.0;
        end

        $display("model_errors = %0d", errors);
        if (worst < 0.0)
            $fatal(1, "model_read_tb: Q never changed after a read");
        $display("model_access_ns = %.4f", worst);
        $finish;
    end

endmodule
