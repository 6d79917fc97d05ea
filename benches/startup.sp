gilt_reference start-up on a 10 us supply ramp and after a supply loss
* =============================================================================
* startup.sp -- reference start-up time on a supply ramp and a power cycle
* =============================================================================

* ------------------------------------------------------------------------------
* Supply and cells
* ------------------------------------------------------------------------------
* After the ramp and settling the supply falls to 0 V in 100 ns, stays there
* for 1 us and returns on the same 10 us ramp.
VDD     vdd     0       dc {vdd} pwl(0 0 10u {vdd} 14u {vdd} 14.1u 0 15.1u 0 25.1u {vdd})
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
set num_threads=1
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

tran 10n 29.1u
let threshold = 0.95 * $live_s
let half = 0.5 * $live_s
let first = time le 14u
let second = time gt 14u
meas tran final find i(VMEAS) at=14u
let t_half = vecmin(time + (i(VMEAS) lt half) + second)
* supply at which the reference first reaches half its current
meas tran vfinal find v(vdd) at=14u
let ramp = t_half / 10u
if ramp > 1
  let ramp = 1
end
let start_vdd = vfinal * ramp
echo "start_vdd = $&start_vdd"

let below = (i(VMEAS) lt threshold) * first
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

* ------------------------------------------------------------------------------
* Power cycle
* ------------------------------------------------------------------------------
* rearm_sx_mv is what the bleed has left on the start-up capacitor when the
* supply starts to return.
meas tran rearm_sx find v(xref.sx) at=15.1u
let rearm_sx_mv = rearm_sx * 1e3
echo "rearm_sx_mv = $&rearm_sx_mv"

let back = time gt 15.1u
let t_half2 = vecmin(time + (i(VMEAS) lt half) + (1 - back))
let cycle_ramp = (t_half2 - 15.1u) / 10u
if cycle_ramp > 1
  let cycle_ramp = 1
end
let cycle_start_vdd = vfinal * cycle_ramp
echo "cycle_start_vdd = $&cycle_start_vdd"

meas tran cycle_final find i(VMEAS) at=29.1u
let below2 = (i(VMEAS) lt threshold) * second
let last_low2 = vecmax(time * below2)

let cycle_delay = 4
if fail = 0
  if abs(cycle_final / $live_s - 1) < 0.05
    let cycle_delay = (last_low2 - 25.1u) * 1e6
    if cycle_delay < 0
      let cycle_delay = 0
    end
  end
end
echo "cycle_delay_us = $&cycle_delay"
quit
.endc

.end
