v {xschem version=3.4.7 file_version=1.2
* nulling_resistor, written by 'hodemir schematic --kit sg13g2' from the sizing result
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 -80 80 80 80 {}
L 4 -80 0 -80 80 {}
L 4 80 0 80 80 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=c dir=inout}
T {c} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=cz dir=inout}
T {cz} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
T {vss} 75 54 0 1 0.2 0.2 {}
T {@symname} -80 -30 0 0 0.3 0.3 {}
T {@name} -80 85 0 0 0.2 0.2 {}
