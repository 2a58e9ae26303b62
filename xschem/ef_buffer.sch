v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Emitter-follower buffer into the mixer input} -40 -420 0 0 0.4 0.4 {}
C {ipin.sym} -40 -300 0 0 {name=p1 lab=in}
C {opin.sym} -40 -260 0 1 {name=p2 lab=out}
C {ipin.sym} -40 -220 0 0 {name=p3 lab=vb}
C {iopin.sym} -40 -180 0 1 {name=p4 lab=vdd}
C {iopin.sym} -40 -140 0 1 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 140 -60 0 0 {name=CC model=cap_cmim w=36.0e-6 l=36.0e-6 m=1 spiceprefix=X}
T {1.9 pF coupling: Q3's base stays at vb
when Q2's collector goes to vdd in power-down} 170 -80 0 0 0.25 0.25 {}
C {lab_pin.sym} 140 -90 0 0 {name=l1 lab=in}
C {lab_pin.sym} 140 -30 0 0 {name=l2 lab=bi}
C {sg13g2_pr/rppd.sym} 340 -200 0 0 {name=RB w=0.5e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {2 kohm feed} 370 -210 0 0 0.25 0.25 {}
C {lab_pin.sym} 340 -230 0 0 {name=l3 lab=vb}
C {lab_pin.sym} 340 -170 0 0 {name=l4 lab=bi}
C {sg13g2_pr/rsil.sym} 340 100 0 0 {name=RS w=2.0e-6 l=2.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {Base stopper, about 11 ohm: damps the follower's
negative input resistance above 10 GHz. Its noise
adds in full at rfout, so it is kept small.} 370 80 0 0 0.25 0.25 {}
C {lab_pin.sym} 340 70 0 0 {name=l5 lab=bi}
C {lab_pin.sym} 340 130 0 0 {name=l6 lab=b}
C {sg13g2_pr/npn13G2.sym} 620 -60 0 0 {name=Q3A model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 640 -90 0 1 {name=l7 lab=cq3}
C {lab_pin.sym} 600 -60 0 0 {name=l8 lab=b}
C {lab_pin.sym} 640 -30 0 1 {name=l9 lab=out}
C {lab_pin.sym} 640 -60 0 1 {name=l10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 760 -60 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 780 -90 0 1 {name=l7b lab=cq3}
C {lab_pin.sym} 740 -60 0 0 {name=l8b lab=b}
C {lab_pin.sym} 780 -30 0 1 {name=l9b lab=out}
C {lab_pin.sym} 780 -60 0 1 {name=l10b lab=vss}
C {sg13g2_pr/rsil.sym} 1000 -200 0 0 {name=RC w=5.0e-6 l=22.44e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -230 0 1 {name=n9 lab=vdd}
C {lab_pin.sym} 1000 -170 0 1 {name=n10 lab=cq3}
C {sg13g2_pr/cap_cmim.sym} 1000 -40 0 0 {name=CQ model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -70 0 1 {name=n11 lab=cq3}
C {lab_pin.sym} 1000 -10 0 1 {name=n12 lab=vss}
T {33 ohm and 2.4 pF: 0.1 V off Q3's Vce
when a large tone cuts Q3 off} 1030 -220 0 0 0.25 0.25 {}
C {capa.sym} 620 300 0 0 {name=CW4 value=2f lvs_ignore=open}
C {lab_pin.sym} 620 270 0 1 {name=n13 lab=cq3}
C {lab_pin.sym} 620 330 0 1 {name=n14 lab=vss}
T {Q3: 2 x 6 emitters at 3 mA,
the replica's density} 660 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 620 100 0 0 {name=RK w=5.0e-6 l=126.56e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {176 ohm sink: 2.55 mA, with 0.45 mA
into the mixer's 1 kohm} 650 80 0 0 0.25 0.25 {}
C {lab_pin.sym} 620 70 0 0 {name=l11 lab=out}
C {lab_pin.sym} 620 130 0 0 {name=l12 lab=vss}
T {Estimated wire loads, left out of LVS} 100 200 0 0 0.3 0.3 {}
C {capa.sym} 120 300 0 0 {name=CW1 value=10f lvs_ignore=open}
C {lab_pin.sym} 120 270 0 0 {name=l13 lab=bi}
C {lab_pin.sym} 120 330 0 0 {name=l14 lab=vss}
C {capa.sym} 220 300 0 0 {name=CW2 value=2f lvs_ignore=open}
C {lab_pin.sym} 220 270 0 0 {name=l15 lab=b}
C {lab_pin.sym} 220 330 0 0 {name=l16 lab=vss}
C {capa.sym} 320 300 0 0 {name=CW3 value=10f lvs_ignore=open}
C {lab_pin.sym} 320 270 0 0 {name=l17 lab=out}
C {lab_pin.sym} 320 330 0 0 {name=l18 lab=vss}
