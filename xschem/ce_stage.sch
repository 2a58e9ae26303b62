v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Degenerated common-emitter gain stage. The shunt-peaking coil L2 (lp to vdd) is in the top level.} -40 -420 0 0 0.4 0.4 {}
C {ipin.sym} -40 -300 0 0 {name=p1 lab=in}
C {opin.sym} -40 -260 0 1 {name=p2 lab=out}
C {iopin.sym} -40 -220 0 1 {name=p3 lab=lp}
C {ipin.sym} -40 -180 0 0 {name=p4 lab=vb}
C {iopin.sym} -40 -140 0 1 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 140 -60 0 0 {name=CS model=cap_cmim w=9.0e-6 l=9.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 140 -90 0 0 {name=l1 lab=in}
C {lab_pin.sym} 140 -30 0 0 {name=l2 lab=b}
C {sg13g2_pr/cap_cmim.sym} 140 100 0 0 {name=CP model=cap_cmim w=3.0e-6 l=3.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 140 70 0 0 {name=l3 lab=b}
C {lab_pin.sym} 140 130 0 0 {name=l4 lab=vss}
T {Capacitive tap, 0.56 with Q2's
input: it keeps Q2 and its feed off
the tank, and sets Q2's swing} 170 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 340 -200 0 0 {name=RB w=0.5e-6 l=8.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {4.3 kohm feed: seen at the tank
as 14 kohm through the tap} 370 -220 0 0 0.25 0.25 {}
C {lab_pin.sym} 340 -230 0 0 {name=l5 lab=vb}
C {lab_pin.sym} 340 -170 0 0 {name=l6 lab=b}
C {sg13g2_pr/npn13G2.sym} 560 -60 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=7}
C {lab_pin.sym} 580 -90 0 1 {name=l7 lab=out}
C {lab_pin.sym} 540 -60 0 0 {name=l8 lab=b}
C {lab_pin.sym} 580 -30 0 1 {name=l9 lab=e}
C {lab_pin.sym} 580 -60 0 1 {name=l10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 -60 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=7}
C {lab_pin.sym} 720 -90 0 1 {name=l7b lab=out}
C {lab_pin.sym} 680 -60 0 0 {name=l8b lab=b}
C {lab_pin.sym} 720 -30 0 1 {name=l9b lab=e}
C {lab_pin.sym} 720 -60 0 1 {name=l10b lab=vss}
T {Q2: 2 x 7 emitters at 3.5 mA,
the replica's density} 600 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 560 100 0 0 {name=RE w=2.0e-6 l=17.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {RE2 about 62 ohm: gm2 RE2 near 8
for linearity, rsil for a low TC} 590 80 0 0 0.25 0.25 {}
C {lab_pin.sym} 560 70 0 0 {name=l11 lab=e}
C {lab_pin.sym} 560 130 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rsil.sym} 820 -200 0 0 {name=R2 w=2.0e-6 l=30.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {R2 105 ohm: 0.37 V drop
leaves Q2's collector above its base} 850 -220 0 0 0.25 0.25 {}
C {lab_pin.sym} 820 -230 0 0 {name=l13 lab=lp}
C {lab_pin.sym} 820 -170 0 0 {name=l14 lab=out}
T {Estimated wire loads, left out of LVS} 100 200 0 0 0.3 0.3 {}
C {capa.sym} 120 300 0 0 {name=CW1 value=10f lvs_ignore=open}
C {lab_pin.sym} 120 270 0 0 {name=l15 lab=b}
C {lab_pin.sym} 120 330 0 0 {name=l16 lab=vss}
C {capa.sym} 220 300 0 0 {name=CW2 value=10f lvs_ignore=open}
C {lab_pin.sym} 220 270 0 0 {name=l17 lab=out}
C {lab_pin.sym} 220 330 0 0 {name=l18 lab=vss}
C {capa.sym} 320 300 0 0 {name=CW3 value=2f lvs_ignore=open}
C {lab_pin.sym} 320 270 0 0 {name=l19 lab=e}
C {lab_pin.sym} 320 330 0 0 {name=l20 lab=vss}
C {capa.sym} 420 300 0 0 {name=CW4 value=2f lvs_ignore=open}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=lp}
C {lab_pin.sym} 420 330 0 0 {name=l22 lab=vss}
