v {xschem version=3.4.7 file_version=1.2
* input_pair, written by 'hodemir schematic --kit sky130' from the sizing result
}
G {}
K {}
V {}
S {}
E {}
T {input_pair} 0 -120 0 0 0.6 0.6 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=tail}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=da}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=db}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1 L=1 W=120 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l1 lab=da}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l3 lab=tail}
N 320 0 400 0 {lab=tail}
C {devices/lab_pin.sym} 400 0 0 1 {name=l4 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 540 0 0 0 {name=MP2 L=1 W=120 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 30 0 1 {name=l5 lab=db}
C {devices/lab_pin.sym} 520 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l7 lab=tail}
N 560 0 640 0 {lab=tail}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=DP1 L=1 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 280 200 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 320 170 0 1 {name=l11 lab=tail}
N 320 200 400 200 {lab=tail}
C {devices/lab_pin.sym} 400 200 0 1 {name=l12 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 540 200 0 0 {name=DP2 L=1 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 230 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 520 200 0 0 {name=l14 lab=tail}
C {devices/lab_pin.sym} 560 170 0 1 {name=l15 lab=tail}
N 560 200 640 200 {lab=tail}
C {devices/lab_pin.sym} 640 200 0 1 {name=l16 lab=tail}
