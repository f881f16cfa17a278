v {xschem version=3.4.7 file_version=1.2
* pmos_mirror, written by 'hodemir schematic --kit sg13g2' from the sizing result
}
G {}
K {}
V {}
S {}
E {}
T {pmos_mirror} 0 -120 0 0 0.6 0.6 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} 0 40 0 0 {name=p2 lab=tail}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=casc}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=out}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPB l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l3 lab=vdd}
N 320 0 400 0 {lab=vdd}
C {devices/lab_pin.sym} 400 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 0 0 0 {name=MPT l=1u w=35u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 520 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l7 lab=vdd}
N 560 0 640 0 {lab=vdd}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPC l=1u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 1 {name=l9 lab=casc}
C {devices/lab_pin.sym} 760 0 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l11 lab=vdd}
N 800 0 880 0 {lab=vdd}
C {devices/lab_pin.sym} 880 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=MP7 l=2u w=270u ng=54 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l15 lab=vdd}
N 1040 0 1120 0 {lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=DP1 l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 280 200 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 320 170 0 1 {name=l19 lab=vdd}
N 320 200 400 200 {lab=vdd}
C {devices/lab_pin.sym} 400 200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 200 0 0 {name=DP2 l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 230 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 520 200 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 560 170 0 1 {name=l23 lab=vdd}
N 560 200 640 200 {lab=vdd}
C {devices/lab_pin.sym} 640 200 0 1 {name=l24 lab=vdd}
