gilt_reference start-up on a 10 us supply ramp
* =============================================================================
* startup.sp -- reference start-up time on a supply ramp
* =============================================================================

* ------------------------------------------------------------------------------
* Supply and cells
* ------------------------------------------------------------------------------
VDD     vdd     0       dc {vdd} pwl(0 0 10u {vdd})
VSS     vss     0       0

XREF    vdd vss irefm gilt_reference
VMEAS   irefm   iref    0
XDAC    vdd vss iref vss vdd vdd vbn vbp gilt_span_dac

* gate load of two delay lines
CBN     vbn     vss     0.2p
CBP     vbp     vdd     0.3p

.nodeset v(xref.n1)=0.6 v(xref.pg)=0.8 v(xref.sx)={vdd}
.save i(VMEAS) v(vdd) v(xref.sx)

* ------------------------------------------------------------------------------
* Live value, then the ramp
* ------------------------------------------------------------------------------
* The live value comes from an operating point at full supply with the core
* nodes set near the running state, so a reference that never starts fails.
.control
set noaskquit
let fail = 0

op
let live = i(VMEAS)
set live_s = "$&live"
let live_ua = live * 1e6
echo "live_ua = $&live_ua"
if live < 1e-6
  echo "startup: live operating point found the zero-current state"
  let fail = 1
end

tran 10n 14u
let threshold = 0.95 * $live_s
let half = 0.5 * $live_s
meas tran final find i(VMEAS) at=14u
let t_half = vecmin(time + (i(VMEAS) lt half))
* supply at which the reference first reaches half its current
meas tran vfinal find v(vdd) at=14u
let ramp = t_half / 10u
if ramp > 1
  let ramp = 1
end
let start_vdd = vfinal * ramp
echo "start_vdd = $&start_vdd"

let below = i(VMEAS) lt threshold
let last_low = vecmax(time * below)

let delay = 4
if fail = 0
  if abs(final / $live_s - 1) < 0.05
    let delay = (last_low - 10u) * 1e6
    if delay < 0
      let delay = 0
    end
  end
end
* the start-up injector is off once its source-gate voltage is well under
* a pfet threshold
let vsg = v(vdd) - v(xref.sx)
meas tran leg_vsg find vsg at=14u
let leg_vsg_mv = leg_vsg * 1e3
echo "leg_vsg_mv = $&leg_vsg_mv"

let final_ua = final * 1e6
echo "final_ua = $&final_ua"
echo "delay_us = $&delay"
quit
.endc

.end
