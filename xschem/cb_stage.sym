v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=rfin dir=in}
L 7 -60 -50 -80 -50 {}
T {rfin} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=e dir=inout}
L 7 -60 -30 -80 -30 {}
T {e} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=c dir=inout}
L 7 -60 -10 -80 -10 {}
T {c} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=rail dir=inout}
L 7 -60 10 -80 10 {}
T {rail} -55 4 0 0 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=vb dir=in}
L 7 60 -50 80 -50 {}
T {vb} 55 -56 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=lim dir=in}
L 7 60 -30 80 -30 {}
T {lim} 55 -36 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=vdd dir=inout}
L 7 60 -10 80 -10 {}
T {vdd} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=vss dir=inout}
L 7 60 10 80 10 {}
T {vss} 55 4 0 1 0.2 0.2 {}
T {@symname} -30 -110 0 0 0.25 0.25 {}
T {@name} -30 85 0 0 0.25 0.25 {}
