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

    // the wordline and its read current are tabled at 0.1 to 0.9 vdd in steps of 0.1, 0.95 and 0.99 vdd
    localparam int  LEVELS = 11;

    // the reading bitline's current is tabled at 0.9 vdd down to 0.1 vdd, in steps of 0.1 vdd
    localparam int  BITLINE_LEVELS = 9;

    // a latch input below this (mV) is taken as metastable, so the column reads unknown
    localparam real METASTABLE_MV = 1e-3;

    // supply (V), times from CLK (ns), bitline capacitance (fF), read currents (uA), offsets (mV)
    real vdd;
    real t_wordline [LEVELS];
    real read_shape [LEVELS];
    real bitline_shape [BITLINE_LEVELS];
    real t_sae [8];
    real t_out;
    int  out_code;
    real tau;
    real c_bl;
    real i_read [2];
    real offset [16];

    // read current of each cell, indexed [row][column][value held]
    real i_cell [16][16][2];

    // nominal differential of the read on which t_out was taken (mV)
    real reference_mv;

    // differential at SAE of the last read, per column (mV, bl minus blb)
    real differential_mv [16];

    logic [15:0] memory [16];

    // Typical-corner figures of the model bench on the schematic cell and column, kept where no
    // parameter file sets them. The model bench always gives its own.
    initial begin
        string path;
        vdd           = 1.2;
        t_wordline    = '{0.614, 0.642, 0.687, 0.742, 0.803, 0.871, 0.950, 1.047, 1.196, 1.332, 1.640};
        read_shape    = '{0.000, 0.006, 0.035, 0.095, 0.187, 0.310, 0.458, 0.626, 0.808, 0.903, 0.981};
        bitline_shape = '{0.993, 0.983, 0.971, 0.947, 0.895, 0.798, 0.658, 0.474, 0.253};
        t_sae         = '{0.386, 0.661, 0.972, 1.301, 1.630, 1.949, 2.289, 2.629};
        t_out         = 0.331;
        out_code      = 5;
        tau           = 0.039;
        c_bl          = 13.5;
        i_read        = '{8.40, 8.40};
        for (int column = 0; column < 16; column++)
            offset[column] = 0.0;
        for (int row = 0; row < 16; row++) begin
            memory[row] = 'x;
            for (int column = 0; column < 16; column++)
                for (int value = 0; value < 2; value++)
                    i_cell[row][column][value] = i_read[value];
        end
        q = 'x;
        if ($value$plusargs("params=%s", path))
            load_params(path);
        reference_mv = magnitude(swing_mv((i_read[0] + i_read[1]) / 2.0, out_code));
    end

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic logic [7:0] first_character(input logic [8*32:1] token);
        for (int index = 32; index > 0; index--)
            if (token[8*index -: 8] != 8'd0)
                return token[8*index -: 8];
        return 8'd0;
    endfunction

    // parameter file, one entry a line (doc/model.rst has the table)
    task automatic load_params(input string path);
        integer file, count, row, column;
        reg [8*32:1] key;
        reg [8*512:1] line;
        real value [LEVELS];
        logic [15:0] word;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sram16x16_model: cannot open parameter file %s", path);
        while ($fgets(line, file)) begin
            count = $sscanf(line, "%s", key);
            if (count < 1 || first_character(key) == "#")
                continue;
            case (key)
                "vdd_v":    count = $sscanf(line, "%s %f", key, vdd) - 1;
                "c_bl_ff":  count = $sscanf(line, "%s %f", key, c_bl) - 1;
                "tau_ns":   count = $sscanf(line, "%s %f", key, tau) - 1;
                "t_out_ns": begin
                    count = $sscanf(line, "%s %f %f", key, t_out, value[0]);
                    out_code = count == 3 && value[0] >= 0 && value[0] < 8 ? $rtoi(value[0]) : -1;
                    count = count == 2 || out_code >= 0 ? 1 : 0;
                end
                // a wordline that steps to vdd at one time
                "t_wl_ns": begin
                    count = $sscanf(line, "%s %f", key, value[0]) - 1;
                    for (int level = 0; level < LEVELS; level++)
                        t_wordline[level] = value[0];
                end
                "wordline_ns": begin
                    count = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %f %f", key, value[0], value[1], value[2],
                                    value[3], value[4], value[5], value[6], value[7], value[8], value[9],
                                    value[10]) - LEVELS;
                    for (int level = 0; level < LEVELS; level++)
                        t_wordline[level] = value[level];
                end
                "read_shape": begin
                    count = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %f %f", key, value[0], value[1], value[2],
                                    value[3], value[4], value[5], value[6], value[7], value[8], value[9],
                                    value[10]) - LEVELS;
                    for (int level = 0; level < LEVELS; level++)
                        read_shape[level] = value[level];
                end
                "bitline_shape": begin
                    count = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f", key, value[0], value[1], value[2],
                                    value[3], value[4], value[5], value[6], value[7], value[8]) - BITLINE_LEVELS;
                    for (int level = 0; level < BITLINE_LEVELS; level++)
                        bitline_shape[level] = value[level];
                end
                "t_sae_ns": begin
                    count = $sscanf(line, "%s %f %f %f %f %f %f %f %f", key, value[0], value[1], value[2], value[3],
                                    value[4], value[5], value[6], value[7]) - 8;
                    for (int index = 0; index < 8; index++)
                        t_sae[index] = value[index];
                end
                "i_read_ua": begin
                    count = $sscanf(line, "%s %f %f", key, i_read[0], i_read[1]) - 2;
                    for (row = 0; row < 16; row++)
                        for (column = 0; column < 16; column++)
                            for (int value = 0; value < 2; value++)
                                i_cell[row][column][value] = i_read[value];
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
        if (c_bl <= 0.0 || vdd <= 0.0)
            $fatal(1, "sram16x16_model: c_bl_ff and vdd_v must be positive in %s", path);
        for (int level = 1; level < LEVELS; level++)
            if (t_wordline[level] < t_wordline[level - 1])
                $fatal(1, "sram16x16_model: wordline_ns must not fall in %s", path);
    endtask

    // Charge that the cell has moved by time_ns, in ns of its full read current. The wordline is
    // piecewise linear through its level times and the current follows it through read_shape;
    // from the last level on the cell gives its full current.
    function automatic real charge_time(input real time_ns);
        real total, start, stop, reach, shape_start, shape_end;
        total = 0.0;
        for (int level = 1; level < LEVELS; level++) begin
            start = t_wordline[level - 1];
            stop = t_wordline[level];
            if (time_ns <= start)
                return total;
            if (stop > start) begin
                reach = (time_ns < stop ? time_ns : stop) - start;
                shape_start = read_shape[level - 1];
                shape_end = shape_start + (read_shape[level] - shape_start) * reach / (stop - start);
                total += reach * (shape_start + shape_end) / 2.0;
            end
        end
        if (time_ns > t_wordline[LEVELS - 1])
            total += time_ns - t_wordline[LEVELS - 1];
        return total;
    endfunction

    // Swing (mV) of a bitline that would have moved free_mv at full current. The current falls with
    // the bitline as bitline_shape says, linearly between levels and to zero at the rail, so in each
    // segment dv/dx = g(v) and the swing is solved in closed form.
    function automatic real rail_limit(input real free_mv);
        real left, top, bottom, current, next, slope, cost;
        left = free_mv;
        top = 0.0;
        current = 1.0;
        for (int level = 0; level <= BITLINE_LEVELS; level++) begin
            bottom = 100.0 * vdd * (level + 1);
            next = level < BITLINE_LEVELS ? bitline_shape[level] : 0.0;
            if (next < 0.0)
                next = 0.0;
            slope = (next - current) / (bottom - top);
            if (slope == 0.0)
                cost = (bottom - top) / current;
            else if (next > 0.0)
                cost = $ln(next / current) / slope;
            if (next == 0.0 || left < cost)
                return top + (slope == 0.0 ? current * left : current * ($exp(slope * left) - 1.0) / slope);
            left -= cost;
            top = bottom;
            current = next;
        end
        return 1000.0 * vdd;
    endfunction

    // bitline swing at SAE (mV) of a cell with the given read current
    function automatic real swing_mv(input real current_ua, input int sense_code);
        if (sense_code < 0)
            return 0.0;
        return rail_limit(1000.0 * current_ua * charge_time(t_sae[sense_code]) / c_bl);
    endfunction

    // SAE to Q (ns): t_out at the reference read, longer by tau for each factor of e that the
    // latch input falls below the reference
    function automatic real sense_to_q(input real input_mv);
        if (tau == 0.0 || reference_mv == 0.0)
            return t_out;
        return t_out + tau * $ln(reference_mv / magnitude(input_mv));
    endfunction

    // one read: each column compares its differential with its own offset and sets its bit of Q
    task automatic read_row(input logic [3:0] row, input logic [2:0] sense_code);
        logic value;
        real input_mv;
        for (int column = 0; column < 16; column++) begin
            value = memory[row][column];
            if ($isunknown(value)) begin
                differential_mv[column] = 0.0;
                q[column] <= #(t_sae[sense_code] + t_out) 1'bx;
            end else begin
                differential_mv[column] = swing_mv(i_cell[row][column][value], sense_code);
                if (!value)
                    differential_mv[column] = -differential_mv[column];
                input_mv = differential_mv[column] - offset[column];
                if (magnitude(input_mv) < METASTABLE_MV)
                    q[column] <= #(t_sae[sense_code] + t_out) 1'bx;
                else
                    q[column] <= #(t_sae[sense_code] + sense_to_q(input_mv)) input_mv > 0.0;
            end
        end
    endtask

    // an access starts at the rising edge with its inputs latched there
    always @(posedge clk) begin
        if (en === 1'b1 && !$isunknown(we) && !$isunknown(a) && !$isunknown(code)) begin
            if (we)
                memory[a] <= d;
            else
                read_row(a, code);
        end else if (en !== 1'b0) begin
            q <= 'x;
            if (we !== 1'b0 && !$isunknown(a))
                memory[a] <= 'x;
        end
    end

endmodule
