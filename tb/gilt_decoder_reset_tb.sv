// =============================================================================
// gilt_decoder_reset_tb.sv -- decoder outputs known after its own reset
// =============================================================================

`timescale 1ns / 1ps

module gilt_decoder_reset_tb;

    logic       clk = 1'bx;
    logic       reset_n = 1'bx;
    logic       channel_rst_n = 1'bx;
    logic [5:0] phase = 'x, width = 'x;
    logic [2:0] rise_coarse, rise_tap, fall_coarse, fall_tap;

    gilt_decoder decoder (
        .clk, .reset_n, .channel_rst_n, .phase, .width,
        .rise_coarse, .rise_tap, .fall_coarse, .fall_tap
    );

    int checks = 0;
    int unknown_outputs = 0;
    int seed = 17;

    task automatic sample(input string when);
        logic [11:0] outputs;
        outputs = {rise_coarse, rise_tap, fall_coarse, fall_tap};
        checks++;
        for (int i = 0; i < 12; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown_outputs++;
                if (unknown_outputs <= 20) $display("unknown: output bit %0d %s", i, when);
            end
        end
    endtask

    // 0, 1, x or z
    function automatic logic level();
        case ($unsigned($random(seed)) % 4)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    initial begin
        // reset asserted with the clock and every input unknown
        #3 reset_n = 1'b0;
        #1 sample("after reset with every input unknown");

        // clock and inputs toggling through every level under reset
        for (int step = 0; step < 200; step++) begin
            #1.25;
            clk = level();
            channel_rst_n = level();
            for (int i = 0; i < 6; i++) begin
                phase[i] = level();
                width[i] = level();
            end
            #0.05 sample($sformatf("under reset, step %0d", step));
        end

        // known inputs, then release between clock edges
        clk = 1'b0;
        channel_rst_n = 1'b0;
        phase = 6'd21;
        width = 6'd20;
        #2.5 clk = 1'b1;
        #2.5 clk = 1'b0;
        reset_n = 1'b1;
        for (int cycle = 0; cycle < 8; cycle++) begin
            #2.5 clk = 1'b1;
            #0.05 sample($sformatf("after release, clock %0d", cycle));
            #2.45 clk = 1'b0;
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
