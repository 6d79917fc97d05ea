=================================
gilt-null runs at range crossings
=================================

1. Points
=========

Each block's shortest bench was run once, outside CI, at crossings of the
specified supply, temperature and passive ranges. The points are defined in
sim/crossings.toml and run with ``signoff sim sim/crossings.toml BENCH
--corner POINT``. All figures are schematic. The span-need table of the bare
line (doc/span_need.rst) covers the same points for the delay line.

The table lists the points.

============  =======  =====  ==========  ======================
Point         Process  Temp   Supply (V)  Resistors, capacitors
============  =======  =====  ==========  ======================
ss_hot_lv     ss       85 C   1.62        typical
ff_hot_lv     ff       85 C   1.62        typical
ff_cold_hv    ff       -40 C  1.98        typical
ss_cold_hv    ss       -40 C  1.98        typical
ss_cold_rlow  ss       -40 C  1.62        low
ff_hot_rhigh  ff       85 C   1.98        high
============  =======  =====  ==========  ======================

2. Reference start-up
=====================

The startup bench ramps the supply in 10 us and reports the delay after the
ramp until the reference current holds 95% of its live-state value, the
supply at which the current first reaches half its final value, and the
start-up injector's source-gate voltage at the end of the run. The injector
is off at every point, and every delay is 0.

============  ==========  =========  ==============  ==================
Point         delay (us)  iref (uA)  start_vdd (V)   injector V_SG (V)
============  ==========  =========  ==============  ==================
tt            0           12.80      1.07            1.0e-10
ss_hot_lv     0           13.16      0.98            1.4e-10
ff_hot_lv     0           9.97       0.93            1.1e-10
ff_cold_hv    0           12.41      1.19            8.1e-11
ss_cold_hv    0           15.92      1.23            9.9e-11
ss_cold_rlow  0           18.65      1.21            8.3e-11
ff_hot_rhigh  0           8.76       0.95            1.3e-10
============  ==========  =========  ==============  ==================

3. Reset capture at taps 0 and 7
================================

The capture bench releases rst_n with the two lines on taps 0 and 7, in both
orders, at trim code 3, and reads the LO pulse width. A divider that starts a
clock early or late moves the width by 16 codes. The width error includes the
span error of the untrimmed line, which is largest where the need is farthest
from code 3. No point shows a slip.

============  ===================  ===================  =====================
Point         width, (3, 7) codes  width, (11, 9) codes  worst error (codes)
============  ===================  ===================  =====================
tt            6.70                 9.41                 0.41
ss_hot_lv     7.41                 8.52                 -0.48
ff_hot_lv     7.78                 8.39                 0.78
ff_cold_hv    6.54                 9.46                 0.46
ss_cold_hv    6.01                 10.09                1.09
ss_cold_rlow  6.93                 9.11                 0.11
ff_hot_rhigh  9.33                 6.79                 2.33
============  ===================  ===================  =====================

4. Linearity at slow, hot, low supply
=====================================

The iip3 bench at ss_hot_lv, where the switches' mobility is lowest, gives
+13.0 dBm against the limit of +8 dBm (+11.7 dBm at ss_cold).
