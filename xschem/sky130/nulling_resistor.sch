v {xschem version=3.4.7 file_version=1.2
* nulling_resistor, written by 'hodemir schematic --kit sky130' from the sizing result
}
G {}
K {}
V {}
S {}
E {}
T {nulling_resistor} 0 -120 0 0 0.6 0.6 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=c}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=cz}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RZ_1 W=1.41 L=14.715 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 30 0 0 {name=l1 lab=c}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l2 lab=rz_1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 540 0 0 0 {name=RZ_2 W=1.41 L=14.715 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 30 0 0 {name=l4 lab=rz_1}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l5 lab=rz_2}
C {devices/lab_pin.sym} 520 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 780 0 0 0 {name=RZ_3 W=1.41 L=14.715 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 30 0 0 {name=l7 lab=rz_2}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l8 lab=cz}
C {devices/lab_pin.sym} 760 0 0 0 {name=l9 lab=vss}
