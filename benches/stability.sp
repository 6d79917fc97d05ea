gilt_reference V_GS loop gain and phase margin
* =============================================================================
* stability.sp -- loop gain of the reference's V_GS loop
* =============================================================================

* ------------------------------------------------------------------------------
* Supply and cells
* ------------------------------------------------------------------------------
VDD     vdd     0       {vdd}
VSS     vss     0       0

XREF    vdd vss irefm gilt_reference
VMEAS   irefm   iref    0
XDAC    vdd vss iref vss vdd vdd vbn vbp gilt_span_dac

* gate load of two delay lines
CBN     vbn     vss     0.2p
CBP     vbp     vdd     0.3p

* ------------------------------------------------------------------------------
* Loop break
* ------------------------------------------------------------------------------
* The loop is broken without a series element. Unit currents are injected at
* vd and at ve in turn, and the return ratio follows from the four
* transimpedances, T = -Zde Zed / (Zdd Zee), where Zxy is the voltage at x
* for a current into y. The probes carry no DC current.
IVD     0       xref.vd dc 0 ac 1
IVE     0       xref.ve dc 0 ac 0

.nodeset v(xref.n1)=0.6 v(xref.pg)=0.8 v(xref.sx)={vdd}

* ------------------------------------------------------------------------------
* Operating point, two AC runs, margin
* ------------------------------------------------------------------------------
.control
set noaskquit
set num_threads=1
let fail = 0

op
let live_ua = i(VMEAS) * 1e6
echo "live_ua = $&live_ua"
if live_ua < 1
  echo "stability: operating point found the zero-current state"
  let fail = 1
end

ac dec 50 1k 10g
alter ivd acmag=0
alter ive acmag=1
ac dec 50 1k 10g

let zdd = ac1.v(xref.vd)
let zed = ac1.v(xref.ve)
let zde = ac2.v(xref.vd)
let zee = ac2.v(xref.ve)
let loop = -(zde * zed) / (zdd * zee)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi

let dc_gain_db = loop_db[0]
echo "dc_gain_db = $&dc_gain_db"
* a loop that does not start near 0 degrees is not negative feedback
if abs(loop_deg[0]) > 45
  echo "stability: loop is not negative feedback at low frequency"
  let fail = 1
end

meas ac ugf when loop_db=0 fall=1
meas ac ugf_deg find loop_deg at=ugf
let ugf_mhz = ugf / 1e6
let margin = 180 + ugf_deg
if fail = 1
  let margin = 0
end
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&margin"
quit
.endc

.end
