// =============================================================================
// gilt_array_tb.sv -- three-element array pattern from the channel model
// =============================================================================

`timescale 1ns / 1ps

module gilt_array_tb;

    localparam real PI      = 3.14159265358979323846;
    localparam real LSB_DEG = 5.625;
    localparam real BEAM    = 50.0;
    localparam real NULL_A  = -60.0;
    localparam real NULL_B  = 15.0;
    // floor of |AF| against the beam, to keep a perfect null finite (-240 dB)
    localparam real FLOOR   = 1e-12;

    // -------------------------------------------------------------------------
    // Elements
    // -------------------------------------------------------------------------
    // Each element has its own decoder clock and reset. The channel rst_n is
    // one net for the array, as on the chip.

    logic       channel_rst_n = 1'b0;
    logic [2:0] trim;
    real        frequency_hz = 0.0;
    logic [5:0] phase_code [0:2];
    logic [5:0] width_code [0:2];
    real        weight_re  [0:2];
    real        weight_im  [0:2];

    for (genvar n = 0; n < 3; n++) begin : element
        logic       clk = 1'b0;
        logic       reset_n = 1'b0;
        logic [2:0] rise_coarse, rise_tap, fall_coarse, fall_tap;
        real        width_ps, centre_ps, gain_re, gain_im;

        // periods of 8, 10 and 12 ns
        always #(4 + n) clk = ~clk;

        gilt_decoder decoder (
            .clk, .reset_n, .channel_rst_n, .phase(phase_code[n]), .width(width_code[n]),
            .rise_coarse, .rise_tap, .fall_coarse, .fall_tap
        );

        gilt_channel_model channel (
            .rst_n(channel_rst_n), .rise_coarse, .rise_tap, .fall_coarse, .fall_tap, .trim,
            .frequency_hz, .width_ps, .centre_ps, .gain_re, .gain_im
        );

        initial begin
            repeat (2 + n) @(negedge clk);
            reset_n = 1'b1;
        end

        always @* begin
            weight_re[n] = gain_re;
            weight_im[n] = gain_im;
        end
    end

    // -------------------------------------------------------------------------
    // Array factor
    // -------------------------------------------------------------------------
    // Elements half a wavelength apart, element 0 first.

    function automatic real response(input real theta_deg);
        real re, im, shift;
        re = 0.0;
        im = 0.0;
        for (int n = 0; n < 3; n++) begin
            shift = -PI * n * $sin(theta_deg * PI / 180.0);
            re += weight_re[n] * $cos(shift) - weight_im[n] * $sin(shift);
            im += weight_re[n] * $sin(shift) + weight_im[n] * $cos(shift);
        end
        return $sqrt(re * re + im * im);
    endfunction

    // response in dB against the beam
    function automatic real relative_db(input real beam, input real value);
        return 20.0 * $log10((value > FLOOR * beam ? value : FLOOR * beam) / beam);
    endfunction

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    real   target_re [0:2];
    real   target_im [0:2];
    int    expected_p [0:2];
    int    expected_w [0:2];
    real   magnitude, angle_deg, beam, null_a, null_b, depth_a, depth_b, theta;
    int    w, p, pattern;
    string pattern_path;

    initial begin
        target_re[0] =  0.977; target_im[0] =  0.216; expected_p[0] =  2; expected_w[0] = 32;
        target_re[1] =  0.286; target_im[1] = -0.261; expected_p[1] = 56; expected_w[1] =  8;
        target_re[2] = -0.120; target_im[2] = -0.994; expected_p[2] = 47; expected_w[2] = 32;
        if (!$value$plusargs("pattern=%s", pattern_path)) $fatal(1, "gilt_array_tb needs +pattern=");

        // quantize the targets to codes
        for (int n = 0; n < 3; n++) begin
            magnitude = $sqrt(target_re[n] * target_re[n] + target_im[n] * target_im[n]);
            w = $rtoi($floor(64.0 / PI * $asin(magnitude < 1.0 ? magnitude : 1.0) + 0.5));
            angle_deg = $atan2(target_im[n], target_re[n]) * 180.0 / PI;
            p = $rtoi($floor(angle_deg / LSB_DEG - (w % 2) / 2.0 + 0.5));
            p = (p % 64 + 64) % 64;
            $display("element %0d: target (%.3f, %.3f), code p %0d w %0d", n, target_re[n], target_im[n], p, w);
            if (p != expected_p[n] || w != expected_w[n])
                $fatal(1, "element %0d quantizes to (%0d, %0d), not (%0d, %0d)",
                       n, p, w, expected_p[n], expected_w[n]);
            phase_code[n] = 6'(p);
            width_code[n] = 6'(w);
        end

        // parameters are read at time 0; one file serves every element
        #1;
        trim = 3'(element[0].channel.trim_code);

        // taps load on each element's clock while the channel is held
        repeat (12) @(negedge element[2].clk);
        channel_rst_n = 1'b1;
        repeat (4) @(negedge element[2].clk);

        for (int n = 0; n < 3; n++)
            $display("element %0d: model weight (%.5f, %.5f)", n, weight_re[n], weight_im[n]);

        beam   = response(BEAM);
        null_a = response(NULL_A);
        null_b = response(NULL_B);
        if (!(beam > 0.0)) $fatal(1, "no response at %.1f degrees", BEAM);

        pattern = $fopen(pattern_path, "w");
        if (pattern == 0) $fatal(1, "pattern file %s cannot be written", pattern_path);
        $fdisplay(pattern, "# theta_deg response_db, against |AF| at %.1f degrees", BEAM);
        for (int k = 0; k <= 360; k++) begin
            theta = -90.0 + 0.5 * k;
            $fdisplay(pattern, "%.1f %.4f", theta, relative_db(beam, response(theta)));
        end
        $fclose(pattern);

        // the weaker null sets the rejection
        depth_a = -relative_db(beam, null_a);
        depth_b = -relative_db(beam, null_b);
        $display("null_minus60_db = %.4f", depth_a);
        $display("null_15_db = %.4f", depth_b);
        $display("null_rejection_db = %.4f", depth_a < depth_b ? depth_a : depth_b);
        $finish;
    end

endmodule
