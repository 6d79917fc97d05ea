// =============================================================================
// model_change_tb.sv -- code and trim changes around the model's rst_n
// =============================================================================

`timescale 1ns / 1ps

module model_change_tb;

    // r = 10 and f = 26 (w = 16) until the change
    logic       rst_n = 1'b0;
    logic [2:0] rise_coarse = 3'd1, rise_tap = 3'd2, fall_coarse = 3'd7, fall_tap = 3'd2, trim;
    real        frequency_hz = 0.0;
    real        width_ps, centre_ps, gain_re, gain_im;
    string      change;

    gilt_channel_model channel (
        .rst_n, .rise_coarse, .rise_tap, .fall_coarse, .fall_tap, .trim,
        .frequency_hz, .width_ps, .centre_ps, .gain_re, .gain_im
    );

    initial begin
        if (!$value$plusargs("change=%s", change)) $fatal(1, "model_change_tb needs +change=");
        #1 trim = 3'(channel.trim_code);
        if (change == "trim_at_release") trim = trim ^ 3'd1;
        #1 rst_n = 1'b1;
        #1;
        if (change == "rise_tap") begin
            rise_tap = 3'd3;
        end else if (change == "fall_tap") begin
            fall_tap = 3'd3;
        end else if (change == "trim") begin
            trim = trim ^ 3'd4;
        end else if (change == "coarse") begin
            // r = 2, w = 24
            rise_coarse = 3'd0;
        end else if (change == "tap_low") begin
            // r = 14, w = 12
            rst_n = 1'b0;
            #1 rise_tap = 3'd6;
            #1 rst_n = 1'b1;
        end else if (change != "trim_at_release") begin
            $fatal(1, "unknown change %s", change);
        end
        #1 $display("width %.3f", width_ps);
        $finish;
    end

endmodule
