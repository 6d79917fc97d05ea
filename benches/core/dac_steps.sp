gilt_span_dac output current over the trim codes
* =============================================================================
* dac_steps.sp -- footer current of a line stage at every trim code
* =============================================================================

* ------------------------------------------------------------------------------
* Supply, input and codes
* ------------------------------------------------------------------------------
VDD     vdd     0       {vdd}
VSS     vss     0       0

* the reference's output current at the corner
IREF    vdd     iref    {iref}

.param code=0
.param t0={floor(code/1)-2*floor(code/2)} t1={floor(code/2)-2*floor(code/4)} t2={floor(code/4)}
VT0     trim0   0       {t0*vdd}
VT1     trim1   0       {t1*vdd}
VT2     trim2   0       {t2*vdd}

XDAC    vdd vss iref trim2 trim1 trim0 vbn vbp gilt_span_dac

* ------------------------------------------------------------------------------
* Stage replicas
* ------------------------------------------------------------------------------
* One footer and one header of a line stage, drains held where a switching
* stage leaves them.
XFOOT   dfoot vbn vss vss sky130_fd_pr__nfet_01v8 W=4.8 L=0.3
VFOOT   dfoot   0       0.5
XHEAD   dhead vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.3
VHEAD   dhead   0       {vdd-0.5}

* ------------------------------------------------------------------------------
* Steps
* ------------------------------------------------------------------------------
* The step of each code is compared with the mean step; the worst departure is
* the DNL in LSB of the footer current, and the header's is printed beside it.
.control
set noaskquit
set num_threads=1
let foot = vector(8)
let head = vector(8)
let k = 0
while k < 8
  alterparam code=$&k
  reset
  op
  let foot[k] = -i(VFOOT)
  let head[k] = i(VHEAD)
  let k = k + 1
end
let foot_lsb = (foot[7] - foot[0]) / 7
let head_lsb = (head[7] - head[0]) / 7
let foot_dnl = 0
let head_dnl = 0
let k = 0
while k < 7
  let d = abs((foot[k+1] - foot[k]) / foot_lsb - 1)
  if d > foot_dnl
    let foot_dnl = d
  end
  let d = abs((head[k+1] - head[k]) / head_lsb - 1)
  if d > head_dnl
    let head_dnl = d
  end
  let k = k + 1
end
let range = foot[7] / foot[0]
let foot_ua_0 = foot[0] * 1e6
let foot_ua_7 = foot[7] * 1e6
echo "footer_ua_code0 = $&foot_ua_0"
echo "footer_ua_code7 = $&foot_ua_7"
echo "range = $&range"
echo "dnl_lsb = $&foot_dnl"
echo "header_dnl_lsb = $&head_dnl"
quit
.endc
.end
