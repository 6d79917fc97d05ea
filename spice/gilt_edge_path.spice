* =============================================================================
* gilt_edge_path.spice -- delay line and divider of one pulse edge
* =============================================================================
* Wire loads follow the rule stated in gilt_channel.spice.

.subckt gilt_edge_path vdd vss clk vbn vbp rst tap[2] tap[1] tap[0]
+ coarse[2] coarse[1] coarse[0] phase

* line and divider
xline vdd vss clk vbn vbp tap[2] tap[1] tap[0] dclk_p dclk_n gilt_delay_line
xdiv  vdd vss dclk_p dclk_n rst coarse[2] coarse[1] coarse[0] phase gilt_divider

* wire loads: splitter rails abut the divider, 20 um each
cw_dclk_p dclk_p vss 2f
cw_dclk_n dclk_n vss 2f

.ends gilt_edge_path
