v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Common-base input stage. Le (e to vss) and the tank coil L1 (c to rail) are in the top level.} -40 -420 0 0 0.4 0.4 {}
C {ipin.sym} -40 -300 0 0 {name=p1 lab=rfin}
C {iopin.sym} -40 -260 0 1 {name=p2 lab=e}
C {iopin.sym} -40 -220 0 1 {name=p3 lab=c}
C {iopin.sym} -40 -180 0 1 {name=p4 lab=rail}
C {ipin.sym} -40 -140 0 0 {name=p5 lab=vb}
C {iopin.sym} -40 -100 0 1 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 140 -60 1 0 {name=CDC model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
T {5 pF DC block: an outside
DC path can't move IC1} 90 -140 0 0 0.25 0.25 {}
C {lab_pin.sym} 110 -60 0 0 {name=l1 lab=rfin}
C {lab_pin.sym} 170 -60 0 1 {name=l2 lab=e}
C {sg13g2_pr/npn13G2.sym} 360 -60 0 0 {name=Q1[31:0] model=npn13G2 spiceprefix=X Nx=1}
T {32 unit emitters, 0.26 mA/um2 at 0.52 mA:
the low end of the NF_MIN plateau (J_opt study).
Units, so the replica ratio holds under mismatch} 400 -160 0 0 0.25 0.25 {}
C {lab_pin.sym} 380 -90 0 1 {name=l3 lab=c}
C {lab_pin.sym} 340 -60 0 0 {name=l4 lab=b}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=e}
C {lab_pin.sym} 380 -60 0 1 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 -60 0 0 {name=CB model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
T {3 pF: base at AC ground,
10 ohm at 5.5 GHz} 590 -80 0 0 0.25 0.25 {}
C {lab_pin.sym} 560 -90 0 0 {name=l7 lab=b}
C {lab_pin.sym} 560 -30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 760 -60 0 0 {name=RB w=0.5e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {2 kohm feed: its noise is
shunted by XCB, 1 mV of IB drop} 790 -80 0 0 0.25 0.25 {}
C {lab_pin.sym} 760 -90 0 0 {name=l9 lab=vb}
C {lab_pin.sym} 760 -30 0 0 {name=l10 lab=b}
C {sg13g2_pr/cap_cmim.sym} 560 100 0 0 {name=CR model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
T {5.4 pF rail bypass: the tank
returns to AC ground here} 590 80 0 0 0.25 0.25 {}
C {lab_pin.sym} 560 70 0 0 {name=l11 lab=rail}
C {lab_pin.sym} 560 130 0 0 {name=l12 lab=vss}
T {Estimated wire loads, left out of LVS} 100 200 0 0 0.3 0.3 {}
C {capa.sym} 120 300 0 0 {name=CW1 value=30f lvs_ignore=open}
C {lab_pin.sym} 120 270 0 0 {name=l13 lab=rfin}
C {lab_pin.sym} 120 330 0 0 {name=l14 lab=vss}
C {capa.sym} 220 300 0 0 {name=CW2 value=10f lvs_ignore=open}
C {lab_pin.sym} 220 270 0 0 {name=l15 lab=e}
C {lab_pin.sym} 220 330 0 0 {name=l16 lab=vss}
C {capa.sym} 320 300 0 0 {name=CW3 value=10f lvs_ignore=open}
C {lab_pin.sym} 320 270 0 0 {name=l17 lab=c}
C {lab_pin.sym} 320 330 0 0 {name=l18 lab=vss}
C {capa.sym} 420 300 0 0 {name=CW4 value=2f lvs_ignore=open}
C {lab_pin.sym} 420 270 0 0 {name=l19 lab=b}
C {lab_pin.sym} 420 330 0 0 {name=l20 lab=vss}
C {capa.sym} 520 300 0 0 {name=CW5 value=2f lvs_ignore=open}
C {lab_pin.sym} 520 270 0 0 {name=l21 lab=rail}
C {lab_pin.sym} 520 330 0 0 {name=l22 lab=vss}
