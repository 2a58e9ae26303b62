v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -90 70 -90 {}
L 4 -70 90 70 90 {}
L 4 -70 -90 -70 90 {}
L 4 70 -90 70 90 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=pd dir=in}
L 7 -90 -60 -70 -60 {}
T {pd} -65 -66 0 0 0.2 0.2 {}
B 5 87.5 -62.5 92.5 -57.5 {name=vb1 dir=out}
L 7 70 -60 90 -60 {}
T {vb1} 65 -66 0 1 0.2 0.2 {}
B 5 87.5 -42.5 92.5 -37.5 {name=vb2 dir=out}
L 7 70 -40 90 -40 {}
T {vb2} 65 -46 0 1 0.2 0.2 {}
B 5 87.5 -22.5 92.5 -17.5 {name=vb3 dir=out}
L 7 70 -20 90 -20 {}
T {vb3} 65 -26 0 1 0.2 0.2 {}
B 5 87.5 17.5 92.5 22.5 {name=rail dir=inout}
L 7 70 20 90 20 {}
T {rail} 65 14 0 1 0.2 0.2 {}
B 5 87.5 37.5 92.5 42.5 {name=lim dir=out}
L 7 70 40 90 40 {}
T {lim} 65 34 0 1 0.2 0.2 {}
B 5 -92.5 37.5 -87.5 42.5 {name=vdd dir=inout}
L 7 -90 40 -70 40 {}
T {vdd} -65 34 0 0 0.2 0.2 {}
B 5 -92.5 57.5 -87.5 62.5 {name=vss dir=inout}
L 7 -90 60 -70 60 {}
T {vss} -65 54 0 0 0.2 0.2 {}
T {@symname} -40 -120 0 0 0.25 0.25 {}
T {@name} -40 95 0 0 0.25 0.25 {}
