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
C {devices/lab_pin.sym} 300 -30 0 0 {name=l2 lab=inp_f}
C {devices/lab_pin.sym} 280 0 0 0 {name=l3 lab=vss}
