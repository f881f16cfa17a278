v {xschem version=3.4.7 file_version=1.2
* pmos_mirror, written by 'hodemir schematic --kit sky130' from the sizing result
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
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPB L=1 W=15 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l3 lab=vdd}
N 320 0 400 0 {lab=vdd}
C {devices/lab_pin.sym} 400 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 0 0 0 {name=MPT L=1 W=55 nf=11 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 520 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l7 lab=vdd}
N 560 0 640 0 {lab=vdd}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPC L=1 W=30 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 1 {name=l9 lab=casc}
C {devices/lab_pin.sym} 760 0 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l11 lab=vdd}
N 800 0 880 0 {lab=vdd}
C {devices/lab_pin.sym} 880 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=MP7 L=1 W=190 nf=38 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l15 lab=vdd}
N 1040 0 1120 0 {lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=DP1 L=1 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 280 200 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 320 170 0 1 {name=l19 lab=vdd}
N 320 200 400 200 {lab=vdd}
C {devices/lab_pin.sym} 400 200 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 200 0 0 {name=DP2 L=1 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 230 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 520 200 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 560 170 0 1 {name=l23 lab=vdd}
N 560 200 640 200 {lab=vdd}
C {devices/lab_pin.sym} 640 200 0 1 {name=l24 lab=vdd}
