// =============================================================================
// gilt_gain_tb.sv -- channel model weights of listed edge codes
// =============================================================================

`timescale 1ns / 1ps

module gilt_gain_tb;

    logic       rst_n = 1'b0;
    logic [2:0] rise_coarse, rise_tap, fall_coarse, fall_tap, trim;
    real        frequency_hz;
    real        width_ps, centre_ps, gain_re, gain_im;

    gilt_channel_model channel (
        .rst_n, .rise_coarse, .rise_tap, .fall_coarse, .fall_tap, .trim,
        .frequency_hz, .width_ps, .centre_ps, .gain_re, .gain_im
    );

    string cases_path, output_path, line, rest;
    int    cases, results, count;
    int    code [0:3];

    initial begin
        if (!$value$plusargs("cases=%s", cases_path) || !$value$plusargs("output=%s", output_path)
            || !$value$plusargs("frequency=%f", frequency_hz))
            $fatal(1, "gilt_gain_tb needs +cases=, +output= and +frequency=");
        cases = $fopen(cases_path, "r");
        if (cases == 0) $fatal(1, "case file %s cannot be read", cases_path);
        results = $fopen(output_path, "w");
        if (results == 0) $fatal(1, "%s cannot be written", output_path);

        // parameters are read at time 0
        #1;
        trim = 3'(channel.trim_code);

        // one case a line: rise_coarse rise_tap fall_coarse fall_tap
        count = 0;
        while ($fgets(line, cases) != 0) begin
            if ($sscanf(line, "%d %d %d %d %s", code[0], code[1], code[2], code[3], rest) != 4
                || code[0] > 7 || code[1] > 7 || code[2] > 7 || code[3] > 7
                || code[0] < 0 || code[1] < 0 || code[2] < 0 || code[3] < 0)
                $fatal(1, "case line '%s' is not four codes from 0 to 7", line);
            rst_n = 1'b0;
            #1;
            {rise_coarse, rise_tap, fall_coarse, fall_tap} = {code[0][2:0], code[1][2:0], code[2][2:0], code[3][2:0]};
            #1;
            rst_n = 1'b1;
            #1;
            $fdisplay(results, "%.6f %.6f %.9e %.9e", width_ps, centre_ps, gain_re, gain_im);
            count++;
        end
        $fclose(cases);
        $fclose(results);
        $display("cases = %0d", count);
        $finish;
    end

endmodule
