v {xschem version=3.4.7 file_version=1.2
* emi_opamp, written by 'hodemir schematic --kit sky130' from the sizing result
}
G {}
K {}
V {}
S {}
E {}
T {emi_opamp} 0 -120 0 0 0.6 0.6 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RF1_1 W=1.41 L=16.16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 30 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l2 lab=rf1_1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 540 0 0 0 {name=RF1_2 W=1.41 L=16.16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 30 0 0 {name=l4 lab=rf1_1}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l5 lab=rf1_2}
C {devices/lab_pin.sym} 520 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 0 0 0 {name=RF1_3 W=1.41 L=16.16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 30 0 0 {name=l7 lab=rf1_2}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l8 lab=rf1_3}
C {devices/lab_pin.sym} 760 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1020 0 0 0 {name=RF1_4 W=1.41 L=16.16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l10 lab=rf1_3}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l11 lab=inp_f}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 0 0 0 {name=RF2_1 W=1.41 L=16.16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l13 lab=inn}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l14 lab=rf2_1}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RF2_2 W=1.41 L=16.16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l16 lab=rf2_1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l17 lab=rf2_2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1740 0 0 0 {name=RF2_3 W=1.41 L=16.16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1740 30 0 0 {name=l19 lab=rf2_2}
C {devices/lab_pin.sym} 1740 -30 0 0 {name=l20 lab=rf2_3}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1980 0 0 0 {name=RF2_4 W=1.41 L=16.16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 30 0 0 {name=l22 lab=rf2_3}
C {devices/lab_pin.sym} 1980 -30 0 0 {name=l23 lab=inn_f}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l24 lab=vss}
C {input_pair.sym} 300 200 0 0 {name=xpair}
C {devices/lab_pin.sym} 200 220 0 0 {name=l25 lab=inp_f}
C {devices/lab_pin.sym} 200 240 0 0 {name=l26 lab=inn_f}
C {devices/lab_pin.sym} 400 220 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 400 240 0 1 {name=l28 lab=a}
C {devices/lab_pin.sym} 400 260 0 1 {name=l29 lab=c}
C {devices/lab_pin.sym} 400 280 0 1 {name=l30 lab=vss}
C {load_mirror.sym} 300 400 0 0 {name=xload}
C {devices/lab_pin.sym} 400 420 0 1 {name=l31 lab=a}
C {devices/lab_pin.sym} 400 440 0 1 {name=l32 lab=c}
C {devices/lab_pin.sym} 200 420 0 0 {name=l33 lab=casc}
C {devices/lab_pin.sym} 400 460 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 400 480 0 1 {name=l35 lab=vss}
C {pmos_mirror.sym} 300 600 0 0 {name=xmirror}
C {devices/lab_pin.sym} 400 620 0 1 {name=l36 lab=ibias}
C {devices/lab_pin.sym} 400 640 0 1 {name=l37 lab=tail}
C {devices/lab_pin.sym} 400 660 0 1 {name=l38 lab=casc}
C {devices/lab_pin.sym} 400 680 0 1 {name=l39 lab=out}
C {devices/lab_pin.sym} 400 700 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 400 720 0 1 {name=l41 lab=vss}
C {second_stage.sym} 300 800 0 0 {name=xstage}
C {devices/lab_pin.sym} 200 820 0 0 {name=l42 lab=c}
C {devices/lab_pin.sym} 200 840 0 0 {name=l43 lab=casc}
C {devices/lab_pin.sym} 400 820 0 1 {name=l44 lab=out}
C {devices/lab_pin.sym} 400 840 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1000 0 0 {name=RZ_1 W=1.41 L=14.715 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l46 lab=c}
C {devices/lab_pin.sym} 300 970 0 0 {name=l47 lab=rz_1}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 540 1000 0 0 {name=RZ_2 W=1.41 L=14.715 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 1030 0 0 {name=l49 lab=rz_1}
C {devices/lab_pin.sym} 540 970 0 0 {name=l50 lab=rz_2}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 1000 0 0 {name=RZ_3 W=1.41 L=14.715 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1030 0 0 {name=l52 lab=rz_2}
C {devices/lab_pin.sym} 780 970 0 0 {name=l53 lab=cz}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1200 0 0 {name=CC_1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l55 lab=cz}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l56 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 1200 0 0 {name=CC_2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l57 lab=cz}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l58 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1200 0 0 {name=CC_3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1170 0 0 {name=l59 lab=cz}
C {devices/lab_pin.sym} 780 1230 0 0 {name=l60 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1200 0 0 {name=CC_4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l61 lab=cz}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l62 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1200 0 0 {name=CC_5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1170 0 0 {name=l63 lab=cz}
C {devices/lab_pin.sym} 1260 1230 0 0 {name=l64 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=CC_6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l65 lab=cz}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l66 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 1200 0 0 {name=CC_7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 1170 0 0 {name=l67 lab=cz}
C {devices/lab_pin.sym} 1740 1230 0 0 {name=l68 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 1200 0 0 {name=CC_8 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1170 0 0 {name=l69 lab=cz}
C {devices/lab_pin.sym} 1980 1230 0 0 {name=l70 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1400 0 0 {name=CC_9 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l71 lab=cz}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l72 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 1400 0 0 {name=CC_10 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 1370 0 0 {name=l73 lab=cz}
C {devices/lab_pin.sym} 540 1430 0 0 {name=l74 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1400 0 0 {name=CC_11 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1370 0 0 {name=l75 lab=cz}
C {devices/lab_pin.sym} 780 1430 0 0 {name=l76 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1400 0 0 {name=CC_12 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1370 0 0 {name=l77 lab=cz}
C {devices/lab_pin.sym} 1020 1430 0 0 {name=l78 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1400 0 0 {name=CC_13 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1370 0 0 {name=l79 lab=cz}
C {devices/lab_pin.sym} 1260 1430 0 0 {name=l80 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1400 0 0 {name=CC_14 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1370 0 0 {name=l81 lab=cz}
C {devices/lab_pin.sym} 1500 1430 0 0 {name=l82 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 1400 0 0 {name=CC_15 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 1370 0 0 {name=l83 lab=cz}
C {devices/lab_pin.sym} 1740 1430 0 0 {name=l84 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 1400 0 0 {name=CC_16 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1370 0 0 {name=l85 lab=cz}
C {devices/lab_pin.sym} 1980 1430 0 0 {name=l86 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1600 0 0 {name=CC_17 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1570 0 0 {name=l87 lab=cz}
C {devices/lab_pin.sym} 300 1630 0 0 {name=l88 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 1600 0 0 {name=CC_18 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 1570 0 0 {name=l89 lab=cz}
C {devices/lab_pin.sym} 540 1630 0 0 {name=l90 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1600 0 0 {name=CC_19 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1570 0 0 {name=l91 lab=cz}
C {devices/lab_pin.sym} 780 1630 0 0 {name=l92 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1600 0 0 {name=CC_20 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=l93 lab=cz}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=l94 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1600 0 0 {name=CC_21 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1570 0 0 {name=l95 lab=cz}
C {devices/lab_pin.sym} 1260 1630 0 0 {name=l96 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1600 0 0 {name=CC_22 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1570 0 0 {name=l97 lab=cz}
C {devices/lab_pin.sym} 1500 1630 0 0 {name=l98 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 1600 0 0 {name=CC_23 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 1570 0 0 {name=l99 lab=cz}
C {devices/lab_pin.sym} 1740 1630 0 0 {name=l100 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 1600 0 0 {name=CC_24 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1570 0 0 {name=l101 lab=cz}
C {devices/lab_pin.sym} 1980 1630 0 0 {name=l102 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1800 0 0 {name=CC_25 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l103 lab=cz}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l104 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 1800 0 0 {name=CC_26 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 1770 0 0 {name=l105 lab=cz}
C {devices/lab_pin.sym} 540 1830 0 0 {name=l106 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1800 0 0 {name=CC_27 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1770 0 0 {name=l107 lab=cz}
C {devices/lab_pin.sym} 780 1830 0 0 {name=l108 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1800 0 0 {name=CC_28 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1770 0 0 {name=l109 lab=cz}
C {devices/lab_pin.sym} 1020 1830 0 0 {name=l110 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1800 0 0 {name=CC_29 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1770 0 0 {name=l111 lab=cz}
C {devices/lab_pin.sym} 1260 1830 0 0 {name=l112 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1800 0 0 {name=CC_30 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1770 0 0 {name=l113 lab=cz}
C {devices/lab_pin.sym} 1500 1830 0 0 {name=l114 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 1800 0 0 {name=CC_31 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 1770 0 0 {name=l115 lab=cz}
C {devices/lab_pin.sym} 1740 1830 0 0 {name=l116 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 1800 0 0 {name=CC_32 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1770 0 0 {name=l117 lab=cz}
C {devices/lab_pin.sym} 1980 1830 0 0 {name=l118 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2000 0 0 {name=CC_33 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1970 0 0 {name=l119 lab=cz}
C {devices/lab_pin.sym} 300 2030 0 0 {name=l120 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 2000 0 0 {name=CC_34 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 1970 0 0 {name=l121 lab=cz}
C {devices/lab_pin.sym} 540 2030 0 0 {name=l122 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2000 0 0 {name=CC_35 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1970 0 0 {name=l123 lab=cz}
C {devices/lab_pin.sym} 780 2030 0 0 {name=l124 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 2000 0 0 {name=CC_36 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1970 0 0 {name=l125 lab=cz}
C {devices/lab_pin.sym} 1020 2030 0 0 {name=l126 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2000 0 0 {name=CC_37 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1970 0 0 {name=l127 lab=cz}
C {devices/lab_pin.sym} 1260 2030 0 0 {name=l128 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2000 0 0 {name=CC_38 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1970 0 0 {name=l129 lab=cz}
C {devices/lab_pin.sym} 1500 2030 0 0 {name=l130 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 2000 0 0 {name=CC_39 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 1970 0 0 {name=l131 lab=cz}
C {devices/lab_pin.sym} 1740 2030 0 0 {name=l132 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 2000 0 0 {name=CC_40 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1970 0 0 {name=l133 lab=cz}
C {devices/lab_pin.sym} 1980 2030 0 0 {name=l134 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2200 0 0 {name=CC_41 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2170 0 0 {name=l135 lab=cz}
C {devices/lab_pin.sym} 300 2230 0 0 {name=l136 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 2200 0 0 {name=CC_42 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 2170 0 0 {name=l137 lab=cz}
C {devices/lab_pin.sym} 540 2230 0 0 {name=l138 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2200 0 0 {name=CC_43 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 2170 0 0 {name=l139 lab=cz}
C {devices/lab_pin.sym} 780 2230 0 0 {name=l140 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 2200 0 0 {name=CC_44 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2170 0 0 {name=l141 lab=cz}
C {devices/lab_pin.sym} 1020 2230 0 0 {name=l142 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2200 0 0 {name=CC_45 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 2170 0 0 {name=l143 lab=cz}
C {devices/lab_pin.sym} 1260 2230 0 0 {name=l144 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2200 0 0 {name=CC_46 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2170 0 0 {name=l145 lab=cz}
C {devices/lab_pin.sym} 1500 2230 0 0 {name=l146 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 2200 0 0 {name=CC_47 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 2170 0 0 {name=l147 lab=cz}
C {devices/lab_pin.sym} 1740 2230 0 0 {name=l148 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 2200 0 0 {name=CC_48 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 2170 0 0 {name=l149 lab=cz}
C {devices/lab_pin.sym} 1980 2230 0 0 {name=l150 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2400 0 0 {name=CC_49 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2370 0 0 {name=l151 lab=cz}
C {devices/lab_pin.sym} 300 2430 0 0 {name=l152 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 2400 0 0 {name=CC_50 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 2370 0 0 {name=l153 lab=cz}
C {devices/lab_pin.sym} 540 2430 0 0 {name=l154 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2400 0 0 {name=CC_51 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 2370 0 0 {name=l155 lab=cz}
C {devices/lab_pin.sym} 780 2430 0 0 {name=l156 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 2400 0 0 {name=CC_52 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2370 0 0 {name=l157 lab=cz}
C {devices/lab_pin.sym} 1020 2430 0 0 {name=l158 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2400 0 0 {name=CC_53 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 2370 0 0 {name=l159 lab=cz}
C {devices/lab_pin.sym} 1260 2430 0 0 {name=l160 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2400 0 0 {name=CC_54 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2370 0 0 {name=l161 lab=cz}
C {devices/lab_pin.sym} 1500 2430 0 0 {name=l162 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 2400 0 0 {name=CC_55 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 2370 0 0 {name=l163 lab=cz}
C {devices/lab_pin.sym} 1740 2430 0 0 {name=l164 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 2400 0 0 {name=CC_56 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 2370 0 0 {name=l165 lab=cz}
C {devices/lab_pin.sym} 1980 2430 0 0 {name=l166 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2600 0 0 {name=CC_57 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2570 0 0 {name=l167 lab=cz}
C {devices/lab_pin.sym} 300 2630 0 0 {name=l168 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 2600 0 0 {name=CC_58 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 2570 0 0 {name=l169 lab=cz}
C {devices/lab_pin.sym} 540 2630 0 0 {name=l170 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2600 0 0 {name=CC_59 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 2570 0 0 {name=l171 lab=cz}
C {devices/lab_pin.sym} 780 2630 0 0 {name=l172 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 2600 0 0 {name=CC_60 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2570 0 0 {name=l173 lab=cz}
C {devices/lab_pin.sym} 1020 2630 0 0 {name=l174 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2600 0 0 {name=CC_61 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 2570 0 0 {name=l175 lab=cz}
C {devices/lab_pin.sym} 1260 2630 0 0 {name=l176 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2600 0 0 {name=CC_62 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2570 0 0 {name=l177 lab=cz}
C {devices/lab_pin.sym} 1500 2630 0 0 {name=l178 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 2600 0 0 {name=CC_63 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 2570 0 0 {name=l179 lab=cz}
C {devices/lab_pin.sym} 1740 2630 0 0 {name=l180 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 2600 0 0 {name=CC_64 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 2570 0 0 {name=l181 lab=cz}
C {devices/lab_pin.sym} 1980 2630 0 0 {name=l182 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2800 0 0 {name=CC_65 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2770 0 0 {name=l183 lab=cz}
C {devices/lab_pin.sym} 300 2830 0 0 {name=l184 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 2800 0 0 {name=CC_66 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 2770 0 0 {name=l185 lab=cz}
C {devices/lab_pin.sym} 540 2830 0 0 {name=l186 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 2800 0 0 {name=CC_67 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 2770 0 0 {name=l187 lab=cz}
C {devices/lab_pin.sym} 780 2830 0 0 {name=l188 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 2800 0 0 {name=CC_68 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2770 0 0 {name=l189 lab=cz}
C {devices/lab_pin.sym} 1020 2830 0 0 {name=l190 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2800 0 0 {name=CC_69 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 2770 0 0 {name=l191 lab=cz}
C {devices/lab_pin.sym} 1260 2830 0 0 {name=l192 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2800 0 0 {name=CC_70 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2770 0 0 {name=l193 lab=cz}
C {devices/lab_pin.sym} 1500 2830 0 0 {name=l194 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 2800 0 0 {name=CC_71 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 2770 0 0 {name=l195 lab=cz}
C {devices/lab_pin.sym} 1740 2830 0 0 {name=l196 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 2800 0 0 {name=CC_72 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 2770 0 0 {name=l197 lab=cz}
C {devices/lab_pin.sym} 1980 2830 0 0 {name=l198 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3000 0 0 {name=CC_73 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2970 0 0 {name=l199 lab=cz}
C {devices/lab_pin.sym} 300 3030 0 0 {name=l200 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 3000 0 0 {name=CC_74 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 2970 0 0 {name=l201 lab=cz}
C {devices/lab_pin.sym} 540 3030 0 0 {name=l202 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 3000 0 0 {name=CC_75 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 2970 0 0 {name=l203 lab=cz}
C {devices/lab_pin.sym} 780 3030 0 0 {name=l204 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 3000 0 0 {name=CC_76 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2970 0 0 {name=l205 lab=cz}
C {devices/lab_pin.sym} 1020 3030 0 0 {name=l206 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 3000 0 0 {name=CC_77 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 2970 0 0 {name=l207 lab=cz}
C {devices/lab_pin.sym} 1260 3030 0 0 {name=l208 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3000 0 0 {name=CC_78 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2970 0 0 {name=l209 lab=cz}
C {devices/lab_pin.sym} 1500 3030 0 0 {name=l210 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 3000 0 0 {name=CC_79 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 2970 0 0 {name=l211 lab=cz}
C {devices/lab_pin.sym} 1740 3030 0 0 {name=l212 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 3000 0 0 {name=CC_80 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 2970 0 0 {name=l213 lab=cz}
C {devices/lab_pin.sym} 1980 3030 0 0 {name=l214 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3200 0 0 {name=CC_81 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 3170 0 0 {name=l215 lab=cz}
C {devices/lab_pin.sym} 300 3230 0 0 {name=l216 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 3200 0 0 {name=CC_82 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 3170 0 0 {name=l217 lab=cz}
C {devices/lab_pin.sym} 540 3230 0 0 {name=l218 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 3200 0 0 {name=CC_83 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 3170 0 0 {name=l219 lab=cz}
C {devices/lab_pin.sym} 780 3230 0 0 {name=l220 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 3200 0 0 {name=CC_84 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3170 0 0 {name=l221 lab=cz}
C {devices/lab_pin.sym} 1020 3230 0 0 {name=l222 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3400 0 0 {name=CF1_1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 3370 0 0 {name=l223 lab=inp_f}
C {devices/lab_pin.sym} 300 3430 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 3400 0 0 {name=CF1_2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 3370 0 0 {name=l225 lab=inp_f}
C {devices/lab_pin.sym} 540 3430 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 3400 0 0 {name=CF1_3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 3370 0 0 {name=l227 lab=inp_f}
C {devices/lab_pin.sym} 780 3430 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 3400 0 0 {name=CF1_4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3370 0 0 {name=l229 lab=inp_f}
C {devices/lab_pin.sym} 1020 3430 0 0 {name=l230 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 3400 0 0 {name=CF1_5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 3370 0 0 {name=l231 lab=inp_f}
C {devices/lab_pin.sym} 1260 3430 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3400 0 0 {name=CF1_6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3370 0 0 {name=l233 lab=inp_f}
C {devices/lab_pin.sym} 1500 3430 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 3400 0 0 {name=CF1_7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 3370 0 0 {name=l235 lab=inp_f}
C {devices/lab_pin.sym} 1740 3430 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 3400 0 0 {name=CF1_8 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 3370 0 0 {name=l237 lab=inp_f}
C {devices/lab_pin.sym} 1980 3430 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3600 0 0 {name=CF2_1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 3570 0 0 {name=l239 lab=inn_f}
C {devices/lab_pin.sym} 300 3630 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 3600 0 0 {name=CF2_2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 3570 0 0 {name=l241 lab=inn_f}
C {devices/lab_pin.sym} 540 3630 0 0 {name=l242 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 3600 0 0 {name=CF2_3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 3570 0 0 {name=l243 lab=inn_f}
C {devices/lab_pin.sym} 780 3630 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 3600 0 0 {name=CF2_4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3570 0 0 {name=l245 lab=inn_f}
C {devices/lab_pin.sym} 1020 3630 0 0 {name=l246 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 3600 0 0 {name=CF2_5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 3570 0 0 {name=l247 lab=inn_f}
C {devices/lab_pin.sym} 1260 3630 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3600 0 0 {name=CF2_6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3570 0 0 {name=l249 lab=inn_f}
C {devices/lab_pin.sym} 1500 3630 0 0 {name=l250 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 3600 0 0 {name=CF2_7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 3570 0 0 {name=l251 lab=inn_f}
C {devices/lab_pin.sym} 1740 3630 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 3600 0 0 {name=CF2_8 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 3570 0 0 {name=l253 lab=inn_f}
C {devices/lab_pin.sym} 1980 3630 0 0 {name=l254 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3800 0 0 {name=CT1_1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 3770 0 0 {name=l255 lab=tail}
C {devices/lab_pin.sym} 300 3830 0 0 {name=l256 lab=inp_f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 3800 0 0 {name=CT1_2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 3770 0 0 {name=l257 lab=tail}
C {devices/lab_pin.sym} 540 3830 0 0 {name=l258 lab=inp_f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 3800 0 0 {name=CT1_3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 3770 0 0 {name=l259 lab=tail}
C {devices/lab_pin.sym} 780 3830 0 0 {name=l260 lab=inp_f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 3800 0 0 {name=CT1_4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3770 0 0 {name=l261 lab=tail}
C {devices/lab_pin.sym} 1020 3830 0 0 {name=l262 lab=inp_f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 3800 0 0 {name=CT1_5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 3770 0 0 {name=l263 lab=tail}
C {devices/lab_pin.sym} 1260 3830 0 0 {name=l264 lab=inp_f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3800 0 0 {name=CT1_6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3770 0 0 {name=l265 lab=tail}
C {devices/lab_pin.sym} 1500 3830 0 0 {name=l266 lab=inp_f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 3800 0 0 {name=CT1_7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 3770 0 0 {name=l267 lab=tail}
C {devices/lab_pin.sym} 1740 3830 0 0 {name=l268 lab=inp_f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 3800 0 0 {name=CT1_8 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 3770 0 0 {name=l269 lab=tail}
C {devices/lab_pin.sym} 1980 3830 0 0 {name=l270 lab=inp_f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 4000 0 0 {name=CT2_1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 3970 0 0 {name=l271 lab=tail}
C {devices/lab_pin.sym} 300 4030 0 0 {name=l272 lab=inn_f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 4000 0 0 {name=CT2_2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 3970 0 0 {name=l273 lab=tail}
C {devices/lab_pin.sym} 540 4030 0 0 {name=l274 lab=inn_f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 4000 0 0 {name=CT2_3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 3970 0 0 {name=l275 lab=tail}
C {devices/lab_pin.sym} 780 4030 0 0 {name=l276 lab=inn_f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 4000 0 0 {name=CT2_4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3970 0 0 {name=l277 lab=tail}
C {devices/lab_pin.sym} 1020 4030 0 0 {name=l278 lab=inn_f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 4000 0 0 {name=CT2_5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 3970 0 0 {name=l279 lab=tail}
C {devices/lab_pin.sym} 1260 4030 0 0 {name=l280 lab=inn_f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 4000 0 0 {name=CT2_6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3970 0 0 {name=l281 lab=tail}
C {devices/lab_pin.sym} 1500 4030 0 0 {name=l282 lab=inn_f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 4000 0 0 {name=CT2_7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 3970 0 0 {name=l283 lab=tail}
C {devices/lab_pin.sym} 1740 4030 0 0 {name=l284 lab=inn_f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 4000 0 0 {name=CT2_8 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 3970 0 0 {name=l285 lab=tail}
C {devices/lab_pin.sym} 1980 4030 0 0 {name=l286 lab=inn_f}
