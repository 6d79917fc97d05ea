v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lo_p high: if_p to mix_p, if_n to mix_n. lo_n high: crossed.} -600 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 model=nfet_01v8 spiceprefix=X  W=80 L=0.15 nf=16 mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=if_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=mix_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {80 um in 5 um fingers, about 19 ohm at ss_cold} -20 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M2 model=nfet_01v8 spiceprefix=X  W=80 L=0.15 nf=16 mult=1}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=if_n}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=mix_n}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matches XM1} 240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3 model=nfet_01v8 spiceprefix=X  W=80 L=0.15 nf=16 mult=1}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=if_p}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=mix_n}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {matches XM1} 500 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4 model=nfet_01v8 spiceprefix=X  W=80 L=0.15 nf=16 mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=if_n}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=mix_p}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {matches XM1} 760 40 0 0 0.15 0.15 {}
C {iopin.sym} -300 -200 0 0 {name=p17 lab=vss}
C {ipin.sym} -300 -180 0 0 {name=p18 lab=lo_p}
C {ipin.sym} -300 -160 0 0 {name=p19 lab=lo_n}
C {iopin.sym} -300 -140 0 0 {name=p20 lab=if_p}
C {iopin.sym} -300 -120 0 0 {name=p21 lab=if_n}
C {iopin.sym} -300 -100 0 0 {name=p22 lab=mix_p}
C {iopin.sym} -300 -80 0 0 {name=p23 lab=mix_n}
