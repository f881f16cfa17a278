v {xschem version=3.4.7 file_version=1.2
* reference, written by 'hodemir schematic --kit sky130' from the sizing result
}
G {}
K {}
V {}
S {}
E {}
T {reference} 0 -120 0 0 0.6 0.6 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1 L=1 W=200 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l3 lab=tail}
N 320 0 400 0 {lab=tail}
C {devices/lab_pin.sym} 400 0 0 1 {name=l4 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 540 0 0 0 {name=MP2 L=1 W=200 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 30 0 1 {name=l5 lab=c}
C {devices/lab_pin.sym} 520 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l7 lab=tail}
N 560 0 640 0 {lab=tail}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MN1 L=0.5 W=155 nf=31 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l9 lab=a}
C {devices/lab_pin.sym} 760 0 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 800 30 0 1 {name=l11 lab=vss}
N 800 0 880 0 {lab=vss}
C {devices/lab_pin.sym} 880 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MN4 L=0.5 W=155 nf=31 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l13 lab=c}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l15 lab=vss}
N 1040 0 1120 0 {lab=vss}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPB L=1 W=15 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l17 lab=ibias}
C {devices/lab_pin.sym} 280 200 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 320 170 0 1 {name=l19 lab=vdd}
N 320 200 400 200 {lab=vdd}
C {devices/lab_pin.sym} 400 200 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 200 0 0 {name=MPT L=1 W=95 nf=19 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 230 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 520 200 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 560 170 0 1 {name=l23 lab=vdd}
N 560 200 640 200 {lab=vdd}
C {devices/lab_pin.sym} 640 200 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MPC L=1 W=30 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 1 {name=l25 lab=casc}
C {devices/lab_pin.sym} 760 200 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 800 170 0 1 {name=l27 lab=vdd}
N 800 200 880 200 {lab=vdd}
C {devices/lab_pin.sym} 880 200 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 200 0 0 {name=MNC L=2 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l29 lab=casc}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l30 lab=casc}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l31 lab=nd}
N 1040 200 1120 200 {lab=vss}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=MND L=8 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l33 lab=nd}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l34 lab=casc}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l35 lab=vss}
N 1280 200 1360 200 {lab=vss}
C {devices/lab_pin.sym} 1360 200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MN6 L=0.5 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l37 lab=x}
C {devices/lab_pin.sym} 280 400 0 0 {name=l38 lab=c}
C {devices/lab_pin.sym} 320 430 0 1 {name=l39 lab=vss}
N 320 400 400 400 {lab=vss}
C {devices/lab_pin.sym} 400 400 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 400 0 0 {name=MN6C L=0.5 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 370 0 1 {name=l41 lab=out}
C {devices/lab_pin.sym} 520 400 0 0 {name=l42 lab=casc}
C {devices/lab_pin.sym} 560 430 0 1 {name=l43 lab=x}
N 560 400 640 400 {lab=vss}
C {devices/lab_pin.sym} 640 400 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MP7 L=1 W=190 nf=38 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 430 0 1 {name=l45 lab=out}
C {devices/lab_pin.sym} 760 400 0 0 {name=l46 lab=ibias}
C {devices/lab_pin.sym} 800 370 0 1 {name=l47 lab=vdd}
N 800 400 880 400 {lab=vdd}
C {devices/lab_pin.sym} 880 400 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=RZ_1 W=1.41 L=14.715 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 630 0 0 {name=l49 lab=c}
C {devices/lab_pin.sym} 300 570 0 0 {name=l50 lab=rz_1}
C {devices/lab_pin.sym} 280 600 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 540 600 0 0 {name=RZ_2 W=1.41 L=14.715 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 630 0 0 {name=l52 lab=rz_1}
C {devices/lab_pin.sym} 540 570 0 0 {name=l53 lab=rz_2}
C {devices/lab_pin.sym} 520 600 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 600 0 0 {name=RZ_3 W=1.41 L=14.715 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 630 0 0 {name=l55 lab=rz_2}
C {devices/lab_pin.sym} 780 570 0 0 {name=l56 lab=cz}
C {devices/lab_pin.sym} 760 600 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=CC_1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 0 {name=l58 lab=cz}
C {devices/lab_pin.sym} 300 830 0 0 {name=l59 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 800 0 0 {name=CC_2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 0 {name=l60 lab=cz}
C {devices/lab_pin.sym} 540 830 0 0 {name=l61 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 800 0 0 {name=CC_3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 770 0 0 {name=l62 lab=cz}
C {devices/lab_pin.sym} 780 830 0 0 {name=l63 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 800 0 0 {name=CC_4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l64 lab=cz}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l65 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 800 0 0 {name=CC_5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 770 0 0 {name=l66 lab=cz}
C {devices/lab_pin.sym} 1260 830 0 0 {name=l67 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=CC_6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 0 0 {name=l68 lab=cz}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l69 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 800 0 0 {name=CC_7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 770 0 0 {name=l70 lab=cz}
C {devices/lab_pin.sym} 1740 830 0 0 {name=l71 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 800 0 0 {name=CC_8 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 770 0 0 {name=l72 lab=cz}
C {devices/lab_pin.sym} 1980 830 0 0 {name=l73 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1000 0 0 {name=CC_9 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 970 0 0 {name=l74 lab=cz}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l75 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 1000 0 0 {name=CC_10 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 970 0 0 {name=l76 lab=cz}
C {devices/lab_pin.sym} 540 1030 0 0 {name=l77 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1000 0 0 {name=CC_11 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 970 0 0 {name=l78 lab=cz}
C {devices/lab_pin.sym} 780 1030 0 0 {name=l79 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1000 0 0 {name=CC_12 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l80 lab=cz}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l81 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1000 0 0 {name=CC_13 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 970 0 0 {name=l82 lab=cz}
C {devices/lab_pin.sym} 1260 1030 0 0 {name=l83 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=CC_14 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l84 lab=cz}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l85 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 1000 0 0 {name=CC_15 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 970 0 0 {name=l86 lab=cz}
C {devices/lab_pin.sym} 1740 1030 0 0 {name=l87 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 1000 0 0 {name=CC_16 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 970 0 0 {name=l88 lab=cz}
C {devices/lab_pin.sym} 1980 1030 0 0 {name=l89 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1200 0 0 {name=CC_17 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l90 lab=cz}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l91 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 1200 0 0 {name=CC_18 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l92 lab=cz}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l93 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1200 0 0 {name=CC_19 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1170 0 0 {name=l94 lab=cz}
C {devices/lab_pin.sym} 780 1230 0 0 {name=l95 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1200 0 0 {name=CC_20 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l96 lab=cz}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l97 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1200 0 0 {name=CC_21 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1170 0 0 {name=l98 lab=cz}
C {devices/lab_pin.sym} 1260 1230 0 0 {name=l99 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=CC_22 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l100 lab=cz}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l101 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 1200 0 0 {name=CC_23 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 1170 0 0 {name=l102 lab=cz}
C {devices/lab_pin.sym} 1740 1230 0 0 {name=l103 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 1200 0 0 {name=CC_24 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1170 0 0 {name=l104 lab=cz}
C {devices/lab_pin.sym} 1980 1230 0 0 {name=l105 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1400 0 0 {name=CC_25 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l106 lab=cz}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l107 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 1400 0 0 {name=CC_26 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 1370 0 0 {name=l108 lab=cz}
C {devices/lab_pin.sym} 540 1430 0 0 {name=l109 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1400 0 0 {name=CC_27 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1370 0 0 {name=l110 lab=cz}
C {devices/lab_pin.sym} 780 1430 0 0 {name=l111 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1400 0 0 {name=CC_28 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1370 0 0 {name=l112 lab=cz}
C {devices/lab_pin.sym} 1020 1430 0 0 {name=l113 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1400 0 0 {name=CC_29 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1370 0 0 {name=l114 lab=cz}
C {devices/lab_pin.sym} 1260 1430 0 0 {name=l115 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1400 0 0 {name=CC_30 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1370 0 0 {name=l116 lab=cz}
C {devices/lab_pin.sym} 1500 1430 0 0 {name=l117 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 1400 0 0 {name=CC_31 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 1370 0 0 {name=l118 lab=cz}
C {devices/lab_pin.sym} 1740 1430 0 0 {name=l119 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 1400 0 0 {name=CC_32 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1370 0 0 {name=l120 lab=cz}
C {devices/lab_pin.sym} 1980 1430 0 0 {name=l121 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1600 0 0 {name=CC_33 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1570 0 0 {name=l122 lab=cz}
C {devices/lab_pin.sym} 300 1630 0 0 {name=l123 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 1600 0 0 {name=CC_34 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 1570 0 0 {name=l124 lab=cz}
C {devices/lab_pin.sym} 540 1630 0 0 {name=l125 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1600 0 0 {name=CC_35 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1570 0 0 {name=l126 lab=cz}
C {devices/lab_pin.sym} 780 1630 0 0 {name=l127 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1600 0 0 {name=CC_36 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=l128 lab=cz}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=l129 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1600 0 0 {name=CC_37 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1570 0 0 {name=l130 lab=cz}
C {devices/lab_pin.sym} 1260 1630 0 0 {name=l131 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1600 0 0 {name=CC_38 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1570 0 0 {name=l132 lab=cz}
C {devices/lab_pin.sym} 1500 1630 0 0 {name=l133 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 1600 0 0 {name=CC_39 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 1570 0 0 {name=l134 lab=cz}
C {devices/lab_pin.sym} 1740 1630 0 0 {name=l135 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 1600 0 0 {name=CC_40 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1570 0 0 {name=l136 lab=cz}
C {devices/lab_pin.sym} 1980 1630 0 0 {name=l137 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1800 0 0 {name=CC_41 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l138 lab=cz}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l139 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 1800 0 0 {name=CC_42 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 1770 0 0 {name=l140 lab=cz}
C {devices/lab_pin.sym} 540 1830 0 0 {name=l141 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1800 0 0 {name=CC_43 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1770 0 0 {name=l142 lab=cz}
C {devices/lab_pin.sym} 780 1830 0 0 {name=l143 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1800 0 0 {name=CC_44 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1770 0 0 {name=l144 lab=cz}
C {devices/lab_pin.sym} 1020 1830 0 0 {name=l145 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1800 0 0 {name=CC_45 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1770 0 0 {name=l146 lab=cz}
C {devices/lab_pin.sym} 1260 1830 0 0 {name=l147 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1800 0 0 {name=CC_46 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1770 0 0 {name=l148 lab=cz}
C {devices/lab_pin.sym} 1500 1830 0 0 {name=l149 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 1800 0 0 {name=CC_47 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 1770 0 0 {name=l150 lab=cz}
C {devices/lab_pin.sym} 1740 1830 0 0 {name=l151 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 1800 0 0 {name=CC_48 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1770 0 0 {name=l152 lab=cz}
C {devices/lab_pin.sym} 1980 1830 0 0 {name=l153 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2000 0 0 {name=CC_49 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1970 0 0 {name=l154 lab=cz}
C {devices/lab_pin.sym} 300 2030 0 0 {name=l155 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 2000 0 0 {name=CC_50 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 1970 0 0 {name=l156 lab=cz}
C {devices/lab_pin.sym} 540 2030 0 0 {name=l157 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2000 0 0 {name=CC_51 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1970 0 0 {name=l158 lab=cz}
C {devices/lab_pin.sym} 780 2030 0 0 {name=l159 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 2000 0 0 {name=CC_52 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1970 0 0 {name=l160 lab=cz}
C {devices/lab_pin.sym} 1020 2030 0 0 {name=l161 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2000 0 0 {name=CC_53 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1970 0 0 {name=l162 lab=cz}
C {devices/lab_pin.sym} 1260 2030 0 0 {name=l163 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2000 0 0 {name=CC_54 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1970 0 0 {name=l164 lab=cz}
C {devices/lab_pin.sym} 1500 2030 0 0 {name=l165 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 2000 0 0 {name=CC_55 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 1970 0 0 {name=l166 lab=cz}
C {devices/lab_pin.sym} 1740 2030 0 0 {name=l167 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 2000 0 0 {name=CC_56 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1970 0 0 {name=l168 lab=cz}
C {devices/lab_pin.sym} 1980 2030 0 0 {name=l169 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2200 0 0 {name=CC_57 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2170 0 0 {name=l170 lab=cz}
C {devices/lab_pin.sym} 300 2230 0 0 {name=l171 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 2200 0 0 {name=CC_58 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 2170 0 0 {name=l172 lab=cz}
C {devices/lab_pin.sym} 540 2230 0 0 {name=l173 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2200 0 0 {name=CC_59 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 2170 0 0 {name=l174 lab=cz}
C {devices/lab_pin.sym} 780 2230 0 0 {name=l175 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 2200 0 0 {name=CC_60 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2170 0 0 {name=l176 lab=cz}
C {devices/lab_pin.sym} 1020 2230 0 0 {name=l177 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2200 0 0 {name=CC_61 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 2170 0 0 {name=l178 lab=cz}
C {devices/lab_pin.sym} 1260 2230 0 0 {name=l179 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2200 0 0 {name=CC_62 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2170 0 0 {name=l180 lab=cz}
C {devices/lab_pin.sym} 1500 2230 0 0 {name=l181 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 2200 0 0 {name=CC_63 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 2170 0 0 {name=l182 lab=cz}
C {devices/lab_pin.sym} 1740 2230 0 0 {name=l183 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 2200 0 0 {name=CC_64 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 2170 0 0 {name=l184 lab=cz}
C {devices/lab_pin.sym} 1980 2230 0 0 {name=l185 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2400 0 0 {name=CC_65 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2370 0 0 {name=l186 lab=cz}
C {devices/lab_pin.sym} 300 2430 0 0 {name=l187 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 2400 0 0 {name=CC_66 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 2370 0 0 {name=l188 lab=cz}
C {devices/lab_pin.sym} 540 2430 0 0 {name=l189 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2400 0 0 {name=CC_67 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 2370 0 0 {name=l190 lab=cz}
C {devices/lab_pin.sym} 780 2430 0 0 {name=l191 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 2400 0 0 {name=CC_68 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2370 0 0 {name=l192 lab=cz}
C {devices/lab_pin.sym} 1020 2430 0 0 {name=l193 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2400 0 0 {name=CC_69 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 2370 0 0 {name=l194 lab=cz}
C {devices/lab_pin.sym} 1260 2430 0 0 {name=l195 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2400 0 0 {name=CC_70 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2370 0 0 {name=l196 lab=cz}
C {devices/lab_pin.sym} 1500 2430 0 0 {name=l197 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 2400 0 0 {name=CC_71 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 2370 0 0 {name=l198 lab=cz}
C {devices/lab_pin.sym} 1740 2430 0 0 {name=l199 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 2400 0 0 {name=CC_72 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 2370 0 0 {name=l200 lab=cz}
C {devices/lab_pin.sym} 1980 2430 0 0 {name=l201 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2600 0 0 {name=CC_73 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2570 0 0 {name=l202 lab=cz}
C {devices/lab_pin.sym} 300 2630 0 0 {name=l203 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 2600 0 0 {name=CC_74 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 2570 0 0 {name=l204 lab=cz}
C {devices/lab_pin.sym} 540 2630 0 0 {name=l205 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2600 0 0 {name=CC_75 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 2570 0 0 {name=l206 lab=cz}
C {devices/lab_pin.sym} 780 2630 0 0 {name=l207 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 2600 0 0 {name=CC_76 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2570 0 0 {name=l208 lab=cz}
C {devices/lab_pin.sym} 1020 2630 0 0 {name=l209 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2600 0 0 {name=CC_77 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 2570 0 0 {name=l210 lab=cz}
C {devices/lab_pin.sym} 1260 2630 0 0 {name=l211 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2600 0 0 {name=CC_78 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2570 0 0 {name=l212 lab=cz}
C {devices/lab_pin.sym} 1500 2630 0 0 {name=l213 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 2600 0 0 {name=CC_79 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 2570 0 0 {name=l214 lab=cz}
C {devices/lab_pin.sym} 1740 2630 0 0 {name=l215 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 2600 0 0 {name=CC_80 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 2570 0 0 {name=l216 lab=cz}
C {devices/lab_pin.sym} 1980 2630 0 0 {name=l217 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2800 0 0 {name=CC_81 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2770 0 0 {name=l218 lab=cz}
C {devices/lab_pin.sym} 300 2830 0 0 {name=l219 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 2800 0 0 {name=CC_82 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 2770 0 0 {name=l220 lab=cz}
C {devices/lab_pin.sym} 540 2830 0 0 {name=l221 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2800 0 0 {name=CC_83 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 2770 0 0 {name=l222 lab=cz}
C {devices/lab_pin.sym} 780 2830 0 0 {name=l223 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 2800 0 0 {name=CC_84 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2770 0 0 {name=l224 lab=cz}
C {devices/lab_pin.sym} 1020 2830 0 0 {name=l225 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2800 0 0 {name=CC_85 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 2770 0 0 {name=l226 lab=cz}
C {devices/lab_pin.sym} 1260 2830 0 0 {name=l227 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2800 0 0 {name=CC_86 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2770 0 0 {name=l228 lab=cz}
C {devices/lab_pin.sym} 1500 2830 0 0 {name=l229 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 2800 0 0 {name=CC_87 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 2770 0 0 {name=l230 lab=cz}
C {devices/lab_pin.sym} 1740 2830 0 0 {name=l231 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 2800 0 0 {name=CC_88 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 2770 0 0 {name=l232 lab=cz}
C {devices/lab_pin.sym} 1980 2830 0 0 {name=l233 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3000 0 0 {name=CC_89 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2970 0 0 {name=l234 lab=cz}
C {devices/lab_pin.sym} 300 3030 0 0 {name=l235 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 3000 0 0 {name=CC_90 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 2970 0 0 {name=l236 lab=cz}
C {devices/lab_pin.sym} 540 3030 0 0 {name=l237 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 3000 0 0 {name=CC_91 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 2970 0 0 {name=l238 lab=cz}
C {devices/lab_pin.sym} 780 3030 0 0 {name=l239 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 3000 0 0 {name=CC_92 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2970 0 0 {name=l240 lab=cz}
C {devices/lab_pin.sym} 1020 3030 0 0 {name=l241 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 3000 0 0 {name=CC_93 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 2970 0 0 {name=l242 lab=cz}
C {devices/lab_pin.sym} 1260 3030 0 0 {name=l243 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3000 0 0 {name=CC_94 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2970 0 0 {name=l244 lab=cz}
C {devices/lab_pin.sym} 1500 3030 0 0 {name=l245 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 3000 0 0 {name=CC_95 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 2970 0 0 {name=l246 lab=cz}
C {devices/lab_pin.sym} 1740 3030 0 0 {name=l247 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 3000 0 0 {name=CC_96 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 2970 0 0 {name=l248 lab=cz}
C {devices/lab_pin.sym} 1980 3030 0 0 {name=l249 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3200 0 0 {name=CC_97 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 3170 0 0 {name=l250 lab=cz}
C {devices/lab_pin.sym} 300 3230 0 0 {name=l251 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 3200 0 0 {name=CC_98 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 3170 0 0 {name=l252 lab=cz}
C {devices/lab_pin.sym} 540 3230 0 0 {name=l253 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 3200 0 0 {name=CC_99 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 3170 0 0 {name=l254 lab=cz}
C {devices/lab_pin.sym} 780 3230 0 0 {name=l255 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 3200 0 0 {name=CC_100 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3170 0 0 {name=l256 lab=cz}
C {devices/lab_pin.sym} 1020 3230 0 0 {name=l257 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 3200 0 0 {name=CC_101 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 3170 0 0 {name=l258 lab=cz}
C {devices/lab_pin.sym} 1260 3230 0 0 {name=l259 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3200 0 0 {name=CC_102 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3170 0 0 {name=l260 lab=cz}
C {devices/lab_pin.sym} 1500 3230 0 0 {name=l261 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 3200 0 0 {name=CC_103 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 3170 0 0 {name=l262 lab=cz}
C {devices/lab_pin.sym} 1740 3230 0 0 {name=l263 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 3200 0 0 {name=CC_104 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 3170 0 0 {name=l264 lab=cz}
C {devices/lab_pin.sym} 1980 3230 0 0 {name=l265 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3400 0 0 {name=CC_105 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 3370 0 0 {name=l266 lab=cz}
C {devices/lab_pin.sym} 300 3430 0 0 {name=l267 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 3400 0 0 {name=CC_106 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 3370 0 0 {name=l268 lab=cz}
C {devices/lab_pin.sym} 540 3430 0 0 {name=l269 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 3400 0 0 {name=CC_107 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 3370 0 0 {name=l270 lab=cz}
C {devices/lab_pin.sym} 780 3430 0 0 {name=l271 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 3400 0 0 {name=CC_108 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3370 0 0 {name=l272 lab=cz}
C {devices/lab_pin.sym} 1020 3430 0 0 {name=l273 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 3400 0 0 {name=CC_109 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 3370 0 0 {name=l274 lab=cz}
C {devices/lab_pin.sym} 1260 3430 0 0 {name=l275 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3400 0 0 {name=CC_110 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3370 0 0 {name=l276 lab=cz}
C {devices/lab_pin.sym} 1500 3430 0 0 {name=l277 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 3400 0 0 {name=CC_111 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 3370 0 0 {name=l278 lab=cz}
C {devices/lab_pin.sym} 1740 3430 0 0 {name=l279 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 3400 0 0 {name=CC_112 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 3370 0 0 {name=l280 lab=cz}
C {devices/lab_pin.sym} 1980 3430 0 0 {name=l281 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3600 0 0 {name=CC_113 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 3570 0 0 {name=l282 lab=cz}
C {devices/lab_pin.sym} 300 3630 0 0 {name=l283 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 3600 0 0 {name=CC_114 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 3570 0 0 {name=l284 lab=cz}
C {devices/lab_pin.sym} 540 3630 0 0 {name=l285 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 3600 0 0 {name=CC_115 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 3570 0 0 {name=l286 lab=cz}
C {devices/lab_pin.sym} 780 3630 0 0 {name=l287 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 3600 0 0 {name=CC_116 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3570 0 0 {name=l288 lab=cz}
C {devices/lab_pin.sym} 1020 3630 0 0 {name=l289 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 3600 0 0 {name=CC_117 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 3570 0 0 {name=l290 lab=cz}
C {devices/lab_pin.sym} 1260 3630 0 0 {name=l291 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3600 0 0 {name=CC_118 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3570 0 0 {name=l292 lab=cz}
C {devices/lab_pin.sym} 1500 3630 0 0 {name=l293 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 3600 0 0 {name=CC_119 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 3570 0 0 {name=l294 lab=cz}
C {devices/lab_pin.sym} 1740 3630 0 0 {name=l295 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 3600 0 0 {name=CC_120 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 3570 0 0 {name=l296 lab=cz}
C {devices/lab_pin.sym} 1980 3630 0 0 {name=l297 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3800 0 0 {name=CC_121 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 3770 0 0 {name=l298 lab=cz}
C {devices/lab_pin.sym} 300 3830 0 0 {name=l299 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 3800 0 0 {name=CC_122 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 3770 0 0 {name=l300 lab=cz}
C {devices/lab_pin.sym} 540 3830 0 0 {name=l301 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 3800 0 0 {name=CC_123 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 3770 0 0 {name=l302 lab=cz}
C {devices/lab_pin.sym} 780 3830 0 0 {name=l303 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 3800 0 0 {name=CC_124 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3770 0 0 {name=l304 lab=cz}
C {devices/lab_pin.sym} 1020 3830 0 0 {name=l305 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 3800 0 0 {name=CC_125 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 3770 0 0 {name=l306 lab=cz}
C {devices/lab_pin.sym} 1260 3830 0 0 {name=l307 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3800 0 0 {name=CC_126 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3770 0 0 {name=l308 lab=cz}
C {devices/lab_pin.sym} 1500 3830 0 0 {name=l309 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 3800 0 0 {name=CC_127 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 3770 0 0 {name=l310 lab=cz}
C {devices/lab_pin.sym} 1740 3830 0 0 {name=l311 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 3800 0 0 {name=CC_128 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 3770 0 0 {name=l312 lab=cz}
C {devices/lab_pin.sym} 1980 3830 0 0 {name=l313 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 4000 0 0 {name=CC_129 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 3970 0 0 {name=l314 lab=cz}
C {devices/lab_pin.sym} 300 4030 0 0 {name=l315 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 4000 0 0 {name=CC_130 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 3970 0 0 {name=l316 lab=cz}
C {devices/lab_pin.sym} 540 4030 0 0 {name=l317 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 4000 0 0 {name=CC_131 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 3970 0 0 {name=l318 lab=cz}
C {devices/lab_pin.sym} 780 4030 0 0 {name=l319 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 4000 0 0 {name=CC_132 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3970 0 0 {name=l320 lab=cz}
C {devices/lab_pin.sym} 1020 4030 0 0 {name=l321 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 4000 0 0 {name=CC_133 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 3970 0 0 {name=l322 lab=cz}
C {devices/lab_pin.sym} 1260 4030 0 0 {name=l323 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 4000 0 0 {name=CC_134 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3970 0 0 {name=l324 lab=cz}
C {devices/lab_pin.sym} 1500 4030 0 0 {name=l325 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 4000 0 0 {name=CC_135 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 3970 0 0 {name=l326 lab=cz}
C {devices/lab_pin.sym} 1740 4030 0 0 {name=l327 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 4000 0 0 {name=CC_136 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 3970 0 0 {name=l328 lab=cz}
C {devices/lab_pin.sym} 1980 4030 0 0 {name=l329 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 4200 0 0 {name=CC_137 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 4170 0 0 {name=l330 lab=cz}
C {devices/lab_pin.sym} 300 4230 0 0 {name=l331 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 4200 0 0 {name=CC_138 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 4170 0 0 {name=l332 lab=cz}
C {devices/lab_pin.sym} 540 4230 0 0 {name=l333 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 4200 0 0 {name=CC_139 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 4170 0 0 {name=l334 lab=cz}
C {devices/lab_pin.sym} 780 4230 0 0 {name=l335 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 4200 0 0 {name=CC_140 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 4170 0 0 {name=l336 lab=cz}
C {devices/lab_pin.sym} 1020 4230 0 0 {name=l337 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 4200 0 0 {name=CC_141 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 4170 0 0 {name=l338 lab=cz}
C {devices/lab_pin.sym} 1260 4230 0 0 {name=l339 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 4200 0 0 {name=CC_142 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 4170 0 0 {name=l340 lab=cz}
C {devices/lab_pin.sym} 1500 4230 0 0 {name=l341 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 4200 0 0 {name=CC_143 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 4170 0 0 {name=l342 lab=cz}
C {devices/lab_pin.sym} 1740 4230 0 0 {name=l343 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 4200 0 0 {name=CC_144 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 4170 0 0 {name=l344 lab=cz}
C {devices/lab_pin.sym} 1980 4230 0 0 {name=l345 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 4400 0 0 {name=CC_145 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 4370 0 0 {name=l346 lab=cz}
C {devices/lab_pin.sym} 300 4430 0 0 {name=l347 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 4400 0 0 {name=CC_146 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 4370 0 0 {name=l348 lab=cz}
C {devices/lab_pin.sym} 540 4430 0 0 {name=l349 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 4400 0 0 {name=CC_147 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 4370 0 0 {name=l350 lab=cz}
C {devices/lab_pin.sym} 780 4430 0 0 {name=l351 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 4400 0 0 {name=CC_148 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 4370 0 0 {name=l352 lab=cz}
C {devices/lab_pin.sym} 1020 4430 0 0 {name=l353 lab=out}
