gilt_delay_line span at the ends of the trim range
* =============================================================================
* line_reach.sp -- span of the drawn line at trim codes 1 and 6
* =============================================================================

* ------------------------------------------------------------------------------
* Supply, codes and bias
* ------------------------------------------------------------------------------
VDD     vdd     0       {vdd}
VSS     vss     0       0

.param code=1 tap=0
.param t0={floor(code/1)-2*floor(code/2)} t1={floor(code/2)-2*floor(code/4)} t2={floor(code/4)}
.param s0={floor(tap/1)-2*floor(tap/2)} s1={floor(tap/2)-2*floor(tap/4)} s2={floor(tap/4)}
VT0     trim0   0       {t0*vdd}
VT1     trim1   0       {t1*vdd}
VT2     trim2   0       {t2*vdd}
VS0     sel0    0       {s0*vdd}
VS1     sel1    0       {s1*vdd}
VS2     sel2    0       {s2*vdd}

* the reference's output current at the corner
IREF    vdd     iref    {iref}
XDAC    vdd vss iref trim2 trim1 trim0 vbn vbp gilt_span_dac

* ------------------------------------------------------------------------------
* Line under test
* ------------------------------------------------------------------------------
* 800 MHz clock from 50 ohm with 40 ps edges; 20 fF per rail stands in for
* the divider's clock inputs, and the second line's bias gates load vbn and vbp.
VCLK    clksrc  0       pulse(0 {vdd} 0.2n 40p 40p 0.585n 1.25n)
RCLK    clksrc  clk     50
XLINE   vdd vss clk vbn vbp sel2 sel1 sel0 dp dn gilt_delay_line
CDP     dp      vss     20f
CDN     dn      vss     20f
CBN     vbn     vss     0.2p
CBP     vbp     vdd     0.3p

* ------------------------------------------------------------------------------
* Spans
* ------------------------------------------------------------------------------
* A tap's delay is read on the second clock edge and unwrapped by whole clock
* periods towards the delay of the first edge, because the slow taps land after
* the next clock edge while the line is static before the first one. A run
* whose output stops short of either rail voids both figures.
.control
set noaskquit
set num_threads=1
set lost = 0
foreach code 1 6
  foreach tap 0 7
    alterparam code=$code
    alterparam tap=$tap
    reset
    tran 2p 4.6n 0 10p
    meas tran top max v(dp) from=1.5n to=4.6n
    meas tran bottom min v(dp) from=1.5n to=4.6n
    meas tran supply avg v(vdd) from=1.5n to=4.6n
    if top < 0.9 * supply
      set lost = 1
    end
    if bottom > 0.1 * supply
      set lost = 1
    end
    let half = supply / 2
    meas tran clk_first when v(clk)=half rise=1
    meas tran clk_rise when v(clk)=half rise=2
    meas tran p_first when v(dp)=half rise=1
    meas tran p_rise when v(dp)=half rise=1 td=clk_rise
    let first = p_first - clk_first
    let raw = p_rise - clk_rise
    let delay = (raw + 1.25e-9 * floor((first - raw) / 1.25e-9 + 0.5)) * 1e12
    set delay_$tap = "$&delay"
  end
  let span = $delay_7 - $delay_0
  set span_$code = "$&span"
end
* an output that no longer swings rail to rail gives no figure
if $lost = 0
  echo "span_code1_ps = $span_1"
  echo "span_code6_ps = $span_6"
else
  echo "line_reach: the line output lost its swing"
end
quit
.endc
.end
