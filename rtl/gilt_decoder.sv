// =============================================================================
// gilt_decoder.sv -- weight word to edge codes of one channel
// =============================================================================

module gilt_decoder (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       channel_rst_n,
    input  logic [5:0] phase,
    input  logic [5:0] width,
    output logic [2:0] rise_coarse,
    output logic [2:0] rise_tap,
    output logic [2:0] fall_coarse,
    output logic [2:0] fall_tap
);

    // edge codes
    logic [5:0] rise_code;
    logic [5:0] fall_code;

    assign rise_code = phase - {1'b0, width[5:1]};
    assign fall_code = rise_code + width;

    // channel reset seen in this clock domain
    logic [1:0] channel_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) channel_sync <= 2'b00;
        else          channel_sync <= {channel_sync[0], channel_rst_n};
    end

    // Coarse codes follow the word on every clock, because the phase mux sits
    // after the divider. Tap codes load only while the synchronised rst_n is
    // low, which lasts two to three clocks past its rise, so the word must be
    // held from a clock before the release until three clocks after it.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rise_coarse <= 3'd0;
            fall_coarse <= 3'd0;
            rise_tap    <= 3'd0;
            fall_tap    <= 3'd0;
        end else begin
            rise_coarse <= rise_code[5:3];
            fall_coarse <= fall_code[5:3] + 3'd4;
            if (!channel_sync[1]) begin
                rise_tap <= rise_code[2:0];
                fall_tap <= fall_code[2:0];
            end
        end
    end

endmodule
