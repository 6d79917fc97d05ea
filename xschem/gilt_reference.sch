v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gilt_reference: constant-gm core, start-up leg, output copies} -600 -200 0 0 0.3 0.3 {}
T {iref is sourced into the span DAC diode.} -600 -170 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=RS model=res_high_po spiceprefix=X mult=1 W=0.35 L=12.0}
C {lab_pin.sym} 1300 -30 0 0 {name=l21 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1300 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {sets the core gm, about 5 uA at typical} 1280 40 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 1300 160 0 0 {name=MO0 model=pfet_01v8 spiceprefix=X  W=4.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1320 190 0 0 {name=l42 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1280 160 0 0 {name=l43 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1320 130 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 160 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {output copy of the core pfet current} 1280 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MO1 model=pfet_01v8 spiceprefix=X  W=4.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 20 350 0 0 {name=l46 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 320 0 0 {name=l47 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 290 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l49 sig_type=std_logic lab=vdd}
T {output copy of the core pfet current} -20 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 320 0 0 {name=MO2 model=pfet_01v8 spiceprefix=X  W=4.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 280 350 0 0 {name=l50 sig_type=std_logic lab=iref}
C {lab_pin.sym} 240 320 0 0 {name=l51 sig_type=std_logic lab=pg}
C {lab_pin.sym} 280 290 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 320 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {output copy of the core pfet current} 240 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 320 0 0 {name=MO3 model=pfet_01v8 spiceprefix=X  W=4.0 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 540 350 0 0 {name=l54 sig_type=std_logic lab=iref}
C {lab_pin.sym} 500 320 0 0 {name=l55 sig_type=std_logic lab=pg}
C {lab_pin.sym} 540 290 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 320 0 0 {name=l57 sig_type=std_logic lab=vdd}
T {output copy of the core pfet current} 500 360 0 0 0.15 0.15 {}
C {iopin.sym} -300 -200 0 0 {name=p58 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p59 lab=vss}
C {opin.sym} -300 -160 0 0 {name=p60 lab=iref}
