v {xschem version=3.4.7 file_version=1.2
* filter_resistor, written by 'hodemir schematic --kit sg13g2' from the sizing result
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
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RF1_1 w=1e-6 l=15.295e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 300 30 0 0 {name=l2 lab=inp_f}
