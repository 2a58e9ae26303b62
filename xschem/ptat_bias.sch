v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PTAT constant-gm bias for Q1, replica bias for Q2 and Q3, rail clamp and power-down} -40 -640 0 0 0.4 0.4 {}
C {ipin.sym} -40 -560 0 0 {name=p1 lab=pd}
C {opin.sym} -40 -520 0 1 {name=p2 lab=vb1}
C {opin.sym} -40 -480 0 1 {name=p3 lab=vb2}
C {opin.sym} -40 -440 0 1 {name=p4 lab=vb3}
C {iopin.sym} -40 -400 0 1 {name=p5 lab=rail}
C {opin.sym} -40 -280 0 1 {name=p8 lab=lim}
C {iopin.sym} -40 -360 0 1 {name=p6 lab=vdd}
C {iopin.sym} -40 -320 0 1 {name=p7 lab=vss}
T {Power-down buffer} 120 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=ML w=0.5u l=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 -430 220 -460 {lab=vdd}
C {lab_pin.sym} 220 -460 0 1 {name=l1 lab=vdd}
N 180 -400 150 -400 {lab=vss}
C {lab_pin.sym} 150 -400 0 0 {name=l2 lab=vss}
N 220 -370 220 -340 {lab=pdb_weak}
C {lab_pin.sym} 220 -340 0 1 {name=l3 lab=pdb_weak}
N 220 -400 300 -400 {lab=vdd}
C {lab_pin.sym} 300 -400 0 1 {name=l4 lab=vdd}
T {0.5/2.5: about 2 uA load. A plain
inverter would conduct with pd
at 1.0 V and vdd at 1.575 V} 140 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -400 0 0 {name=MI w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 660 -430 660 -460 {lab=pdb_weak}
C {lab_pin.sym} 660 -460 0 1 {name=l5 lab=pdb_weak}
N 620 -400 590 -400 {lab=pd}
C {lab_pin.sym} 590 -400 0 0 {name=l6 lab=pd}
N 660 -370 660 -340 {lab=vss}
C {lab_pin.sym} 660 -340 0 1 {name=l7 lab=vss}
N 660 -400 740 -400 {lab=vss}
C {lab_pin.sym} 740 -400 0 1 {name=l8 lab=vss}
T {1/0.5: wins over ML
with pd at 1.0 V} 580 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -400 0 0 {name=MIA w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 -430 1100 -460 {lab=vdd}
C {lab_pin.sym} 1100 -460 0 1 {name=l9 lab=vdd}
N 1060 -400 1030 -400 {lab=pdb_weak}
C {lab_pin.sym} 1030 -400 0 0 {name=l10 lab=pdb_weak}
N 1100 -370 1100 -340 {lab=pd_buf}
C {lab_pin.sym} 1100 -340 0 1 {name=l11 lab=pd_buf}
N 1100 -400 1180 -400 {lab=vdd}
C {lab_pin.sym} 1180 -400 0 1 {name=l12 lab=vdd}
T {2/0.5: full-swing input,
no static current} 1020 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -400 0 0 {name=MIB w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1540 -430 1540 -460 {lab=pd_buf}
C {lab_pin.sym} 1540 -460 0 1 {name=l13 lab=pd_buf}
N 1500 -400 1470 -400 {lab=pdb_weak}
C {lab_pin.sym} 1470 -400 0 0 {name=l14 lab=pdb_weak}
N 1540 -370 1540 -340 {lab=vss}
C {lab_pin.sym} 1540 -340 0 1 {name=l15 lab=vss}
N 1540 -400 1620 -400 {lab=vss}
C {lab_pin.sym} 1620 -400 0 1 {name=l16 lab=vss}
T {1/0.5} 1460 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -400 0 0 {name=MJA w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1980 -430 1980 -460 {lab=vdd}
C {lab_pin.sym} 1980 -460 0 1 {name=l17 lab=vdd}
N 1940 -400 1910 -400 {lab=pd_buf}
C {lab_pin.sym} 1910 -400 0 0 {name=l18 lab=pd_buf}
N 1980 -370 1980 -340 {lab=pdb_buf}
C {lab_pin.sym} 1980 -340 0 1 {name=l19 lab=pdb_buf}
N 1980 -400 2060 -400 {lab=vdd}
C {lab_pin.sym} 2060 -400 0 1 {name=l20 lab=vdd}
T {0.5/2: slow rise, so the
mirror gates are let go only
once the core base is up} 1900 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -400 0 0 {name=MJB w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2420 -430 2420 -460 {lab=pdb_buf}
C {lab_pin.sym} 2420 -460 0 1 {name=l21 lab=pdb_buf}
N 2380 -400 2350 -400 {lab=pd_buf}
C {lab_pin.sym} 2350 -400 0 0 {name=l22 lab=pd_buf}
N 2420 -370 2420 -340 {lab=vss}
C {lab_pin.sym} 2420 -340 0 1 {name=l23 lab=vss}
N 2420 -400 2500 -400 {lab=vss}
C {lab_pin.sym} 2500 -400 0 1 {name=l24 lab=vss}
T {1/0.5} 2340 -320 0 0 0.25 0.25 {}
T {Power-down switches, 1/0.5. The gate pull-ups are 4/0.5 to clear
the mirrors' few pF within tens of ns when hot. MS1 is 10/0.5 so that
Q1 stops before the rail and lim fall, and Q2 (slow vb2) stops last} 2760 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 -400 0 0 {name=MSP w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2860 -430 2860 -460 {lab=vdd}
C {lab_pin.sym} 2860 -460 0 1 {name=l25 lab=vdd}
N 2820 -400 2790 -400 {lab=pdb_buf}
C {lab_pin.sym} 2790 -400 0 0 {name=l26 lab=pdb_buf}
N 2860 -370 2860 -340 {lab=pgate}
C {lab_pin.sym} 2860 -340 0 1 {name=l27 lab=pgate}
N 2860 -400 2940 -400 {lab=vdd}
C {lab_pin.sym} 2940 -400 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 -400 0 0 {name=MSV w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3300 -430 3300 -460 {lab=vdd}
C {lab_pin.sym} 3300 -460 0 1 {name=l29 lab=vdd}
N 3260 -400 3230 -400 {lab=pdb_buf}
C {lab_pin.sym} 3230 -400 0 0 {name=l30 lab=pdb_buf}
N 3300 -370 3300 -340 {lab=sgate}
C {lab_pin.sym} 3300 -340 0 1 {name=l31 lab=sgate}
N 3300 -400 3380 -400 {lab=vdd}
C {lab_pin.sym} 3380 -400 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3720 -400 0 0 {name=MS1 w=10u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3740 -430 3740 -460 {lab=vb1}
C {lab_pin.sym} 3740 -460 0 1 {name=l33 lab=vb1}
N 3700 -400 3670 -400 {lab=pd_buf}
C {lab_pin.sym} 3670 -400 0 0 {name=l34 lab=pd_buf}
N 3740 -370 3740 -340 {lab=vss}
C {lab_pin.sym} 3740 -340 0 1 {name=l35 lab=vss}
N 3740 -400 3820 -400 {lab=vss}
C {lab_pin.sym} 3820 -400 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 -400 0 0 {name=MS2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4180 -430 4180 -460 {lab=vb2_off}
C {lab_pin.sym} 4180 -460 0 1 {name=l37 lab=vb2_off}
N 4140 -400 4110 -400 {lab=pd_buf}
C {lab_pin.sym} 4110 -400 0 0 {name=l38 lab=pd_buf}
N 4180 -370 4180 -340 {lab=vss}
C {lab_pin.sym} 4180 -340 0 1 {name=l39 lab=vss}
N 4180 -400 4260 -400 {lab=vss}
C {lab_pin.sym} 4260 -400 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 -400 0 0 {name=MS3 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4620 -430 4620 -460 {lab=vb3}
C {lab_pin.sym} 4620 -460 0 1 {name=l41 lab=vb3}
N 4580 -400 4550 -400 {lab=pd_buf}
C {lab_pin.sym} 4550 -400 0 0 {name=l42 lab=pd_buf}
N 4620 -370 4620 -340 {lab=vss}
C {lab_pin.sym} 4620 -340 0 1 {name=l43 lab=vss}
N 4620 -400 4700 -400 {lab=vss}
C {lab_pin.sym} 4700 -400 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 -400 0 0 {name=MSB w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5060 -430 5060 -460 {lab=core_base}
C {lab_pin.sym} 5060 -460 0 1 {name=l189 lab=core_base}
N 5020 -400 4990 -400 {lab=pd_buf}
C {lab_pin.sym} 4990 -400 0 0 {name=l190 lab=pd_buf}
N 5060 -370 5060 -340 {lab=vss}
C {lab_pin.sym} 5060 -340 0 1 {name=l191 lab=vss}
N 5060 -400 5140 -400 {lab=vss}
C {lab_pin.sym} 5140 -400 0 1 {name=l192 lab=vss}
T {Core base to vss: left to the QA diodes
alone it decays for over 100 ns when hot} 4960 -320 0 0 0.25 0.25 {}
T {Start-up} 120 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MK w=7u l=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 -30 220 -60 {lab=vdd}
C {lab_pin.sym} 220 -60 0 1 {name=l45 lab=vdd}
N 180 0 150 0 {lab=pgate}
C {lab_pin.sym} 150 0 0 0 {name=l46 lab=pgate}
N 220 30 220 60 {lab=start_sense}
C {lab_pin.sym} 220 60 0 1 {name=l47 lab=start_sense}
N 220 0 300 0 {lab=vdd}
C {lab_pin.sym} 300 0 0 1 {name=l48 lab=vdd}
T {Quarter unit: holds start_sense
at vdd once the core runs} 140 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MW w=0.5u l=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 660 -30 660 -60 {lab=start_sense}
C {lab_pin.sym} 660 -60 0 1 {name=l49 lab=start_sense}
N 620 0 590 0 {lab=vdd}
C {lab_pin.sym} 590 0 0 0 {name=l50 lab=vdd}
N 660 30 660 60 {lab=vss}
C {lab_pin.sym} 660 60 0 1 {name=l51 lab=vss}
N 660 0 740 0 {lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l52 lab=vss}
T {0.5/20: under 1 uA, pulls
start_sense low while the
core is off} 580 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=MST w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 -30 1100 -60 {lab=vdd}
C {lab_pin.sym} 1100 -60 0 1 {name=l53 lab=vdd}
N 1060 0 1030 0 {lab=start_sense}
C {lab_pin.sym} 1030 0 0 0 {name=l54 lab=start_sense}
N 1100 30 1100 60 {lab=start_inj}
C {lab_pin.sym} 1100 60 0 1 {name=l55 lab=start_inj}
N 1100 0 1180 0 {lab=vdd}
C {lab_pin.sym} 1180 0 0 1 {name=l56 lab=vdd}
T {2/0.5: about 35 uA
into core_base} 1020 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 0 0 0 {name=MSS w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1540 -30 1540 -60 {lab=start_inj}
C {lab_pin.sym} 1540 -60 0 1 {name=l57 lab=start_inj}
N 1500 0 1470 0 {lab=pd_buf}
C {lab_pin.sym} 1470 0 0 0 {name=l58 lab=pd_buf}
N 1540 30 1540 60 {lab=core_base}
C {lab_pin.sym} 1540 60 0 1 {name=l59 lab=core_base}
N 1540 0 1620 0 {lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l60 lab=vdd}
T {2/0.5: opens the start-up
path in power-down} 1460 80 0 0 0.25 0.25 {}
T {Rail feed and clamp, no loop} 2760 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 0 0 0 {name=MF w=100u l=0.5u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2860 -30 2860 -60 {lab=vdd}
C {lab_pin.sym} 2860 -60 0 1 {name=l61 lab=vdd}
N 2820 0 2790 0 {lab=pd_buf}
C {lab_pin.sym} 2790 0 0 0 {name=l62 lab=pd_buf}
N 2860 30 2860 60 {lab=rail_feed}
C {lab_pin.sym} 2860 60 0 1 {name=l63 lab=rail_feed}
N 2860 0 2940 0 {lab=vdd}
C {lab_pin.sym} 2940 0 0 1 {name=l64 lab=vdd}
T {100/0.5: 0.12 V at 0.82 mA,
open in power-down} 2780 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3280 0 0 0 {name=RF w=4e-6 l=10.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3280 -30 3280 -60 {lab=rail_feed}
C {lab_pin.sym} 3280 -60 0 1 {name=l65 lab=rail_feed}
N 3280 30 3280 60 {lab=rail}
C {lab_pin.sym} 3280 60 0 1 {name=l66 lab=rail}
T {About 0.71 kohm: 0.82 mA at tt,
0.52 mA to Q1, 0.3 mA to QC} 3220 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 3720 0 0 0 {name=RL w=2e-6 l=17e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 3720 -30 3720 -60 {lab=rail}
C {lab_pin.sym} 3720 -60 0 1 {name=l67 lab=rail}
N 3720 30 3720 60 {lab=clamp}
C {lab_pin.sym} 3720 60 0 1 {name=l68 lab=clamp}
T {About 64 ohm. Rail level trim:
3.3 ohm per mV at 0.3 mA} 3660 80 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 4160 0 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=4}
N 4180 -30 4180 -60 {lab=clamp}
C {lab_pin.sym} 4180 -60 0 1 {name=l69 lab=clamp}
N 4140 0 4110 0 {lab=clamp}
C {lab_pin.sym} 4110 0 0 0 {name=l70 lab=clamp}
N 4180 30 4180 60 {lab=vss}
C {lab_pin.sym} 4180 60 0 1 {name=l71 lab=vss}
N 4180 0 4240 0 {lab=vss}
C {lab_pin.sym} 4240 0 0 1 {name=l72 lab=vss}
T {4 emitters: VBE about 0.78 V
at 0.3 mA, rail 0.80 V with RL} 4100 80 0 0 0.25 0.25 {}
T {Slow release of vb2} 5000 -530 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 5080 -400 0 0 {name=RS2 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5080 -430 0 1 {name=n1 lab=vb2}
C {lab_pin.sym} 5080 -370 0 1 {name=n2 lab=vb2_off}
C {sg13g2_pr/cap_cmim.sym} 5380 -400 0 0 {name=CV2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5380 -430 0 1 {name=n3 lab=vb2}
C {lab_pin.sym} 5380 -370 0 1 {name=n4 lab=vss}
T {51 kohm and 1.4 pF: Q2 turns off over
about 70 ns at power-down. An abrupt
turn-off rings L2 and Le2 and takes
Q2's Vce past 1.6 V} 5020 -320 0 0 0.25 0.25 {}
T {Tank limiter reference} 5000 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5080 0 0 0 {name=MLM w=7u l=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5100 -30 0 1 {name=n5 lab=vdd}
C {lab_pin.sym} 5060 0 0 0 {name=n6 lab=pgate}
C {lab_pin.sym} 5100 30 0 1 {name=n7 lab=lim}
C {lab_pin.sym} 5100 0 0 1 {name=n8 lab=vdd}
T {A quarter of a mirror unit,
about 4 uA} 5020 80 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 5520 0 0 0 {name=QM[15:0] model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 5540 -30 0 1 {name=n9 lab=lim}
C {lab_pin.sym} 5500 0 0 0 {name=n10 lab=lim}
C {lab_pin.sym} 5540 30 0 1 {name=n11 lab=rail}
C {lab_pin.sym} 5540 0 0 1 {name=n12 lab=vss}
T {160 emitters at 25 nA each hold lim one VBE above the
rail at that density. The single-emitter limiter in cb_stage
then idles near 30 nA at every corner where vdd allows, so its
IM3 stays under the chain's own, and it takes 1 mA once c is
about 0.25 V below the rail. Low vdd and cold pull lim lower,
where the limiter idles under 1 nA} 5460 80 0 0 0.25 0.25 {}
T {Delta-VBE core: NF VT ln 8 across R_ptat} 120 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MP1 w=28u l=1.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 370 220 340 {lab=vdd}
C {lab_pin.sym} 220 340 0 1 {name=l73 lab=vdd}
N 180 400 150 400 {lab=pgate}
C {lab_pin.sym} 150 400 0 0 {name=l74 lab=pgate}
N 220 430 220 460 {lab=pgate}
C {lab_pin.sym} 220 460 0 1 {name=l75 lab=pgate}
N 220 400 300 400 {lab=vdd}
C {lab_pin.sym} 300 400 0 1 {name=l76 lab=vdd}
T {Mirror unit 28/1.5: 42 um2,
0.2 V overdrive at 17 uA} 140 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 400 0 0 {name=MP2 w=28u l=1.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 660 370 660 340 {lab=vdd}
C {lab_pin.sym} 660 340 0 1 {name=l77 lab=vdd}
N 620 400 590 400 {lab=pgate}
C {lab_pin.sym} 590 400 0 0 {name=l78 lab=pgate}
N 660 430 660 460 {lab=core_base}
C {lab_pin.sym} 660 460 0 1 {name=l79 lab=core_base}
N 660 400 740 400 {lab=vdd}
C {lab_pin.sym} 740 400 0 1 {name=l80 lab=vdd}
T {1 unit} 580 480 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1080 400 0 0 {name=QB[31:0] model=npn13G2 spiceprefix=X Nx=1}
N 1100 370 1100 340 {lab=pgate}
C {lab_pin.sym} 1100 340 0 1 {name=l81 lab=pgate}
N 1060 400 1030 400 {lab=core_base}
C {lab_pin.sym} 1030 400 0 0 {name=l82 lab=core_base}
N 1100 430 1100 460 {lab=core_emit}
C {lab_pin.sym} 1100 460 0 1 {name=l83 lab=core_emit}
N 1100 400 1160 400 {lab=vss}
C {lab_pin.sym} 1160 400 0 1 {name=l84 lab=vss}
T {32 units: 8 times QA} 1020 480 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1520 400 0 0 {name=QA[3:0] model=npn13G2 spiceprefix=X Nx=1}
N 1540 370 1540 340 {lab=core_base}
C {lab_pin.sym} 1540 340 0 1 {name=l85 lab=core_base}
N 1500 400 1470 400 {lab=core_base}
C {lab_pin.sym} 1470 400 0 0 {name=l86 lab=core_base}
N 1540 430 1540 460 {lab=vss}
C {lab_pin.sym} 1540 460 0 1 {name=l87 lab=vss}
N 1540 400 1600 400 {lab=vss}
C {lab_pin.sym} 1600 400 0 1 {name=l88 lab=vss}
T {4 units} 1460 480 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1960 400 0 0 {name=RPP[1:0] w=2e-6 l=3.455e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1960 370 1960 340 {lab=core_emit,rppd_mid}
C {lab_pin.sym} 1960 340 0 1 {name=l89 lab=core_emit,rppd_mid}
N 1960 430 1960 460 {lab=rppd_mid,ptat_mid}
C {lab_pin.sym} 1960 460 0 1 {name=l90 lab=rppd_mid,ptat_mid}
T {rppd, 30% of R_ptat
(3.32 kohm) in two segments: +170 ppm/K, 10% spread} 1900 480 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2400 400 0 0 {name=RPH[1:0] w=4e-6 l=3.165e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 2400 370 2400 340 {lab=ptat_mid,rhigh_mid}
C {lab_pin.sym} 2400 340 0 1 {name=l91 lab=ptat_mid,rhigh_mid}
N 2400 430 2400 460 {lab=rhigh_mid,vss}
C {lab_pin.sym} 2400 460 0 1 {name=l92 lab=rhigh_mid,vss}
T {rhigh, 70%, 26 um2 in two segments: -2300 ppm/K. The
pair lifts gm1 at 85 C, where noise binds,
and the rppd share keeps slow_cold's 1/gm
from rhigh's wide corner spread} 2340 480 0 0 0.25 0.25 {}
T {Q1 replica at 8/32 scale of Q1 and its feed} 2760 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 400 0 0 {name=MB1[7:0] w=28u l=1.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2860 370 2860 340 {lab=vdd}
C {lab_pin.sym} 2860 340 0 1 {name=l93 lab=vdd}
N 2820 400 2790 400 {lab=pgate}
C {lab_pin.sym} 2790 400 0 0 {name=l94 lab=pgate}
N 2860 430 2860 460 {lab=vb1}
C {lab_pin.sym} 2860 460 0 1 {name=l95 lab=vb1}
N 2860 400 2940 400 {lab=vdd}
C {lab_pin.sym} 2940 400 0 1 {name=l96 lab=vdd}
T {8 units: 130 uA,
IC1 = 32/8 of it} 2780 480 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 3280 400 0 0 {name=QR1[7:0] model=npn13G2 spiceprefix=X Nx=1}
N 3300 370 3300 340 {lab=vb1}
C {lab_pin.sym} 3300 340 0 1 {name=l97 lab=vb1}
N 3260 400 3230 400 {lab=rep1_b}
C {lab_pin.sym} 3230 400 0 0 {name=l98 lab=rep1_b}
N 3300 430 3300 460 {lab=rep1_e}
C {lab_pin.sym} 3300 460 0 1 {name=l99 lab=rep1_e}
N 3300 400 3360 400 {lab=vss}
C {lab_pin.sym} 3360 400 0 1 {name=l100 lab=vss}
T {8 units at Q1's density} 3220 480 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3720 400 0 0 {name=RB1 w=0.5e-6 l=15.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 3720 370 3720 340 {lab=vb1}
C {lab_pin.sym} 3720 340 0 1 {name=l101 lab=vb1}
N 3720 430 3720 460 {lab=rep1_b}
C {lab_pin.sym} 3720 460 0 1 {name=l102 lab=rep1_b}
T {8 kohm:
Q1's 2 kohm x 32/8} 3660 480 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 4160 400 0 0 {name=RE1 w=10e-6 l=77.87e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 4160 370 4160 340 {lab=rep1_e}
C {lab_pin.sym} 4160 340 0 1 {name=l103 lab=rep1_e}
N 4160 430 4160 460 {lab=vss}
C {lab_pin.sym} 4160 460 0 1 {name=l104 lab=vss}
T {55 ohm: Le's 13.8 ohm
x 32/8, rsil for a
metal-like TC} 4100 480 0 0 0.25 0.25 {}
T {Q2 and Q3 current: VT/rsil from a slave pair, less a share of PTAT} 120 670 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 200 800 0 0 {name=QS[31:0] model=npn13G2 spiceprefix=X Nx=1}
N 220 770 220 740 {lab=sgate}
C {lab_pin.sym} 220 740 0 1 {name=l105 lab=sgate}
N 180 800 150 800 {lab=core_base}
C {lab_pin.sym} 150 800 0 0 {name=l106 lab=core_base}
N 220 830 220 860 {lab=slave_emit}
C {lab_pin.sym} 220 860 0 1 {name=l107 lab=slave_emit}
N 220 800 280 800 {lab=vss}
C {lab_pin.sym} 280 800 0 1 {name=l108 lab=vss}
T {32 units on the core's base} 140 880 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 640 800 0 0 {name=RS w=0.5e-6 l=138e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 640 770 640 740 {lab=slave_emit}
C {lab_pin.sym} 640 740 0 1 {name=l109 lab=slave_emit}
N 640 830 640 860 {lab=vss}
C {lab_pin.sym} 640 860 0 1 {name=l110 lab=vss}
T {About 1.9 kohm rsil: 25 uA
that follows VT/rsil, nearly
flat in temperature} 580 880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 800 0 0 {name=MD w=48u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 770 1100 740 {lab=vdd}
C {lab_pin.sym} 1100 740 0 1 {name=l111 lab=vdd}
N 1060 800 1030 800 {lab=sgate}
C {lab_pin.sym} 1030 800 0 0 {name=l112 lab=sgate}
N 1100 830 1100 860 {lab=sgate}
C {lab_pin.sym} 1100 860 0 1 {name=l113 lab=sgate}
N 1100 800 1180 800 {lab=vdd}
C {lab_pin.sym} 1180 800 0 1 {name=l114 lab=vdd}
T {Unit 48/0.5, 19 uA at 0.06 V
overdrive, so the vb3 leg still
runs on 0.2 V at 1.425 V} 1020 880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 800 0 0 {name=MPX w=9.3u l=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1540 770 1540 740 {lab=vdd}
C {lab_pin.sym} 1540 740 0 1 {name=l115 lab=vdd}
N 1500 800 1470 800 {lab=pgate}
C {lab_pin.sym} 1470 800 0 0 {name=l116 lab=pgate}
N 1540 830 1540 860 {lab=sgate}
C {lab_pin.sym} 1540 860 0 1 {name=l117 lab=sgate}
N 1540 800 1620 800 {lab=vdd}
C {lab_pin.sym} 1620 800 0 1 {name=l118 lab=vdd}
T {A third of a core unit:
6 uA of PTAT taken out
of the slave current} 1460 880 0 0 0.25 0.25 {}
T {Q2 needs a current that rises less than PTAT with temperature, because its collector
drop grows while VBE falls, and Q3 needs rfout above 0.35 V when cold. The slave current
tracks VT/rsil and is pulled partly toward PTAT by its log term. Subtracting 6 uA of PTAT
leaves Q2 about 0.11 V of collector-base margin at both slow corners with its rppd load
in ce_stage.} 120 970 0 0 0.25 0.25 {}
T {Q2 replica} 1880 670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 800 0 0 {name=MB2[27:0] w=48u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1980 770 1980 740 {lab=vdd}
C {lab_pin.sym} 1980 740 0 1 {name=l119 lab=vdd}
N 1940 800 1910 800 {lab=sgate}
C {lab_pin.sym} 1910 800 0 0 {name=l120 lab=sgate}
N 1980 830 1980 860 {lab=vb2}
C {lab_pin.sym} 1980 860 0 1 {name=l121 lab=vb2}
N 1980 800 2060 800 {lab=vdd}
C {lab_pin.sym} 2060 800 0 1 {name=l122 lab=vdd}
T {28 units: 500 uA,
Q2's 3.5 mA / 7} 1900 880 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 2400 800 0 0 {name=QR2[1:0] model=npn13G2 spiceprefix=X Nx=1}
N 2420 770 2420 740 {lab=vb2}
C {lab_pin.sym} 2420 740 0 1 {name=l123 lab=vb2}
N 2380 800 2350 800 {lab=rep2_b}
C {lab_pin.sym} 2350 800 0 0 {name=l124 lab=rep2_b}
N 2420 830 2420 860 {lab=rep2_e}
C {lab_pin.sym} 2420 860 0 1 {name=l125 lab=rep2_e}
N 2420 800 2480 800 {lab=vss}
C {lab_pin.sym} 2480 800 0 1 {name=l126 lab=vss}
T {2 units at Q2's density} 2340 880 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2840 800 0 0 {name=RB2 w=0.5e-6 l=224e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2840 770 2840 740 {lab=vb2}
C {lab_pin.sym} 2840 740 0 1 {name=l127 lab=vb2}
N 2840 830 2840 860 {lab=rep2_b}
C {lab_pin.sym} 2840 860 0 1 {name=l128 lab=rep2_b}
T {113 kohm: Q2's 16 kohm x 7} 2780 880 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 3280 800 0 0 {name=RE2 w=3e-6 l=53.87e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 3280 770 3280 740 {lab=rep2_e}
C {lab_pin.sym} 3280 740 0 1 {name=l129 lab=rep2_e}
N 3280 830 3280 860 {lab=vss}
C {lab_pin.sym} 3280 860 0 1 {name=l130 lab=vss}
T {128 ohm: 7 x (RE 12 ohm + Le2's
6.2 ohm). Le2's share does not
track rsil, so Q2 runs 7% hotter
at slow_hot, where noise binds} 3220 880 0 0 0.25 0.25 {}
T {Q3 replica} 3640 670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3720 800 0 0 {name=MB3[13:0] w=48u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3740 770 3740 740 {lab=vdd}
C {lab_pin.sym} 3740 740 0 1 {name=l131 lab=vdd}
N 3700 800 3670 800 {lab=sgate}
C {lab_pin.sym} 3670 800 0 0 {name=l132 lab=sgate}
N 3740 830 3740 860 {lab=vb3}
C {lab_pin.sym} 3740 860 0 1 {name=l133 lab=vb3}
N 3740 800 3820 800 {lab=vdd}
C {lab_pin.sym} 3820 800 0 1 {name=l134 lab=vdd}
T {14 units: 250 uA,
Q3's 3 mA / 12} 3660 880 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 4160 800 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
N 4180 770 4180 740 {lab=vb3}
C {lab_pin.sym} 4180 740 0 1 {name=l135 lab=vb3}
N 4140 800 4110 800 {lab=rep3_b}
C {lab_pin.sym} 4110 800 0 0 {name=l136 lab=rep3_b}
N 4180 830 4180 860 {lab=rep3_e}
C {lab_pin.sym} 4180 860 0 1 {name=l137 lab=rep3_e}
N 4180 800 4240 800 {lab=vss}
C {lab_pin.sym} 4240 800 0 1 {name=l138 lab=vss}
T {1 emitter at Q3's density} 4100 880 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 4600 800 0 0 {name=RB3 w=0.5e-6 l=46.986e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 4600 770 4600 740 {lab=vb3}
C {lab_pin.sym} 4600 740 0 1 {name=l139 lab=vb3}
N 4600 830 4600 860 {lab=rep3_b}
C {lab_pin.sym} 4600 860 0 1 {name=l140 lab=rep3_b}
T {24 kohm: 2 kohm x 12} 4540 880 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 5040 800 0 0 {name=RE3 w=2e-6 l=13.658e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 5040 770 5040 740 {lab=rep3_e}
C {lab_pin.sym} 5040 740 0 1 {name=l141 lab=rep3_e}
N 5040 830 5040 860 {lab=vss}
C {lab_pin.sym} 5040 860 0 1 {name=l142 lab=vss}
T {1800 ohm: (176 ohm || 1 kohm)
x 12. rfout equals this drop,
so rppd keeps it free of
the rsil TC} 4980 880 0 0 0.25 0.25 {}
T {Estimated wire loads, left out of LVS} 120 1470 0 0 0.3 0.3 {}
C {capa.sym} 200 1600 0 0 {name=CW1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 1570 0 0 {name=l143 lab=pgate}
C {lab_pin.sym} 200 1630 0 0 {name=l144 lab=vss}
C {capa.sym} 360 1600 0 0 {name=CW2 value=2f lvs_ignore=open}
C {lab_pin.sym} 360 1570 0 0 {name=l145 lab=core_base}
C {lab_pin.sym} 360 1630 0 0 {name=l146 lab=vss}
C {capa.sym} 520 1600 0 0 {name=CW3 value=2f lvs_ignore=open}
C {lab_pin.sym} 520 1570 0 0 {name=l147 lab=core_emit}
C {lab_pin.sym} 520 1630 0 0 {name=l148 lab=vss}
C {capa.sym} 680 1600 0 0 {name=CW4 value=2f lvs_ignore=open}
C {lab_pin.sym} 680 1570 0 0 {name=l149 lab=ptat_mid}
C {lab_pin.sym} 680 1630 0 0 {name=l150 lab=vss}
C {capa.sym} 840 1600 0 0 {name=CW5 value=2f lvs_ignore=open}
C {lab_pin.sym} 840 1570 0 0 {name=l151 lab=rep1_b}
C {lab_pin.sym} 840 1630 0 0 {name=l152 lab=vss}
C {capa.sym} 1000 1600 0 0 {name=CW6 value=2f lvs_ignore=open}
C {lab_pin.sym} 1000 1570 0 0 {name=l153 lab=rep1_e}
C {lab_pin.sym} 1000 1630 0 0 {name=l154 lab=vss}
C {capa.sym} 1160 1600 0 0 {name=CW7 value=2f lvs_ignore=open}
C {lab_pin.sym} 1160 1570 0 0 {name=l155 lab=sgate}
C {lab_pin.sym} 1160 1630 0 0 {name=l156 lab=vss}
C {capa.sym} 1320 1600 0 0 {name=CW8 value=2f lvs_ignore=open}
C {lab_pin.sym} 1320 1570 0 0 {name=l157 lab=slave_emit}
C {lab_pin.sym} 1320 1630 0 0 {name=l158 lab=vss}
C {capa.sym} 1480 1600 0 0 {name=CW9 value=2f lvs_ignore=open}
C {lab_pin.sym} 1480 1570 0 0 {name=l159 lab=rep2_b}
C {lab_pin.sym} 1480 1630 0 0 {name=l160 lab=vss}
C {capa.sym} 1640 1600 0 0 {name=CW10 value=2f lvs_ignore=open}
C {lab_pin.sym} 1640 1570 0 0 {name=l161 lab=rep2_e}
C {lab_pin.sym} 1640 1630 0 0 {name=l162 lab=vss}
C {capa.sym} 1800 1600 0 0 {name=CW11 value=2f lvs_ignore=open}
C {lab_pin.sym} 1800 1570 0 0 {name=l163 lab=rep3_b}
C {lab_pin.sym} 1800 1630 0 0 {name=l164 lab=vss}
C {capa.sym} 1960 1600 0 0 {name=CW12 value=2f lvs_ignore=open}
C {lab_pin.sym} 1960 1570 0 0 {name=l165 lab=rep3_e}
C {lab_pin.sym} 1960 1630 0 0 {name=l166 lab=vss}
C {capa.sym} 2120 1600 0 0 {name=CW13 value=2f lvs_ignore=open}
C {lab_pin.sym} 2120 1570 0 0 {name=l167 lab=start_sense}
C {lab_pin.sym} 2120 1630 0 0 {name=l168 lab=vss}
C {capa.sym} 2280 1600 0 0 {name=CW14 value=2f lvs_ignore=open}
C {lab_pin.sym} 2280 1570 0 0 {name=l169 lab=start_inj}
C {lab_pin.sym} 2280 1630 0 0 {name=l170 lab=vss}
C {capa.sym} 2440 1600 0 0 {name=CW15 value=2f lvs_ignore=open}
C {lab_pin.sym} 2440 1570 0 0 {name=l171 lab=pdb_weak}
C {lab_pin.sym} 2440 1630 0 0 {name=l172 lab=vss}
C {capa.sym} 2600 1600 0 0 {name=CW16 value=2f lvs_ignore=open}
C {lab_pin.sym} 2600 1570 0 0 {name=l173 lab=pd_buf}
C {lab_pin.sym} 2600 1630 0 0 {name=l174 lab=vss}
C {capa.sym} 2760 1600 0 0 {name=CW17 value=2f lvs_ignore=open}
C {lab_pin.sym} 2760 1570 0 0 {name=l175 lab=pdb_buf}
C {lab_pin.sym} 2760 1630 0 0 {name=l176 lab=vss}
C {capa.sym} 2920 1600 0 0 {name=CW18 value=2f lvs_ignore=open}
C {lab_pin.sym} 2920 1570 0 0 {name=l177 lab=rail_feed}
C {lab_pin.sym} 2920 1630 0 0 {name=l178 lab=vss}
C {capa.sym} 3080 1600 0 0 {name=CW19 value=2f lvs_ignore=open}
C {lab_pin.sym} 3080 1570 0 0 {name=l179 lab=clamp}
C {lab_pin.sym} 3080 1630 0 0 {name=l180 lab=vss}
C {capa.sym} 200 1800 0 0 {name=CW20 value=10f lvs_ignore=open}
C {lab_pin.sym} 200 1770 0 0 {name=l181 lab=vb1}
C {lab_pin.sym} 200 1830 0 0 {name=l182 lab=vss}
C {capa.sym} 360 1800 0 0 {name=CW21 value=10f lvs_ignore=open}
C {lab_pin.sym} 360 1770 0 0 {name=l183 lab=vb2}
C {lab_pin.sym} 360 1830 0 0 {name=l184 lab=vss}
C {capa.sym} 520 1800 0 0 {name=CW22 value=10f lvs_ignore=open}
C {lab_pin.sym} 520 1770 0 0 {name=l185 lab=vb3}
C {lab_pin.sym} 520 1830 0 0 {name=l186 lab=vss}
C {capa.sym} 840 1800 0 0 {name=CW24 value=10f lvs_ignore=open}
C {lab_pin.sym} 840 1770 0 1 {name=n13 lab=lim}
C {lab_pin.sym} 840 1830 0 1 {name=n14 lab=vss}
C {capa.sym} 1000 1800 0 0 {name=CW25 value=2f lvs_ignore=open}
C {lab_pin.sym} 1000 1770 0 1 {name=n15 lab=vb2_off}
C {lab_pin.sym} 1000 1830 0 1 {name=n16 lab=vss}
C {capa.sym} 680 1800 0 0 {name=CW23 value=10f lvs_ignore=open}
C {lab_pin.sym} 680 1770 0 0 {name=l187 lab=rail}
C {lab_pin.sym} 680 1830 0 0 {name=l188 lab=vss}
