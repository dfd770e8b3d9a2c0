`timescale 1ns / 1ps

module sram16x16_model (
    input  logic        clk,
    input  logic        en,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic [2:0]  code,
    output logic [15:0] q
);

    // timing from CLK (ns), bitline capacitance (fF), read currents (uA), offsets (mV)
    real t_wl;
    real t_sae [8];
    real t_out;
    real c_bl;
    real i_read [2];
    real offset [16];

    // read current of each cell, indexed [row][column][value held]
    real i_cell [16][16][2];

    logic [15:0] memory [16];

    // Typical-corner figures of the model bench on the extracted column, kept where no
    // parameter file sets them. The model bench always gives its own.
    initial begin
        string path;
        t_wl   = 0.664;
        t_sae  = '{0.445, 0.721, 1.033, 1.355, 1.686, 2.016, 2.350, 2.675};
        t_out  = 0.470;
        c_bl   = 24.4;
        i_read = '{53.7, 53.7};
        for (int column = 0; column < 16; column++)
            offset[column] = 0.0;
        for (int row = 0; row < 16; row++) begin
            memory[row] = 'x;
            for (int column = 0; column < 16; column++) begin
                i_cell[row][column][0] = i_read[0];
                i_cell[row][column][1] = i_read[1];
            end
        end
        q = 'x;
        if ($value$plusargs("params=%s", path))
            load_params(path);
    end

    function automatic logic [7:0] first_character(input logic [8*32:1] token);
        for (int index = 32; index > 0; index--)
            if (token[8*index -: 8] != 8'd0)
                return token[8*index -: 8];
        return 8'd0;
    endfunction

    // parameter file, one entry a line:
    //   t_wl_ns T | t_sae_ns T0 .. T7 | t_out_ns T | c_bl_ff C | i_read_ua I0 I1
    //   offset_mv O (every column) | offset_mv COLUMN O | cell ROW COLUMN I0 I1 | word ROW HEX
    // A cell line must come after i_read_ua, which resets every cell.
    task automatic load_params(input string path);
        integer file, count, row, column;
        reg [8*32:1] key;
        reg [8*512:1] line;
        real value [8];
        logic [15:0] word;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sram16x16_model: cannot open parameter file %s", path);
        while ($fgets(line, file)) begin
            count = $sscanf(line, "%s", key);
            if (count < 1 || first_character(key) == "#")
                continue;
            case (key)
                "t_wl_ns":  count = $sscanf(line, "%s %f", key, t_wl) - 1;
                "t_out_ns": count = $sscanf(line, "%s %f", key, t_out) - 1;
                "c_bl_ff":  count = $sscanf(line, "%s %f", key, c_bl) - 1;
                "t_sae_ns": begin
                    count = $sscanf(line, "%s %f %f %f %f %f %f %f %f", key, value[0], value[1], value[2], value[3],
                                    value[4], value[5], value[6], value[7]) - 8;
                    for (int index = 0; index < 8; index++)
                        t_sae[index] = value[index];
                end
                "i_read_ua": begin
                    count = $sscanf(line, "%s %f %f", key, i_read[0], i_read[1]) - 2;
                    for (row = 0; row < 16; row++)
                        for (column = 0; column < 16; column++) begin
                            i_cell[row][column][0] = i_read[0];
                            i_cell[row][column][1] = i_read[1];
                        end
                end
                "offset_mv": begin
                    count = $sscanf(line, "%s %f %f", key, value[0], value[1]);
                    if (count == 2) begin
                        for (column = 0; column < 16; column++)
                            offset[column] = value[0];
                        count = 1;
                    end else if (count == 3 && value[0] >= 0 && value[0] < 16) begin
                        offset[$rtoi(value[0])] = value[1];
                        count = 1;
                    end else
                        count = 0;
                end
                "cell": begin
                    count = $sscanf(line, "%s %d %d %f %f", key, row, column, value[0], value[1]) - 4;
                    if (count == 1 && row >= 0 && row < 16 && column >= 0 && column < 16) begin
                        i_cell[row][column][0] = value[0];
                        i_cell[row][column][1] = value[1];
                    end else
                        count = 0;
                end
                "word": begin
                    count = $sscanf(line, "%s %d %h", key, row, word) - 2;
                    if (count == 1 && row >= 0 && row < 16)
                        memory[row] = word;
                    else
                        count = 0;
                end
                default: count = 0;
            endcase
            if (count != 1)
                $fatal(1, "sram16x16_model: cannot read '%0s' in %s", line, path);
        end
        $fclose(file);
        if (c_bl <= 0.0)
            $fatal(1, "sram16x16_model: c_bl_ff must be positive in %s", path);
    endtask

    // bitline differential at SAE, bl minus blb (mV), of the cell at row and column holding value
    function automatic real differential(input int row, input int column, input logic value, input int sense_code);
        real window, swing;
        window = t_sae[sense_code] - t_wl;
        if (window < 0.0)
            window = 0.0;
        swing = 1000.0 * i_cell[row][column][value] * window / c_bl;
        return value ? swing : -swing;
    endfunction

    // each column reads 1 when its differential is above its offset
    function automatic logic [15:0] sense(input logic [3:0] row, input logic [2:0] sense_code);
        logic [15:0] word;
        for (int column = 0; column < 16; column++) begin
            if ($isunknown(memory[row][column]))
                word[column] = 1'bx;
            else
                word[column] = differential(row, column, memory[row][column], sense_code) > offset[column];
        end
        return word;
    endfunction

    // an access starts at the rising edge with its inputs latched there
    always @(posedge clk) begin
        if (en === 1'b1 && !$isunknown(we) && !$isunknown(a) && !$isunknown(code)) begin
            if (we)
                memory[a] <= d;
            else
                q <= #(t_sae[code] + t_out) sense(a, code);
        end else if (en !== 1'b0) begin
            q <= 'x;
            if (we !== 1'b0 && !$isunknown(a))
                memory[a] <= 'x;
        end
    end

endmodule
