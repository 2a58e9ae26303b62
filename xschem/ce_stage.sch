v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Common-emitter gain stage. The shunt-peaking coil L2 (lp to vdd) and the emitter coil Le2 (e to vss) are in the top level.} -40 -420 0 0 0.4 0.4 {}
C {ipin.sym} -40 -300 0 0 {name=p1 lab=in}
C {opin.sym} -40 -260 0 1 {name=p2 lab=out}
C {iopin.sym} -40 -220 0 1 {name=p3 lab=lp}
C {iopin.sym} -40 -180 0 1 {name=p6 lab=e}
C {ipin.sym} -40 -140 0 0 {name=p4 lab=vb}
C {iopin.sym} -40 -100 0 1 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 140 -60 0 0 {name=CS model=cap_cmim w=9.0e-6 l=9.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 140 -90 0 1 {name=n1 lab=in}
C {lab_pin.sym} 140 -30 0 1 {name=n2 lab=b}
C {sg13g2_pr/cap_cmim.sym} 140 100 0 0 {name=CP model=cap_cmim w=3.0e-6 l=3.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 140 70 0 1 {name=n3 lab=b}
C {lab_pin.sym} 140 130 0 1 {name=n4 lab=vss}
T {Capacitive tap, 0.56 with Q2's
input: it keeps Q2 and its feed off
the tank, and sets Q2's swing} 170 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 340 -200 0 0 {name=RB w=0.5e-6 l=32.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -230 0 1 {name=n5 lab=vb}
C {lab_pin.sym} 340 -170 0 1 {name=n6 lab=b}
T {16 kohm feed: its noise current
is half that of 4 kohm} 370 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 560 -60 0 0 {name=Q2_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 580 -90 0 1 {name=n7 lab=out}
C {lab_pin.sym} 540 -60 0 0 {name=n8 lab=b}
C {lab_pin.sym} 580 -30 0 1 {name=n9 lab=ei}
C {lab_pin.sym} 580 -60 0 1 {name=n10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 -60 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -90 0 1 {name=n11 lab=out}
C {lab_pin.sym} 680 -60 0 0 {name=n12 lab=b}
C {lab_pin.sym} 720 -30 0 1 {name=n13 lab=ei}
C {lab_pin.sym} 720 -60 0 1 {name=n14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 -60 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 -90 0 1 {name=n15 lab=out}
C {lab_pin.sym} 820 -60 0 0 {name=n16 lab=b}
C {lab_pin.sym} 860 -30 0 1 {name=n17 lab=ei}
C {lab_pin.sym} 860 -60 0 1 {name=n18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 980 -60 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1000 -90 0 1 {name=n19 lab=out}
C {lab_pin.sym} 960 -60 0 0 {name=n20 lab=b}
C {lab_pin.sym} 1000 -30 0 1 {name=n21 lab=ei}
C {lab_pin.sym} 1000 -60 0 1 {name=n22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 -60 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 -90 0 1 {name=n23 lab=out}
C {lab_pin.sym} 1100 -60 0 0 {name=n24 lab=b}
C {lab_pin.sym} 1140 -30 0 1 {name=n25 lab=ei}
C {lab_pin.sym} 1140 -60 0 1 {name=n26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1260 -60 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 -90 0 1 {name=n27 lab=out}
C {lab_pin.sym} 1240 -60 0 0 {name=n28 lab=b}
C {lab_pin.sym} 1280 -30 0 1 {name=n29 lab=ei}
C {lab_pin.sym} 1280 -60 0 1 {name=n30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 -60 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -90 0 1 {name=n31 lab=out}
C {lab_pin.sym} 1380 -60 0 0 {name=n32 lab=b}
C {lab_pin.sym} 1420 -30 0 1 {name=n33 lab=ei}
C {lab_pin.sym} 1420 -60 0 1 {name=n34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 140 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 580 110 0 1 {name=n35 lab=out}
C {lab_pin.sym} 540 140 0 0 {name=n36 lab=b}
C {lab_pin.sym} 580 170 0 1 {name=n37 lab=ei}
C {lab_pin.sym} 580 140 0 1 {name=n38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 140 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 110 0 1 {name=n39 lab=out}
C {lab_pin.sym} 680 140 0 0 {name=n40 lab=b}
C {lab_pin.sym} 720 170 0 1 {name=n41 lab=ei}
C {lab_pin.sym} 720 140 0 1 {name=n42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 140 0 0 {name=Q2_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 110 0 1 {name=n43 lab=out}
C {lab_pin.sym} 820 140 0 0 {name=n44 lab=b}
C {lab_pin.sym} 860 170 0 1 {name=n45 lab=ei}
C {lab_pin.sym} 860 140 0 1 {name=n46 lab=vss}
C {sg13g2_pr/npn13G2.sym} 980 140 0 0 {name=Q2_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1000 110 0 1 {name=n47 lab=out}
C {lab_pin.sym} 960 140 0 0 {name=n48 lab=b}
C {lab_pin.sym} 1000 170 0 1 {name=n49 lab=ei}
C {lab_pin.sym} 1000 140 0 1 {name=n50 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 140 0 0 {name=Q2_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 110 0 1 {name=n51 lab=out}
C {lab_pin.sym} 1100 140 0 0 {name=n52 lab=b}
C {lab_pin.sym} 1140 170 0 1 {name=n53 lab=ei}
C {lab_pin.sym} 1140 140 0 1 {name=n54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1260 140 0 0 {name=Q2_12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 110 0 1 {name=n55 lab=out}
C {lab_pin.sym} 1240 140 0 0 {name=n56 lab=b}
C {lab_pin.sym} 1280 170 0 1 {name=n57 lab=ei}
C {lab_pin.sym} 1280 140 0 1 {name=n58 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 140 0 0 {name=Q2_13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 110 0 1 {name=n59 lab=out}
C {lab_pin.sym} 1380 140 0 0 {name=n60 lab=b}
C {lab_pin.sym} 1420 170 0 1 {name=n61 lab=ei}
C {lab_pin.sym} 1420 140 0 1 {name=n62 lab=vss}
T {Q2: 14 unit emitters at 3.5 mA. Units, so that the
replica's two units set the current under mismatch} 560 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 560 340 0 0 {name=RE w=6.0e-6 l=9.15e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 310 0 1 {name=n63 lab=ei}
C {lab_pin.sym} 560 370 0 1 {name=n64 lab=e}
T {RE 12 ohm: DC drop for the replica
to copy. Le2 gives the RF degeneration} 590 320 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 900 340 0 0 {name=RD w=2.0e-6 l=55.0e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 310 0 1 {name=n65 lab=e}
C {lab_pin.sym} 900 370 0 1 {name=n66 lab=snub}
C {sg13g2_pr/cap_cmim.sym} 900 460 0 0 {name=CD model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 430 0 1 {name=n67 lab=snub}
C {lab_pin.sym} 900 490 0 1 {name=n68 lab=vss}
T {Snubber across Le2, 195 ohm and 0.1 pF: damps
Le2 against the emitter node near 17 GHz when
Q2 stops conducting, and adds less noise at 5.5 GHz
than a plain resistor} 930 320 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1300 -200 0 0 {name=R2 w=6.0e-6 l=2.565e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -230 0 1 {name=n69 lab=lp}
C {lab_pin.sym} 1300 -170 0 1 {name=n70 lab=out}
T {R2 about 123 ohm rppd: its low TC keeps the drop
nearly equal at slow_hot and fast_cold, so Q2
has headroom hot and a low Vce cold} 1330 -220 0 0 0.25 0.25 {}
T {Estimated wire loads, left out of LVS} 100 600 0 0 0.3 0.3 {}
C {capa.sym} 120 700 0 0 {name=CW1 value=10f lvs_ignore=open}
C {lab_pin.sym} 120 670 0 1 {name=n71 lab=b}
C {lab_pin.sym} 120 730 0 1 {name=n72 lab=vss}
C {capa.sym} 220 700 0 0 {name=CW2 value=10f lvs_ignore=open}
C {lab_pin.sym} 220 670 0 1 {name=n73 lab=out}
C {lab_pin.sym} 220 730 0 1 {name=n74 lab=vss}
C {capa.sym} 320 700 0 0 {name=CW3 value=2f lvs_ignore=open}
C {lab_pin.sym} 320 670 0 1 {name=n75 lab=ei}
C {lab_pin.sym} 320 730 0 1 {name=n76 lab=vss}
C {capa.sym} 420 700 0 0 {name=CW4 value=2f lvs_ignore=open}
C {lab_pin.sym} 420 670 0 1 {name=n77 lab=e}
C {lab_pin.sym} 420 730 0 1 {name=n78 lab=vss}
C {capa.sym} 520 700 0 0 {name=CW5 value=2f lvs_ignore=open}
C {lab_pin.sym} 520 670 0 1 {name=n79 lab=snub}
C {lab_pin.sym} 520 730 0 1 {name=n80 lab=vss}
C {capa.sym} 620 700 0 0 {name=CW6 value=2f lvs_ignore=open}
C {lab_pin.sym} 620 670 0 1 {name=n81 lab=lp}
C {lab_pin.sym} 620 730 0 1 {name=n82 lab=vss}
