v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two NAND halves with swapped stack order give sa and sbn the same delay to nand_out.} -600 -200 0 0 0.3 0.3 {}
T {lo_p path: three inverters. lo_n path: pass gate and two inverters of the same sizes.} -600 -170 0 0 0.3 0.3 {}
T {Cross-coupled keepers at both levels hold the two paths together across corners.} -600 -140 0 0 0.3 0.3 {}
T {Crossings sit a little above mid-supply, near vcm plus the switch threshold, so there is no gap.} -600 -110 0 0 0.3 0.3 {}
T {The first inverter drives about 10 um of gate, so it is sized for fast edges. A slow pos_1 node,} -600 -80 0 0 0.3 0.3 {}
T {not the NAND stack, set most of the pulse-width shift at ss_cold.} -600 -50 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA1 model=pfet_01v8 spiceprefix=X  W=1.75 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=nand_out}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {sets end-edge delay against the stack, input load near 7 fF} -20 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPA2 model=pfet_01v8 spiceprefix=X  W=1.75 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=nand_out}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 280 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {matches XMPA1} 240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNA1 model=nfet_01v8 spiceprefix=X  W=1.15 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=nand_out}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=sa}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=stack_a}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {sa on top in half A, sized for start-end balance} 500 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNA2 model=nfet_01v8 spiceprefix=X  W=1.15 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=stack_a}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {sbn at the bottom in half A} 760 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPB1 model=pfet_01v8 spiceprefix=X  W=1.75 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1060 30 0 0 {name=l17 sig_type=std_logic lab=nand_out}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {matches XMPA2} 1020 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPB2 model=pfet_01v8 spiceprefix=X  W=1.75 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1320 30 0 0 {name=l21 sig_type=std_logic lab=nand_out}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {matches XMPA1} 1280 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNB1 model=nfet_01v8 spiceprefix=X  W=1.15 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 20 130 0 0 {name=l25 sig_type=std_logic lab=nand_out}
C {lab_pin.sym} -20 160 0 0 {name=l26 sig_type=std_logic lab=sbn}
C {lab_pin.sym} 20 190 0 0 {name=l27 sig_type=std_logic lab=stack_b}
C {lab_pin.sym} 20 160 0 0 {name=l28 sig_type=std_logic lab=vss}
T {sbn on top in half B} -20 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 160 0 0 {name=MNB2 model=nfet_01v8 spiceprefix=X  W=1.15 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 280 130 0 0 {name=l29 sig_type=std_logic lab=stack_b}
C {lab_pin.sym} 240 160 0 0 {name=l30 sig_type=std_logic lab=sa}
C {lab_pin.sym} 280 190 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 160 0 0 {name=l32 sig_type=std_logic lab=vss}
T {sa at the bottom in half B} 240 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 160 0 0 {name=MP1 model=pfet_01v8 spiceprefix=X  W=1.9 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 540 190 0 0 {name=l33 sig_type=std_logic lab=pos_1}
C {lab_pin.sym} 500 160 0 0 {name=l34 sig_type=std_logic lab=nand_out}
C {lab_pin.sym} 540 130 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 160 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {first stage, fanout near 4 keeps pos_1 fast, ratio sets equal pulse width at tt and ss_cold} 500 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 160 0 0 {name=MN1 model=nfet_01v8 spiceprefix=X  W=0.95 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 800 130 0 0 {name=l37 sig_type=std_logic lab=pos_1}
C {lab_pin.sym} 760 160 0 0 {name=l38 sig_type=std_logic lab=nand_out}
C {lab_pin.sym} 800 190 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 160 0 0 {name=l40 sig_type=std_logic lab=vss}
T {first stage, sized with XMP1} 760 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 160 0 0 {name=MP2 model=pfet_01v8 spiceprefix=X  W=7.5 L=0.15 nf=2 mult=1}
C {lab_pin.sym} 1060 190 0 0 {name=l41 sig_type=std_logic lab=pos_2}
C {lab_pin.sym} 1020 160 0 0 {name=l42 sig_type=std_logic lab=pos_1}
C {lab_pin.sym} 1060 130 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 160 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {second stage, fanout near 4 into the driver} 1020 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 160 0 0 {name=MN2 model=nfet_01v8 spiceprefix=X  W=2.6 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1320 130 0 0 {name=l45 sig_type=std_logic lab=pos_2}
C {lab_pin.sym} 1280 160 0 0 {name=l46 sig_type=std_logic lab=pos_1}
C {lab_pin.sym} 1320 190 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 160 0 0 {name=l48 sig_type=std_logic lab=vss}
T {second stage} 1280 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MP3 model=pfet_01v8 spiceprefix=X  W=24 L=0.15 nf=6 mult=1}
C {lab_pin.sym} 20 350 0 0 {name=l49 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} -20 320 0 0 {name=l50 sig_type=std_logic lab=pos_2}
C {lab_pin.sym} 20 290 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {driver for two 80 um gates (about 250 fF)} -20 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 320 0 0 {name=MN3 model=nfet_01v8 spiceprefix=X  W=11 L=0.15 nf=3 mult=1}
C {lab_pin.sym} 280 290 0 0 {name=l53 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 240 320 0 0 {name=l54 sig_type=std_logic lab=pos_2}
C {lab_pin.sym} 280 350 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 320 0 0 {name=l56 sig_type=std_logic lab=vss}
T {driver, ratio puts the crossing a little above mid-supply} 240 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 320 0 0 {name=MTP model=pfet_01v8 spiceprefix=X  W=3.2 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 540 350 0 0 {name=l57 sig_type=std_logic lab=neg_1}
C {lab_pin.sym} 500 320 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 290 0 0 {name=l59 sig_type=std_logic lab=nand_out}
C {lab_pin.sym} 540 320 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {pass gate replaces one inverter delay, wide p for the rising edge at ss_cold} 500 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 320 0 0 {name=MTN model=nfet_01v8 spiceprefix=X  W=0.6 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 800 290 0 0 {name=l61 sig_type=std_logic lab=neg_1}
C {lab_pin.sym} 760 320 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 350 0 0 {name=l63 sig_type=std_logic lab=nand_out}
C {lab_pin.sym} 800 320 0 0 {name=l64 sig_type=std_logic lab=vss}
T {pass gate, n sized with the first stage so lo_n keeps in step with lo_p} 760 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 320 0 0 {name=MP5 model=pfet_01v8 spiceprefix=X  W=7.5 L=0.15 nf=2 mult=1}
C {lab_pin.sym} 1060 350 0 0 {name=l65 sig_type=std_logic lab=neg_2}
C {lab_pin.sym} 1020 320 0 0 {name=l66 sig_type=std_logic lab=neg_1}
C {lab_pin.sym} 1060 290 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 320 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {matches XMP2} 1020 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 320 0 0 {name=MN5 model=nfet_01v8 spiceprefix=X  W=2.6 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1320 290 0 0 {name=l69 sig_type=std_logic lab=neg_2}
C {lab_pin.sym} 1280 320 0 0 {name=l70 sig_type=std_logic lab=neg_1}
C {lab_pin.sym} 1320 350 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 320 0 0 {name=l72 sig_type=std_logic lab=vss}
T {matches XMN2} 1280 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MP6 model=pfet_01v8 spiceprefix=X  W=24 L=0.15 nf=6 mult=1}
C {lab_pin.sym} 20 510 0 0 {name=l73 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} -20 480 0 0 {name=l74 sig_type=std_logic lab=neg_2}
C {lab_pin.sym} 20 450 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {matches XMP3} -20 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 480 0 0 {name=MN6 model=nfet_01v8 spiceprefix=X  W=11 L=0.15 nf=3 mult=1}
C {lab_pin.sym} 280 450 0 0 {name=l77 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 240 480 0 0 {name=l78 sig_type=std_logic lab=neg_2}
C {lab_pin.sym} 280 510 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 480 0 0 {name=l80 sig_type=std_logic lab=vss}
T {matches XMN3} 240 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=MKP1 model=pfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 540 510 0 0 {name=l81 sig_type=std_logic lab=neg_1}
C {lab_pin.sym} 500 480 0 0 {name=l82 sig_type=std_logic lab=pos_1}
C {lab_pin.sym} 540 450 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 480 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {first-level keeper, weak against the pass gate} 500 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 480 0 0 {name=MKN1 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 800 450 0 0 {name=l85 sig_type=std_logic lab=neg_1}
C {lab_pin.sym} 760 480 0 0 {name=l86 sig_type=std_logic lab=pos_1}
C {lab_pin.sym} 800 510 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 480 0 0 {name=l88 sig_type=std_logic lab=vss}
T {first-level keeper} 760 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 480 0 0 {name=MKP2 model=pfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1060 510 0 0 {name=l89 sig_type=std_logic lab=pos_1}
C {lab_pin.sym} 1020 480 0 0 {name=l90 sig_type=std_logic lab=neg_1}
C {lab_pin.sym} 1060 450 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 480 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {matches XMKP1} 1020 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 480 0 0 {name=MKN2 model=nfet_01v8 spiceprefix=X  W=0.5 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 1320 450 0 0 {name=l93 sig_type=std_logic lab=pos_1}
C {lab_pin.sym} 1280 480 0 0 {name=l94 sig_type=std_logic lab=neg_1}
C {lab_pin.sym} 1320 510 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 480 0 0 {name=l96 sig_type=std_logic lab=vss}
T {matches XMKN1} 1280 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MKP3 model=pfet_01v8 spiceprefix=X  W=3 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 20 670 0 0 {name=l97 sig_type=std_logic lab=neg_2}
C {lab_pin.sym} -20 640 0 0 {name=l98 sig_type=std_logic lab=pos_2}
C {lab_pin.sym} 20 610 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 640 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {second-level keeper, about 40% of the stage, holds lo_n in step with lo_p at ss_cold} -20 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 640 0 0 {name=MKN3 model=nfet_01v8 spiceprefix=X  W=1.7 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 280 610 0 0 {name=l101 sig_type=std_logic lab=neg_2}
C {lab_pin.sym} 240 640 0 0 {name=l102 sig_type=std_logic lab=pos_2}
C {lab_pin.sym} 280 670 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 640 0 0 {name=l104 sig_type=std_logic lab=vss}
T {second-level keeper, sized with XMKP3} 240 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 640 0 0 {name=MKP4 model=pfet_01v8 spiceprefix=X  W=3 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 540 670 0 0 {name=l105 sig_type=std_logic lab=pos_2}
C {lab_pin.sym} 500 640 0 0 {name=l106 sig_type=std_logic lab=neg_2}
C {lab_pin.sym} 540 610 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 640 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {matches XMKP3} 500 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 640 0 0 {name=MKN4 model=nfet_01v8 spiceprefix=X  W=1.7 L=0.15 nf=1 mult=1}
C {lab_pin.sym} 800 610 0 0 {name=l109 sig_type=std_logic lab=pos_2}
C {lab_pin.sym} 760 640 0 0 {name=l110 sig_type=std_logic lab=neg_2}
C {lab_pin.sym} 800 670 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 640 0 0 {name=l112 sig_type=std_logic lab=vss}
T {matches XMKN3} 760 680 0 0 0.15 0.15 {}
C {iopin.sym} -300 -200 0 0 {name=p113 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p114 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p115 lab=sa}
C {ipin.sym} -300 -140 0 0 {name=p116 lab=sbn}
C {opin.sym} -300 -120 0 0 {name=p117 lab=lo_p}
C {opin.sym} -300 -100 0 0 {name=p118 lab=lo_n}
