* =============================================================================
* gilt_channel.spice -- one weighting channel, leaf blocks and wire loads
* =============================================================================
* Wire loads are estimates until the core is drawn: 0.1 fF per um of route,
* with each route's length taken from the planned floor plan (the two edge
* paths side by side, 120 um tall, with the bias blocks above them and the
* combiner, quad and filter to their right). Wire resistance is left out
* because every route is shorter than 200 um.

.subckt gilt_channel vdd vss clk rst_n if_p if_n out_p out_n
+ rise_coarse[2] rise_coarse[1] rise_coarse[0] rise_tap[2] rise_tap[1] rise_tap[0]
+ fall_coarse[2] fall_coarse[1] fall_coarse[0] fall_tap[2] fall_tap[1] fall_tap[0]
+ trim[2] trim[1] trim[0]

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

xref  vdd vss iref gilt_reference
xdac  vdd vss iref trim[2] trim[1] trim[0] vbn vbp gilt_span_dac

* ----------------------------------------------------------------------------
* Timing paths
* ----------------------------------------------------------------------------

xret  vdd vss clk rst_n rst gilt_reset_retime
xrise vdd vss clk vbn vbp rst rise_tap[2] rise_tap[1] rise_tap[0]
+ rise_coarse[2] rise_coarse[1] rise_coarse[0] sa gilt_edge_path
xfall vdd vss clk vbn vbp rst fall_tap[2] fall_tap[1] fall_tap[0]
+ fall_coarse[2] fall_coarse[1] fall_coarse[0] sbn gilt_edge_path

* ----------------------------------------------------------------------------
* Pulse, mixer and filter
* ----------------------------------------------------------------------------

xcomb vdd vss sa sbn lo_p lo_n gilt_combiner
xquad vss lo_p lo_n if_p if_n mix_p mix_n gilt_switch_quad
xfilt vss mix_p mix_n out_p out_n gilt_output_filter

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* clk to both lines and the retime flop, 150 um
cw_clk   clk   vss 15f
* bias to both lines, 100 um each
cw_vbn   vbn   vss 10f
cw_vbp   vbp   vss 10f
cw_iref  iref  vss 3f
* reset to both dividers, 120 um
cw_rst   rst   vss 12f
* phases to the combiner, 50 um each
cw_sa    sa    vss 5f
cw_sbn   sbn   vss 5f
* drives to the quad gates, 40 um each
cw_lo_p  lo_p  vss 4f
cw_lo_n  lo_n  vss 4f
* quad to filter, 30 um each
cw_mix_p mix_p vss 3f
cw_mix_n mix_n vss 3f

.ends gilt_channel
