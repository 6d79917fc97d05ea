// =============================================================================
// gilt_decoder_tb.sv -- self-checking decoder bench around the channel model
// =============================================================================

`timescale 1ns / 1ps

module gilt_decoder_tb;

    localparam real CODE_PS   = 78.125;
    localparam real PERIOD_PS = 5000.0;
    localparam real TOLERANCE = 1e-6;   // ps; the ideal edges are exact in binary

    logic       clk = 1'b0;
    logic       reset_n = 1'b0;
    logic       channel_rst_n = 1'b0;
    logic [5:0] phase = '0, width = '0;
    logic [2:0] rise_coarse, rise_tap, fall_coarse, fall_tap, trim;
    real        frequency_hz = 0.0;
    real        width_ps, centre_ps, gain_re, gain_im;

    gilt_decoder decoder (
        .clk, .reset_n, .channel_rst_n, .phase, .width,
        .rise_coarse, .rise_tap, .fall_coarse, .fall_tap
    );

    gilt_channel_model channel (
        .rst_n(channel_rst_n), .rise_coarse, .rise_tap, .fall_coarse, .fall_tap, .trim,
        .frequency_hz, .width_ps, .centre_ps, .gain_re, .gain_im
    );

    always #5 clk = ~clk;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int checks = 0;
    int failures = 0;

    task automatic check(input int p, input int w, input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            if (failures <= 20) $display("fail: p %0d w %0d %s", p, w, what);
        end
    endtask

    task automatic check_code(input int p, input int w, input string name, input logic [2:0] seen, input int expected);
        check(p, w, seen === expected[2:0], $sformatf("%s %b, expected %0d", name, seen, expected));
    endtask

    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    // time difference folded into one LO period around zero
    function automatic real folded(input real difference);
        return difference - PERIOD_PS * $floor(difference / PERIOD_PS + 0.5);
    endfunction

    // -------------------------------------------------------------------------
    // Sweep
    // -------------------------------------------------------------------------

    int rise_code, fall_code;
    real expected_centre;

    initial begin
        // parameters are read at time 0
        #1;
        trim = 3'(channel.trim_code);
        repeat (2) @(negedge clk);
        reset_n = 1'b1;

        for (int p = 0; p < 64; p++) begin
            for (int w = 0; w < 64; w++) begin
                // Hold the channel, give the word, wait for the two-flop
                // synchroniser and one more clock to load the taps.
                @(negedge clk);
                channel_rst_n = 1'b0;
                phase = 6'(p);
                width = 6'(w);
                repeat (4) @(negedge clk);
                channel_rst_n = 1'b1;
                repeat (3) @(negedge clk);

                rise_code = (p - w / 2 + 64) % 64;
                fall_code = (rise_code + w) % 64;
                check_code(p, w, "rise_coarse", rise_coarse, rise_code / 8);
                check_code(p, w, "rise_tap", rise_tap, rise_code % 8);
                check_code(p, w, "fall_coarse", fall_coarse, (fall_code / 8 + 4) % 8);
                check_code(p, w, "fall_tap", fall_tap, fall_code % 8);

                check(p, w, distance(width_ps, CODE_PS * w) < TOLERANCE,
                      $sformatf("width_ps %.6f, expected %.6f", width_ps, CODE_PS * w));
                // w = 0 gives no pulse, so its centre is not defined
                if (w != 0) begin
                    expected_centre = CODE_PS * (p + (w % 2) / 2.0);
                    check(p, w, distance(folded(centre_ps - expected_centre), 0.0) < TOLERANCE,
                          $sformatf("centre_ps %.6f, expected %.6f", centre_ps, expected_centre));
                end
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
