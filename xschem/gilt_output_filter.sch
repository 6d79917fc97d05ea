v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pole near 110 MHz per side at tt with the 50 ohm source, the switch and the 1 kohm load} -600 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 model=res_high_po spiceprefix=X mult=1 W=5.73 L=1.0}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=mix_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {129 ohm, keeps the quad load resistive above the pole} -20 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 260 0 0 0 {name=R2 model=res_high_po spiceprefix=X mult=1 W=5.73 L=1.0}
C {lab_pin.sym} 260 -30 0 0 {name=l4 sig_type=std_logic lab=mix_n}
C {lab_pin.sym} 260 30 0 0 {name=l5 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {matches XR1} 240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C1 model=cap_mim_m3_1 spiceprefix=X MF=1 W=30 L=30}
C {lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 520 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1.8 pF unit, five per side for 9.1 pF} 500 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=C2 model=cap_mim_m3_1 spiceprefix=X MF=1 W=30 L=30}
C {lab_pin.sym} 780 -30 0 0 {name=l9 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 780 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {pole unit} 760 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=C3 model=cap_mim_m3_1 spiceprefix=X MF=1 W=30 L=30}
C {lab_pin.sym} 1040 -30 0 0 {name=l11 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1040 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {pole unit} 1020 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C4 model=cap_mim_m3_1 spiceprefix=X MF=1 W=30 L=30}
C {lab_pin.sym} 1300 -30 0 0 {name=l13 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1300 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {pole unit} 1280 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=C5 model=cap_mim_m3_1 spiceprefix=X MF=1 W=30 L=30}
C {lab_pin.sym} 0 130 0 0 {name=l15 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 0 190 0 0 {name=l16 sig_type=std_logic lab=vss}
T {pole unit} -20 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 160 0 0 {name=C6 model=cap_mim_m3_1 spiceprefix=X MF=1 W=30 L=30}
C {lab_pin.sym} 260 130 0 0 {name=l17 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 260 190 0 0 {name=l18 sig_type=std_logic lab=vss}
T {matches XC1} 240 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 160 0 0 {name=C7 model=cap_mim_m3_1 spiceprefix=X MF=1 W=30 L=30}
C {lab_pin.sym} 520 130 0 0 {name=l19 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 520 190 0 0 {name=l20 sig_type=std_logic lab=vss}
T {pole unit} 500 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 160 0 0 {name=C8 model=cap_mim_m3_1 spiceprefix=X MF=1 W=30 L=30}
C {lab_pin.sym} 780 130 0 0 {name=l21 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 780 190 0 0 {name=l22 sig_type=std_logic lab=vss}
T {pole unit} 760 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 160 0 0 {name=C9 model=cap_mim_m3_1 spiceprefix=X MF=1 W=30 L=30}
C {lab_pin.sym} 1040 130 0 0 {name=l23 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1040 190 0 0 {name=l24 sig_type=std_logic lab=vss}
T {pole unit} 1020 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 160 0 0 {name=C10 model=cap_mim_m3_1 spiceprefix=X MF=1 W=30 L=30}
C {lab_pin.sym} 1300 130 0 0 {name=l25 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1300 190 0 0 {name=l26 sig_type=std_logic lab=vss}
T {pole unit} 1280 200 0 0 0.15 0.15 {}
C {iopin.sym} -300 -200 0 0 {name=p27 lab=vss}
C {iopin.sym} -300 -180 0 0 {name=p28 lab=mix_p}
C {iopin.sym} -300 -160 0 0 {name=p29 lab=mix_n}
C {opin.sym} -300 -140 0 0 {name=p30 lab=out_p}
C {opin.sym} -300 -120 0 0 {name=p31 lab=out_n}
