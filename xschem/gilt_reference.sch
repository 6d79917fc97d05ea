v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gilt_reference: constant-gm core, start-up leg, V_GS/R output leg} -600 -200 0 0 0.3 0.3 {}
T {iref is sourced into the span DAC diode.} -600 -170 0 0 0.3 0.3 {}
T {MA, MC and MG form a loop that holds vg at the V_GS of MA, so iref is 2 V_GS(MA)/RV.} -600 -140 0 0 0.3 0.3 {}
T {MA is a low-Vt device at the line switch length, so iref rises where the line is slow.} -600 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 model=nfet_01v8 spiceprefix=X  W=4.0 L=1.0 nf=1 mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {core diode, unit of the 4:1 pair} -20 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2a model=nfet_01v8 spiceprefix=X  W=4.0 L=1.0 nf=1 mult=1}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=ns}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {core 4x device, one of four units} 240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M2b model=nfet_01v8 spiceprefix=X  W=4.0 L=1.0 nf=1 mult=1}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=pg}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=ns}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {core 4x device, one of four units} 500 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M2c model=nfet_01v8 spiceprefix=X  W=4.0 L=1.0 nf=1 mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=pg}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=n1}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=ns}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {core 4x device, one of four units} 760 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M2d model=nfet_01v8 spiceprefix=X  W=4.0 L=1.0 nf=1 mult=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {core 4x device, one of four units} 1020 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 0 0 0 {name=RS model=res_high_po_0p35 spiceprefix=X mult=1 L=12.0}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1300 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {sets the core gm} 1280 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M3 model=pfet_01v8 spiceprefix=X  W=4.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 190 0 0 {name=l24 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 160 0 0 {name=l25 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 130 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {core pfet mirror diode} -20 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 160 0 0 {name=M4 model=pfet_01v8 spiceprefix=X  W=4.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 280 190 0 0 {name=l28 sig_type=std_logic lab=n1}
C {lab_pin.sym} 240 160 0 0 {name=l29 sig_type=std_logic lab=pg}
C {lab_pin.sym} 280 130 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 160 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {core pfet mirror output} 240 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 160 0 0 {name=MS1 model=pfet_01v8 spiceprefix=X  W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 540 190 0 0 {name=l32 sig_type=std_logic lab=n1}
C {lab_pin.sym} 500 160 0 0 {name=l33 sig_type=std_logic lab=sx}
C {lab_pin.sym} 540 130 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 160 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {start-up injector, off once sx is charged} 500 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 160 0 0 {name=MS2 model=pfet_01v8 spiceprefix=X  W=0.42 L=2.0 nf=1 mult=1}
C {lab_pin.sym} 800 190 0 0 {name=l36 sig_type=std_logic lab=sx}
C {lab_pin.sym} 760 160 0 0 {name=l37 sig_type=std_logic lab=pg}
C {lab_pin.sym} 800 130 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 160 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {charges sx from the running core} 760 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 160 0 0 {name=CS model=cap_mim_m3_1 spiceprefix=X MF=1 W=8 L=8}
C {lab_pin.sym} 1040 130 0 0 {name=l40 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1040 190 0 0 {name=l41 sig_type=std_logic lab=vss}
T {holds sx low while the supply ramps} 1020 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 160 0 0 {name=MB model=pfet_01v8 spiceprefix=X  W=4.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1320 190 0 0 {name=l42 sig_type=std_logic lab=vd}
C {lab_pin.sym} 1280 160 0 0 {name=l43 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1320 130 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 160 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {biases MA with the core current} 1280 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MA model=nfet_01v8_lvt spiceprefix=X  W=4.0 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 20 290 0 0 {name=l46 sig_type=std_logic lab=vd}
C {lab_pin.sym} -20 320 0 0 {name=l47 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 350 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l49 sig_type=std_logic lab=vss}
T {V_GS device, tracks the threshold of the line switches} -20 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 320 0 0 {name=CD model=cap_mim_m3_1 spiceprefix=X MF=2 W=28 L=28}
C {lab_pin.sym} 260 290 0 0 {name=l50 sig_type=std_logic lab=vd}
C {lab_pin.sym} 260 350 0 0 {name=l51 sig_type=std_logic lab=vss}
T {dominant pole of the V_GS loop, two 28 um plates for 60 deg margin} 240 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 320 0 0 {name=MC model=nfet_01v8 spiceprefix=X  W=2.0 L=1.0 nf=1 mult=1}
C {lab_pin.sym} 540 290 0 0 {name=l52 sig_type=std_logic lab=ve}
C {lab_pin.sym} 500 320 0 0 {name=l53 sig_type=std_logic lab=vd}
C {lab_pin.sym} 540 350 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 320 0 0 {name=l55 sig_type=std_logic lab=vss}
T {loop amplifier, turns vd into the pfet drive} 500 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 320 0 0 {name=ME model=pfet_01v8 spiceprefix=X  W=8.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 800 350 0 0 {name=l56 sig_type=std_logic lab=ve}
C {lab_pin.sym} 760 320 0 0 {name=l57 sig_type=std_logic lab=ve}
C {lab_pin.sym} 800 290 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 320 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {loop pfet diode, keeps ve low impedance} 760 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 320 0 0 {name=MG model=pfet_01v8 spiceprefix=X  W=8.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1060 350 0 0 {name=l60 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1020 320 0 0 {name=l61 sig_type=std_logic lab=ve}
C {lab_pin.sym} 1060 290 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 320 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {drives RV to the V_GS of MA} 1020 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 320 0 0 {name=RV model=res_high_po_0p35 spiceprefix=X mult=1 L=84}
C {lab_pin.sym} 1300 290 0 0 {name=l64 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1300 350 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 320 0 0 {name=l66 sig_type=std_logic lab=vss}
T {V_GS/R resistor, sets the leg current} 1280 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MO0 model=pfet_01v8 spiceprefix=X  W=8.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 510 0 0 {name=l67 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 480 0 0 {name=l68 sig_type=std_logic lab=ve}
C {lab_pin.sym} 20 450 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {output copy of the V_GS/R current} -20 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 480 0 0 {name=MO1 model=pfet_01v8 spiceprefix=X  W=8.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 280 510 0 0 {name=l71 sig_type=std_logic lab=iref}
C {lab_pin.sym} 240 480 0 0 {name=l72 sig_type=std_logic lab=ve}
C {lab_pin.sym} 280 450 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 480 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {output copy of the V_GS/R current} 240 520 0 0 0.15 0.15 {}
C {iopin.sym} -300 -200 0 0 {name=p75 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p76 lab=vss}
C {opin.sym} -300 -160 0 0 {name=p77 lab=iref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 480 0 0 {name=MSB model=pfet_01v8_lvt spiceprefix=X  W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 540 510 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 480 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 450 0 0 {name=l80 sig_type=std_logic lab=sx}
C {lab_pin.sym} 540 480 0 0 {name=l81 sig_type=std_logic lab=vdd}
T {bleed, empties CS when the supply is lost (low Vt for a low residual, narrow for low leakage)} 500 520 0 0 0.15 0.15 {}
