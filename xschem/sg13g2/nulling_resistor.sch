v {xschem version=3.4.7 file_version=1.2
* nulling_resistor, written by 'hodemir schematic --kit sg13g2' from the sizing result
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
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RZ_1 w=1e-6 l=10.625e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l1 lab=c}
C {devices/lab_pin.sym} 300 30 0 0 {name=l2 lab=rz_1}
C {sg13g2_pr/rppd.sym} 540 0 0 0 {name=RZ_2 w=1e-6 l=10.625e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l3 lab=rz_1}
C {devices/lab_pin.sym} 540 30 0 0 {name=l4 lab=cz}
