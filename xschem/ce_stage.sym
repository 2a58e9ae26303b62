v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in dir=in}
L 7 -60 -40 -80 -40 {}
T {in} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=out dir=out}
L 7 -60 -20 -80 -20 {}
T {out} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=lp dir=inout}
L 7 -60 0 -80 0 {}
T {lp} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=e dir=inout}
L 7 60 -40 80 -40 {}
T {e} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vb dir=in}
L 7 60 -20 80 -20 {}
T {vb} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vss dir=inout}
L 7 60 0 80 0 {}
T {vss} 55 -6 0 1 0.2 0.2 {}
T {@symname} -30 -100 0 0 0.25 0.25 {}
T {@name} -30 75 0 0 0.25 0.25 {}
