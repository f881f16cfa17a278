v {xschem version=3.4.7 file_version=1.2
* filter_resistor, written by 'hodemir schematic --kit sky130' from the sizing result
}
G {}
K {}
V {}
S {}
E {}
T {filter_resistor} 0 -120 0 0 0.6 0.6 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=inp_f}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=vss}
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
