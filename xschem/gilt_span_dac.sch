v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gilt_span_dac: binary cascoded span DAC, line bias mirrors} -600 -200 0 0 0.3 0.3 {}
T {iref is sunk. Output current is (13 + 2 trim) units of iref/10.} -600 -170 0 0 0.3 0.3 {}
T {The cascode gate is iref itself, one resistor drop above the mirror gate.} -600 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RCAS model=res_high_po_0p35 spiceprefix=X mult=1 L=8}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {cascode gate drop, about 0.1 V at 14 uA} -20 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MD0 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 280 -30 0 0 {name=l4 sig_type=std_logic lab=ng}
C {lab_pin.sym} 240 0 0 0 {name=l5 sig_type=std_logic lab=ng}
C {lab_pin.sym} 280 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {input diode unit, long L for matching} 240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MD1 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 540 -30 0 0 {name=l8 sig_type=std_logic lab=ng}
C {lab_pin.sym} 500 0 0 0 {name=l9 sig_type=std_logic lab=ng}
C {lab_pin.sym} 540 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {input diode unit, long L for matching} 500 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MD2 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l12 sig_type=std_logic lab=ng}
C {lab_pin.sym} 760 0 0 0 {name=l13 sig_type=std_logic lab=ng}
C {lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {input diode unit, long L for matching} 760 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MD3 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l16 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1020 0 0 0 {name=l17 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1060 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {input diode unit, long L for matching} 1020 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MD4 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l20 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1280 0 0 0 {name=l21 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1320 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {input diode unit, long L for matching} 1280 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MD5 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 20 130 0 0 {name=l24 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 160 0 0 {name=l25 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 190 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l27 sig_type=std_logic lab=vss}
T {input diode unit, long L for matching} -20 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 160 0 0 {name=MD6 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 280 130 0 0 {name=l28 sig_type=std_logic lab=ng}
C {lab_pin.sym} 240 160 0 0 {name=l29 sig_type=std_logic lab=ng}
C {lab_pin.sym} 280 190 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 160 0 0 {name=l31 sig_type=std_logic lab=vss}
T {input diode unit, long L for matching} 240 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 160 0 0 {name=MD7 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 540 130 0 0 {name=l32 sig_type=std_logic lab=ng}
C {lab_pin.sym} 500 160 0 0 {name=l33 sig_type=std_logic lab=ng}
C {lab_pin.sym} 540 190 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 160 0 0 {name=l35 sig_type=std_logic lab=vss}
T {input diode unit, long L for matching} 500 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 160 0 0 {name=MD8 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 800 130 0 0 {name=l36 sig_type=std_logic lab=ng}
C {lab_pin.sym} 760 160 0 0 {name=l37 sig_type=std_logic lab=ng}
C {lab_pin.sym} 800 190 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 160 0 0 {name=l39 sig_type=std_logic lab=vss}
T {input diode unit, long L for matching} 760 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 160 0 0 {name=MD9 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 1060 130 0 0 {name=l40 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1020 160 0 0 {name=l41 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1060 190 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 160 0 0 {name=l43 sig_type=std_logic lab=vss}
T {input diode unit, long L for matching} 1020 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 160 0 0 {name=MU0 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 1320 130 0 0 {name=l44 sig_type=std_logic lab=du0}
C {lab_pin.sym} 1280 160 0 0 {name=l45 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1320 190 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 160 0 0 {name=l47 sig_type=std_logic lab=vss}
T {base unit, always on, mirror} 1280 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MC0 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 290 0 0 {name=l48 sig_type=std_logic lab=dc0}
C {lab_pin.sym} -20 320 0 0 {name=l49 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 350 0 0 {name=l50 sig_type=std_logic lab=du0}
C {lab_pin.sym} 20 320 0 0 {name=l51 sig_type=std_logic lab=vss}
T {base unit, always on, cascode} -20 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 320 0 0 {name=MS0 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 280 290 0 0 {name=l52 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 240 320 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 350 0 0 {name=l54 sig_type=std_logic lab=dc0}
C {lab_pin.sym} 280 320 0 0 {name=l55 sig_type=std_logic lab=vss}
T {base unit, always on, switch} 240 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 320 0 0 {name=MU1 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 540 290 0 0 {name=l56 sig_type=std_logic lab=du1}
C {lab_pin.sym} 500 320 0 0 {name=l57 sig_type=std_logic lab=ng}
C {lab_pin.sym} 540 350 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 320 0 0 {name=l59 sig_type=std_logic lab=vss}
T {base unit, always on, mirror} 500 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 320 0 0 {name=MC1 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 800 290 0 0 {name=l60 sig_type=std_logic lab=dc1}
C {lab_pin.sym} 760 320 0 0 {name=l61 sig_type=std_logic lab=iref}
C {lab_pin.sym} 800 350 0 0 {name=l62 sig_type=std_logic lab=du1}
C {lab_pin.sym} 800 320 0 0 {name=l63 sig_type=std_logic lab=vss}
T {base unit, always on, cascode} 760 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 320 0 0 {name=MS1 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1060 290 0 0 {name=l64 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 320 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 350 0 0 {name=l66 sig_type=std_logic lab=dc1}
C {lab_pin.sym} 1060 320 0 0 {name=l67 sig_type=std_logic lab=vss}
T {base unit, always on, switch} 1020 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 320 0 0 {name=MU2 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 1320 290 0 0 {name=l68 sig_type=std_logic lab=du2}
C {lab_pin.sym} 1280 320 0 0 {name=l69 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1320 350 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 320 0 0 {name=l71 sig_type=std_logic lab=vss}
T {base unit, always on, mirror} 1280 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MC2 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 450 0 0 {name=l72 sig_type=std_logic lab=dc2}
C {lab_pin.sym} -20 480 0 0 {name=l73 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 510 0 0 {name=l74 sig_type=std_logic lab=du2}
C {lab_pin.sym} 20 480 0 0 {name=l75 sig_type=std_logic lab=vss}
T {base unit, always on, cascode} -20 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 480 0 0 {name=MS2 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 280 450 0 0 {name=l76 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 240 480 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 510 0 0 {name=l78 sig_type=std_logic lab=dc2}
C {lab_pin.sym} 280 480 0 0 {name=l79 sig_type=std_logic lab=vss}
T {base unit, always on, switch} 240 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=MU3 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 540 450 0 0 {name=l80 sig_type=std_logic lab=du3}
C {lab_pin.sym} 500 480 0 0 {name=l81 sig_type=std_logic lab=ng}
C {lab_pin.sym} 540 510 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 480 0 0 {name=l83 sig_type=std_logic lab=vss}
T {base unit, always on, mirror} 500 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 480 0 0 {name=MC3 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 800 450 0 0 {name=l84 sig_type=std_logic lab=dc3}
C {lab_pin.sym} 760 480 0 0 {name=l85 sig_type=std_logic lab=iref}
C {lab_pin.sym} 800 510 0 0 {name=l86 sig_type=std_logic lab=du3}
C {lab_pin.sym} 800 480 0 0 {name=l87 sig_type=std_logic lab=vss}
T {base unit, always on, cascode} 760 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=MS3 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1060 450 0 0 {name=l88 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 480 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 510 0 0 {name=l90 sig_type=std_logic lab=dc3}
C {lab_pin.sym} 1060 480 0 0 {name=l91 sig_type=std_logic lab=vss}
T {base unit, always on, switch} 1020 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 480 0 0 {name=MU4 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 1320 450 0 0 {name=l92 sig_type=std_logic lab=du4}
C {lab_pin.sym} 1280 480 0 0 {name=l93 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1320 510 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 480 0 0 {name=l95 sig_type=std_logic lab=vss}
T {base unit, always on, mirror} 1280 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MC4 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 610 0 0 {name=l96 sig_type=std_logic lab=dc4}
C {lab_pin.sym} -20 640 0 0 {name=l97 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 670 0 0 {name=l98 sig_type=std_logic lab=du4}
C {lab_pin.sym} 20 640 0 0 {name=l99 sig_type=std_logic lab=vss}
T {base unit, always on, cascode} -20 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 640 0 0 {name=MS4 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 280 610 0 0 {name=l100 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 240 640 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 670 0 0 {name=l102 sig_type=std_logic lab=dc4}
C {lab_pin.sym} 280 640 0 0 {name=l103 sig_type=std_logic lab=vss}
T {base unit, always on, switch} 240 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 640 0 0 {name=MU5 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 540 610 0 0 {name=l104 sig_type=std_logic lab=du5}
C {lab_pin.sym} 500 640 0 0 {name=l105 sig_type=std_logic lab=ng}
C {lab_pin.sym} 540 670 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 640 0 0 {name=l107 sig_type=std_logic lab=vss}
T {base unit, always on, mirror} 500 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 640 0 0 {name=MC5 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 800 610 0 0 {name=l108 sig_type=std_logic lab=dc5}
C {lab_pin.sym} 760 640 0 0 {name=l109 sig_type=std_logic lab=iref}
C {lab_pin.sym} 800 670 0 0 {name=l110 sig_type=std_logic lab=du5}
C {lab_pin.sym} 800 640 0 0 {name=l111 sig_type=std_logic lab=vss}
T {base unit, always on, cascode} 760 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 640 0 0 {name=MS5 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1060 610 0 0 {name=l112 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 640 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 670 0 0 {name=l114 sig_type=std_logic lab=dc5}
C {lab_pin.sym} 1060 640 0 0 {name=l115 sig_type=std_logic lab=vss}
T {base unit, always on, switch} 1020 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 640 0 0 {name=MU6 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 1320 610 0 0 {name=l116 sig_type=std_logic lab=du6}
C {lab_pin.sym} 1280 640 0 0 {name=l117 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1320 670 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 640 0 0 {name=l119 sig_type=std_logic lab=vss}
T {base unit, always on, mirror} 1280 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MC6 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 770 0 0 {name=l120 sig_type=std_logic lab=dc6}
C {lab_pin.sym} -20 800 0 0 {name=l121 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 830 0 0 {name=l122 sig_type=std_logic lab=du6}
C {lab_pin.sym} 20 800 0 0 {name=l123 sig_type=std_logic lab=vss}
T {base unit, always on, cascode} -20 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=MS6 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 280 770 0 0 {name=l124 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 240 800 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 830 0 0 {name=l126 sig_type=std_logic lab=dc6}
C {lab_pin.sym} 280 800 0 0 {name=l127 sig_type=std_logic lab=vss}
T {base unit, always on, switch} 240 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MU7 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 540 770 0 0 {name=l128 sig_type=std_logic lab=du7}
C {lab_pin.sym} 500 800 0 0 {name=l129 sig_type=std_logic lab=ng}
C {lab_pin.sym} 540 830 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 800 0 0 {name=l131 sig_type=std_logic lab=vss}
T {base unit, always on, mirror} 500 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=MC7 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 800 770 0 0 {name=l132 sig_type=std_logic lab=dc7}
C {lab_pin.sym} 760 800 0 0 {name=l133 sig_type=std_logic lab=iref}
C {lab_pin.sym} 800 830 0 0 {name=l134 sig_type=std_logic lab=du7}
C {lab_pin.sym} 800 800 0 0 {name=l135 sig_type=std_logic lab=vss}
T {base unit, always on, cascode} 760 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MS7 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1060 770 0 0 {name=l136 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 800 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 830 0 0 {name=l138 sig_type=std_logic lab=dc7}
C {lab_pin.sym} 1060 800 0 0 {name=l139 sig_type=std_logic lab=vss}
T {base unit, always on, switch} 1020 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MU8 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 1320 770 0 0 {name=l140 sig_type=std_logic lab=du8}
C {lab_pin.sym} 1280 800 0 0 {name=l141 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1320 830 0 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 800 0 0 {name=l143 sig_type=std_logic lab=vss}
T {base unit, always on, mirror} 1280 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MC8 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 930 0 0 {name=l144 sig_type=std_logic lab=dc8}
C {lab_pin.sym} -20 960 0 0 {name=l145 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 990 0 0 {name=l146 sig_type=std_logic lab=du8}
C {lab_pin.sym} 20 960 0 0 {name=l147 sig_type=std_logic lab=vss}
T {base unit, always on, cascode} -20 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 960 0 0 {name=MS8 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 280 930 0 0 {name=l148 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 240 960 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 990 0 0 {name=l150 sig_type=std_logic lab=dc8}
C {lab_pin.sym} 280 960 0 0 {name=l151 sig_type=std_logic lab=vss}
T {base unit, always on, switch} 240 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 960 0 0 {name=MU9 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 540 930 0 0 {name=l152 sig_type=std_logic lab=du9}
C {lab_pin.sym} 500 960 0 0 {name=l153 sig_type=std_logic lab=ng}
C {lab_pin.sym} 540 990 0 0 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 960 0 0 {name=l155 sig_type=std_logic lab=vss}
T {base unit, always on, mirror} 500 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 960 0 0 {name=MC9 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 800 930 0 0 {name=l156 sig_type=std_logic lab=dc9}
C {lab_pin.sym} 760 960 0 0 {name=l157 sig_type=std_logic lab=iref}
C {lab_pin.sym} 800 990 0 0 {name=l158 sig_type=std_logic lab=du9}
C {lab_pin.sym} 800 960 0 0 {name=l159 sig_type=std_logic lab=vss}
T {base unit, always on, cascode} 760 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 960 0 0 {name=MS9 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1060 930 0 0 {name=l160 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 960 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 990 0 0 {name=l162 sig_type=std_logic lab=dc9}
C {lab_pin.sym} 1060 960 0 0 {name=l163 sig_type=std_logic lab=vss}
T {base unit, always on, switch} 1020 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 960 0 0 {name=MU10 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 1320 930 0 0 {name=l164 sig_type=std_logic lab=du10}
C {lab_pin.sym} 1280 960 0 0 {name=l165 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1320 990 0 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 960 0 0 {name=l167 sig_type=std_logic lab=vss}
T {base unit, always on, mirror} 1280 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MC10 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 1090 0 0 {name=l168 sig_type=std_logic lab=dc10}
C {lab_pin.sym} -20 1120 0 0 {name=l169 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 1150 0 0 {name=l170 sig_type=std_logic lab=du10}
C {lab_pin.sym} 20 1120 0 0 {name=l171 sig_type=std_logic lab=vss}
T {base unit, always on, cascode} -20 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1120 0 0 {name=MS10 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 280 1090 0 0 {name=l172 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 240 1120 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1150 0 0 {name=l174 sig_type=std_logic lab=dc10}
C {lab_pin.sym} 280 1120 0 0 {name=l175 sig_type=std_logic lab=vss}
T {base unit, always on, switch} 240 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1120 0 0 {name=MU11 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 540 1090 0 0 {name=l176 sig_type=std_logic lab=du11}
C {lab_pin.sym} 500 1120 0 0 {name=l177 sig_type=std_logic lab=ng}
C {lab_pin.sym} 540 1150 0 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1120 0 0 {name=l179 sig_type=std_logic lab=vss}
T {base unit, always on, mirror} 500 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1120 0 0 {name=MC11 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 800 1090 0 0 {name=l180 sig_type=std_logic lab=dc11}
C {lab_pin.sym} 760 1120 0 0 {name=l181 sig_type=std_logic lab=iref}
C {lab_pin.sym} 800 1150 0 0 {name=l182 sig_type=std_logic lab=du11}
C {lab_pin.sym} 800 1120 0 0 {name=l183 sig_type=std_logic lab=vss}
T {base unit, always on, cascode} 760 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1120 0 0 {name=MS11 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1060 1090 0 0 {name=l184 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 1120 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1150 0 0 {name=l186 sig_type=std_logic lab=dc11}
C {lab_pin.sym} 1060 1120 0 0 {name=l187 sig_type=std_logic lab=vss}
T {base unit, always on, switch} 1020 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1120 0 0 {name=MU12 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 1320 1090 0 0 {name=l188 sig_type=std_logic lab=du12}
C {lab_pin.sym} 1280 1120 0 0 {name=l189 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1320 1150 0 0 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1120 0 0 {name=l191 sig_type=std_logic lab=vss}
T {base unit, always on, mirror} 1280 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MC12 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 1250 0 0 {name=l192 sig_type=std_logic lab=dc12}
C {lab_pin.sym} -20 1280 0 0 {name=l193 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 1310 0 0 {name=l194 sig_type=std_logic lab=du12}
C {lab_pin.sym} 20 1280 0 0 {name=l195 sig_type=std_logic lab=vss}
T {base unit, always on, cascode} -20 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1280 0 0 {name=MS12 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 280 1250 0 0 {name=l196 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 240 1280 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1310 0 0 {name=l198 sig_type=std_logic lab=dc12}
C {lab_pin.sym} 280 1280 0 0 {name=l199 sig_type=std_logic lab=vss}
T {base unit, always on, switch} 240 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1280 0 0 {name=MU13 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 540 1250 0 0 {name=l200 sig_type=std_logic lab=du13}
C {lab_pin.sym} 500 1280 0 0 {name=l201 sig_type=std_logic lab=ng}
C {lab_pin.sym} 540 1310 0 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1280 0 0 {name=l203 sig_type=std_logic lab=vss}
T {trim bit 0 unit, mirror} 500 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1280 0 0 {name=MC13 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 800 1250 0 0 {name=l204 sig_type=std_logic lab=dc13}
C {lab_pin.sym} 760 1280 0 0 {name=l205 sig_type=std_logic lab=iref}
C {lab_pin.sym} 800 1310 0 0 {name=l206 sig_type=std_logic lab=du13}
C {lab_pin.sym} 800 1280 0 0 {name=l207 sig_type=std_logic lab=vss}
T {trim bit 0 unit, cascode} 760 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1280 0 0 {name=MS13 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1060 1250 0 0 {name=l208 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 1280 0 0 {name=l209 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 1060 1310 0 0 {name=l210 sig_type=std_logic lab=dc13}
C {lab_pin.sym} 1060 1280 0 0 {name=l211 sig_type=std_logic lab=vss}
T {trim bit 0 unit, switch} 1020 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1280 0 0 {name=MU14 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 1320 1250 0 0 {name=l212 sig_type=std_logic lab=du14}
C {lab_pin.sym} 1280 1280 0 0 {name=l213 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1320 1310 0 0 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1280 0 0 {name=l215 sig_type=std_logic lab=vss}
T {trim bit 0 unit, mirror} 1280 1320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MC14 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 1410 0 0 {name=l216 sig_type=std_logic lab=dc14}
C {lab_pin.sym} -20 1440 0 0 {name=l217 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 1470 0 0 {name=l218 sig_type=std_logic lab=du14}
C {lab_pin.sym} 20 1440 0 0 {name=l219 sig_type=std_logic lab=vss}
T {trim bit 0 unit, cascode} -20 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1440 0 0 {name=MS14 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 280 1410 0 0 {name=l220 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 240 1440 0 0 {name=l221 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 280 1470 0 0 {name=l222 sig_type=std_logic lab=dc14}
C {lab_pin.sym} 280 1440 0 0 {name=l223 sig_type=std_logic lab=vss}
T {trim bit 0 unit, switch} 240 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1440 0 0 {name=MU15 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 540 1410 0 0 {name=l224 sig_type=std_logic lab=du15}
C {lab_pin.sym} 500 1440 0 0 {name=l225 sig_type=std_logic lab=ng}
C {lab_pin.sym} 540 1470 0 0 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1440 0 0 {name=l227 sig_type=std_logic lab=vss}
T {trim bit 1 unit, mirror} 500 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1440 0 0 {name=MC15 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 800 1410 0 0 {name=l228 sig_type=std_logic lab=dc15}
C {lab_pin.sym} 760 1440 0 0 {name=l229 sig_type=std_logic lab=iref}
C {lab_pin.sym} 800 1470 0 0 {name=l230 sig_type=std_logic lab=du15}
C {lab_pin.sym} 800 1440 0 0 {name=l231 sig_type=std_logic lab=vss}
T {trim bit 1 unit, cascode} 760 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1440 0 0 {name=MS15 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1060 1410 0 0 {name=l232 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 1440 0 0 {name=l233 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 1060 1470 0 0 {name=l234 sig_type=std_logic lab=dc15}
C {lab_pin.sym} 1060 1440 0 0 {name=l235 sig_type=std_logic lab=vss}
T {trim bit 1 unit, switch} 1020 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1440 0 0 {name=MU16 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 1320 1410 0 0 {name=l236 sig_type=std_logic lab=du16}
C {lab_pin.sym} 1280 1440 0 0 {name=l237 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1320 1470 0 0 {name=l238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1440 0 0 {name=l239 sig_type=std_logic lab=vss}
T {trim bit 1 unit, mirror} 1280 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MC16 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 1570 0 0 {name=l240 sig_type=std_logic lab=dc16}
C {lab_pin.sym} -20 1600 0 0 {name=l241 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 1630 0 0 {name=l242 sig_type=std_logic lab=du16}
C {lab_pin.sym} 20 1600 0 0 {name=l243 sig_type=std_logic lab=vss}
T {trim bit 1 unit, cascode} -20 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1600 0 0 {name=MS16 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 280 1570 0 0 {name=l244 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 240 1600 0 0 {name=l245 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 280 1630 0 0 {name=l246 sig_type=std_logic lab=dc16}
C {lab_pin.sym} 280 1600 0 0 {name=l247 sig_type=std_logic lab=vss}
T {trim bit 1 unit, switch} 240 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1600 0 0 {name=MU17 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 540 1570 0 0 {name=l248 sig_type=std_logic lab=du17}
C {lab_pin.sym} 500 1600 0 0 {name=l249 sig_type=std_logic lab=ng}
C {lab_pin.sym} 540 1630 0 0 {name=l250 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1600 0 0 {name=l251 sig_type=std_logic lab=vss}
T {trim bit 1 unit, mirror} 500 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1600 0 0 {name=MC17 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 800 1570 0 0 {name=l252 sig_type=std_logic lab=dc17}
C {lab_pin.sym} 760 1600 0 0 {name=l253 sig_type=std_logic lab=iref}
C {lab_pin.sym} 800 1630 0 0 {name=l254 sig_type=std_logic lab=du17}
C {lab_pin.sym} 800 1600 0 0 {name=l255 sig_type=std_logic lab=vss}
T {trim bit 1 unit, cascode} 760 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=MS17 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1060 1570 0 0 {name=l256 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 1600 0 0 {name=l257 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 1060 1630 0 0 {name=l258 sig_type=std_logic lab=dc17}
C {lab_pin.sym} 1060 1600 0 0 {name=l259 sig_type=std_logic lab=vss}
T {trim bit 1 unit, switch} 1020 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1600 0 0 {name=MU18 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 1320 1570 0 0 {name=l260 sig_type=std_logic lab=du18}
C {lab_pin.sym} 1280 1600 0 0 {name=l261 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1320 1630 0 0 {name=l262 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1600 0 0 {name=l263 sig_type=std_logic lab=vss}
T {trim bit 1 unit, mirror} 1280 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MC18 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 1730 0 0 {name=l264 sig_type=std_logic lab=dc18}
C {lab_pin.sym} -20 1760 0 0 {name=l265 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 1790 0 0 {name=l266 sig_type=std_logic lab=du18}
C {lab_pin.sym} 20 1760 0 0 {name=l267 sig_type=std_logic lab=vss}
T {trim bit 1 unit, cascode} -20 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1760 0 0 {name=MS18 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 280 1730 0 0 {name=l268 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 240 1760 0 0 {name=l269 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 280 1790 0 0 {name=l270 sig_type=std_logic lab=dc18}
C {lab_pin.sym} 280 1760 0 0 {name=l271 sig_type=std_logic lab=vss}
T {trim bit 1 unit, switch} 240 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1760 0 0 {name=MU19 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 540 1730 0 0 {name=l272 sig_type=std_logic lab=du19}
C {lab_pin.sym} 500 1760 0 0 {name=l273 sig_type=std_logic lab=ng}
C {lab_pin.sym} 540 1790 0 0 {name=l274 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1760 0 0 {name=l275 sig_type=std_logic lab=vss}
T {trim bit 2 unit, mirror} 500 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1760 0 0 {name=MC19 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 800 1730 0 0 {name=l276 sig_type=std_logic lab=dc19}
C {lab_pin.sym} 760 1760 0 0 {name=l277 sig_type=std_logic lab=iref}
C {lab_pin.sym} 800 1790 0 0 {name=l278 sig_type=std_logic lab=du19}
C {lab_pin.sym} 800 1760 0 0 {name=l279 sig_type=std_logic lab=vss}
T {trim bit 2 unit, cascode} 760 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1760 0 0 {name=MS19 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1060 1730 0 0 {name=l280 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 1760 0 0 {name=l281 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 1060 1790 0 0 {name=l282 sig_type=std_logic lab=dc19}
C {lab_pin.sym} 1060 1760 0 0 {name=l283 sig_type=std_logic lab=vss}
T {trim bit 2 unit, switch} 1020 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1760 0 0 {name=MU20 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 1320 1730 0 0 {name=l284 sig_type=std_logic lab=du20}
C {lab_pin.sym} 1280 1760 0 0 {name=l285 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1320 1790 0 0 {name=l286 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1760 0 0 {name=l287 sig_type=std_logic lab=vss}
T {trim bit 2 unit, mirror} 1280 1800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MC20 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 1890 0 0 {name=l288 sig_type=std_logic lab=dc20}
C {lab_pin.sym} -20 1920 0 0 {name=l289 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 1950 0 0 {name=l290 sig_type=std_logic lab=du20}
C {lab_pin.sym} 20 1920 0 0 {name=l291 sig_type=std_logic lab=vss}
T {trim bit 2 unit, cascode} -20 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1920 0 0 {name=MS20 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 280 1890 0 0 {name=l292 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 240 1920 0 0 {name=l293 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 280 1950 0 0 {name=l294 sig_type=std_logic lab=dc20}
C {lab_pin.sym} 280 1920 0 0 {name=l295 sig_type=std_logic lab=vss}
T {trim bit 2 unit, switch} 240 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1920 0 0 {name=MU21 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 540 1890 0 0 {name=l296 sig_type=std_logic lab=du21}
C {lab_pin.sym} 500 1920 0 0 {name=l297 sig_type=std_logic lab=ng}
C {lab_pin.sym} 540 1950 0 0 {name=l298 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1920 0 0 {name=l299 sig_type=std_logic lab=vss}
T {trim bit 2 unit, mirror} 500 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1920 0 0 {name=MC21 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 800 1890 0 0 {name=l300 sig_type=std_logic lab=dc21}
C {lab_pin.sym} 760 1920 0 0 {name=l301 sig_type=std_logic lab=iref}
C {lab_pin.sym} 800 1950 0 0 {name=l302 sig_type=std_logic lab=du21}
C {lab_pin.sym} 800 1920 0 0 {name=l303 sig_type=std_logic lab=vss}
T {trim bit 2 unit, cascode} 760 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1920 0 0 {name=MS21 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1060 1890 0 0 {name=l304 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 1920 0 0 {name=l305 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 1060 1950 0 0 {name=l306 sig_type=std_logic lab=dc21}
C {lab_pin.sym} 1060 1920 0 0 {name=l307 sig_type=std_logic lab=vss}
T {trim bit 2 unit, switch} 1020 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1920 0 0 {name=MU22 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 1320 1890 0 0 {name=l308 sig_type=std_logic lab=du22}
C {lab_pin.sym} 1280 1920 0 0 {name=l309 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1320 1950 0 0 {name=l310 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1920 0 0 {name=l311 sig_type=std_logic lab=vss}
T {trim bit 2 unit, mirror} 1280 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MC22 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 2050 0 0 {name=l312 sig_type=std_logic lab=dc22}
C {lab_pin.sym} -20 2080 0 0 {name=l313 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 2110 0 0 {name=l314 sig_type=std_logic lab=du22}
C {lab_pin.sym} 20 2080 0 0 {name=l315 sig_type=std_logic lab=vss}
T {trim bit 2 unit, cascode} -20 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2080 0 0 {name=MS22 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 280 2050 0 0 {name=l316 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 240 2080 0 0 {name=l317 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 280 2110 0 0 {name=l318 sig_type=std_logic lab=dc22}
C {lab_pin.sym} 280 2080 0 0 {name=l319 sig_type=std_logic lab=vss}
T {trim bit 2 unit, switch} 240 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2080 0 0 {name=MU23 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 540 2050 0 0 {name=l320 sig_type=std_logic lab=du23}
C {lab_pin.sym} 500 2080 0 0 {name=l321 sig_type=std_logic lab=ng}
C {lab_pin.sym} 540 2110 0 0 {name=l322 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2080 0 0 {name=l323 sig_type=std_logic lab=vss}
T {trim bit 2 unit, mirror} 500 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2080 0 0 {name=MC23 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 800 2050 0 0 {name=l324 sig_type=std_logic lab=dc23}
C {lab_pin.sym} 760 2080 0 0 {name=l325 sig_type=std_logic lab=iref}
C {lab_pin.sym} 800 2110 0 0 {name=l326 sig_type=std_logic lab=du23}
C {lab_pin.sym} 800 2080 0 0 {name=l327 sig_type=std_logic lab=vss}
T {trim bit 2 unit, cascode} 760 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2080 0 0 {name=MS23 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1060 2050 0 0 {name=l328 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 2080 0 0 {name=l329 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 1060 2110 0 0 {name=l330 sig_type=std_logic lab=dc23}
C {lab_pin.sym} 1060 2080 0 0 {name=l331 sig_type=std_logic lab=vss}
T {trim bit 2 unit, switch} 1020 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2080 0 0 {name=MU24 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 1320 2050 0 0 {name=l332 sig_type=std_logic lab=du24}
C {lab_pin.sym} 1280 2080 0 0 {name=l333 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1320 2110 0 0 {name=l334 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2080 0 0 {name=l335 sig_type=std_logic lab=vss}
T {trim bit 2 unit, mirror} 1280 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=MC24 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 2210 0 0 {name=l336 sig_type=std_logic lab=dc24}
C {lab_pin.sym} -20 2240 0 0 {name=l337 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 2270 0 0 {name=l338 sig_type=std_logic lab=du24}
C {lab_pin.sym} 20 2240 0 0 {name=l339 sig_type=std_logic lab=vss}
T {trim bit 2 unit, cascode} -20 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2240 0 0 {name=MS24 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 280 2210 0 0 {name=l340 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 240 2240 0 0 {name=l341 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 280 2270 0 0 {name=l342 sig_type=std_logic lab=dc24}
C {lab_pin.sym} 280 2240 0 0 {name=l343 sig_type=std_logic lab=vss}
T {trim bit 2 unit, switch} 240 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2240 0 0 {name=MU25 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 540 2210 0 0 {name=l344 sig_type=std_logic lab=du25}
C {lab_pin.sym} 500 2240 0 0 {name=l345 sig_type=std_logic lab=ng}
C {lab_pin.sym} 540 2270 0 0 {name=l346 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2240 0 0 {name=l347 sig_type=std_logic lab=vss}
T {trim bit 2 unit, mirror} 500 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2240 0 0 {name=MC25 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 800 2210 0 0 {name=l348 sig_type=std_logic lab=dc25}
C {lab_pin.sym} 760 2240 0 0 {name=l349 sig_type=std_logic lab=iref}
C {lab_pin.sym} 800 2270 0 0 {name=l350 sig_type=std_logic lab=du25}
C {lab_pin.sym} 800 2240 0 0 {name=l351 sig_type=std_logic lab=vss}
T {trim bit 2 unit, cascode} 760 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2240 0 0 {name=MS25 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1060 2210 0 0 {name=l352 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 2240 0 0 {name=l353 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 1060 2270 0 0 {name=l354 sig_type=std_logic lab=dc25}
C {lab_pin.sym} 1060 2240 0 0 {name=l355 sig_type=std_logic lab=vss}
T {trim bit 2 unit, switch} 1020 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2240 0 0 {name=MU26 model=nfet_01v8 spiceprefix=X  W=1.0 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 1320 2210 0 0 {name=l356 sig_type=std_logic lab=du26}
C {lab_pin.sym} 1280 2240 0 0 {name=l357 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1320 2270 0 0 {name=l358 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2240 0 0 {name=l359 sig_type=std_logic lab=vss}
T {trim bit 2 unit, mirror} 1280 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MC26 model=nfet_01v8 spiceprefix=X  W=1.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 2370 0 0 {name=l360 sig_type=std_logic lab=dc26}
C {lab_pin.sym} -20 2400 0 0 {name=l361 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 2430 0 0 {name=l362 sig_type=std_logic lab=du26}
C {lab_pin.sym} 20 2400 0 0 {name=l363 sig_type=std_logic lab=vss}
T {trim bit 2 unit, cascode} -20 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2400 0 0 {name=MS26 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 280 2370 0 0 {name=l364 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 240 2400 0 0 {name=l365 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 280 2430 0 0 {name=l366 sig_type=std_logic lab=dc26}
C {lab_pin.sym} 280 2400 0 0 {name=l367 sig_type=std_logic lab=vss}
T {trim bit 2 unit, switch} 240 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2400 0 0 {name=MPDa model=pfet_01v8 spiceprefix=X  W=2.0 L=0.3 nf=1 mult=1}
C {lab_pin.sym} 540 2430 0 0 {name=l368 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 500 2400 0 0 {name=l369 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 2370 0 0 {name=l370 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 2400 0 0 {name=l371 sig_type=std_logic lab=vdd}
T {vbp diode, one of two units, L matches the line headers} 500 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 2400 0 0 {name=MPDb model=pfet_01v8 spiceprefix=X  W=2.0 L=0.3 nf=1 mult=1}
C {lab_pin.sym} 800 2430 0 0 {name=l372 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 760 2400 0 0 {name=l373 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 800 2370 0 0 {name=l374 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 2400 0 0 {name=l375 sig_type=std_logic lab=vdd}
T {vbp diode, one of two units, L matches the line headers} 760 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2400 0 0 {name=MPMa model=pfet_01v8 spiceprefix=X  W=2.0 L=0.3 nf=1 mult=1}
C {lab_pin.sym} 1060 2430 0 0 {name=l376 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 2400 0 0 {name=l377 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 2370 0 0 {name=l378 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 2400 0 0 {name=l379 sig_type=std_logic lab=vdd}
T {span copy to the vbn diode, one of two units} 1020 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2400 0 0 {name=MPMb model=pfet_01v8 spiceprefix=X  W=2.0 L=0.3 nf=1 mult=1}
C {lab_pin.sym} 1320 2430 0 0 {name=l380 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 2400 0 0 {name=l381 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1320 2370 0 0 {name=l382 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 2400 0 0 {name=l383 sig_type=std_logic lab=vdd}
T {span copy to the vbn diode, one of two units} 1280 2440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=MNDa model=nfet_01v8 spiceprefix=X  W=1.1 L=0.3 nf=1 mult=1}
C {lab_pin.sym} 20 2530 0 0 {name=l384 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 2560 0 0 {name=l385 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 2590 0 0 {name=l386 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2560 0 0 {name=l387 sig_type=std_logic lab=vss}
T {vbn diode, one of two units, L matches the line footers, W balances the odd-phase spacing} -20 2600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2560 0 0 {name=MNDb model=nfet_01v8 spiceprefix=X  W=1.1 L=0.3 nf=1 mult=1}
C {lab_pin.sym} 280 2530 0 0 {name=l388 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 240 2560 0 0 {name=l389 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 2590 0 0 {name=l390 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2560 0 0 {name=l391 sig_type=std_logic lab=vss}
T {vbn diode, one of two units, L matches the line footers, W balances the odd-phase spacing} 240 2600 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2560 0 0 {name=CBP model=cap_mim_m3_1 spiceprefix=X MF=1 W=10 L=10}
C {lab_pin.sym} 520 2530 0 0 {name=l392 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 520 2590 0 0 {name=l393 sig_type=std_logic lab=vdd}
T {holds vbp against header gate kick from 20 stages} 500 2600 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2560 0 0 {name=CBN model=cap_mim_m3_1 spiceprefix=X MF=1 W=10 L=10}
C {lab_pin.sym} 780 2530 0 0 {name=l394 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 2590 0 0 {name=l395 sig_type=std_logic lab=vss}
T {holds vbn against footer gate kick from 20 stages} 760 2600 0 0 0.15 0.15 {}
C {iopin.sym} -300 -200 0 0 {name=p384 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p385 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p386 lab=iref}
C {ipin.sym} -300 -140 0 0 {name=p387 lab=trim[2]}
C {ipin.sym} -300 -120 0 0 {name=p388 lab=trim[1]}
C {ipin.sym} -300 -100 0 0 {name=p389 lab=trim[0]}
C {opin.sym} -300 -80 0 0 {name=p390 lab=vbn}
C {opin.sym} -300 -60 0 0 {name=p391 lab=vbp}
