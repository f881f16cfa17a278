v {xschem version=3.4.7 file_version=1.2
* second_stage, written by 'hodemir schematic --kit sky130' from the sizing result
}
G {}
K {}
V {}
S {}
E {}
T {second_stage} 0 -120 0 0 0.6 0.6 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=c}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=casc}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN6 L=0.5 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=x}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=c}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=vss}
N 320 0 400 0 {lab=vss}
C {devices/lab_pin.sym} 400 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 0 0 0 {name=MN6C L=0.5 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} 520 0 0 0 {name=l6 lab=casc}
C {devices/lab_pin.sym} 560 30 0 1 {name=l7 lab=x}
N 560 0 640 0 {lab=vss}
C {devices/lab_pin.sym} 640 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNC L=2 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l9 lab=casc}
C {devices/lab_pin.sym} 760 0 0 0 {name=l10 lab=casc}
C {devices/lab_pin.sym} 800 30 0 1 {name=l11 lab=nd}
N 800 0 880 0 {lab=vss}
C {devices/lab_pin.sym} 880 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MND L=8 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l13 lab=nd}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l14 lab=casc}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l15 lab=vss}
N 1040 0 1120 0 {lab=vss}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=DN1 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 320 230 0 1 {name=l19 lab=vss}
N 320 200 400 200 {lab=vss}
C {devices/lab_pin.sym} 400 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 200 0 0 {name=DN2 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 170 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 520 200 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 560 230 0 1 {name=l23 lab=vss}
N 560 200 640 200 {lab=vss}
C {devices/lab_pin.sym} 640 200 0 1 {name=l24 lab=vss}
