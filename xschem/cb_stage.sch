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
C {ipin.sym} -40 -100 0 0 {name=p7 lab=lim}
C {iopin.sym} -40 -60 0 1 {name=p8 lab=vdd}
C {iopin.sym} -40 -20 0 1 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 140 -60 1 0 {name=CDC model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
T {5 pF DC block: an outside
DC path can't move IC1} 90 -140 0 0 0.25 0.25 {}
C {lab_pin.sym} 110 -60 0 0 {name=l1 lab=rfin}
C {lab_pin.sym} 170 -60 0 1 {name=l2 lab=e}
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
C {sg13g2_pr/npn13G2.sym} 1000 100 0 0 {name=QL model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 70 0 1 {name=n1 lab=vdd}
C {lab_pin.sym} 980 100 0 0 {name=n2 lab=lim}
C {lab_pin.sym} 1020 130 0 1 {name=n3 lab=c}
C {lab_pin.sym} 1020 100 0 1 {name=n4 lab=vss}
T {Tank limiter: conducts once c falls about 0.25 V
below the rail, which caps the swing into Q2.
lim sits one diode above the rail (bias cell)} 1040 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1300 100 0 0 {name=CL model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 70 0 1 {name=n5 lab=lim}
C {lab_pin.sym} 1300 130 0 1 {name=n6 lab=vss}
T {40 fF: QM's own junctions hold
most of lim's charge} 1330 80 0 0 0.25 0.25 {}
C {capa.sym} 620 300 0 0 {name=CW6 value=2f lvs_ignore=open}
C {lab_pin.sym} 620 270 0 1 {name=n7 lab=lim}
C {lab_pin.sym} 620 330 0 1 {name=n8 lab=vss}
T {Q1: 32 unit emitters, 0.26 mA/um2 at 0.52 mA, the low end of the NF_MIN
plateau (J_opt study). Units, so the ratio to the replica holds under mismatch} 100 400 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 140 500 0 0 {name=Q1_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 470 0 1 {name=lq0c lab=c}
C {lab_pin.sym} 120 500 0 0 {name=lq0b lab=b}
C {lab_pin.sym} 160 530 0 1 {name=lq0e lab=e}
C {lab_pin.sym} 160 500 0 1 {name=lq0s lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 500 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 470 0 1 {name=lq1c lab=c}
C {lab_pin.sym} 280 500 0 0 {name=lq1b lab=b}
C {lab_pin.sym} 320 530 0 1 {name=lq1e lab=e}
C {lab_pin.sym} 320 500 0 1 {name=lq1s lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 500 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 470 0 1 {name=lq2c lab=c}
C {lab_pin.sym} 440 500 0 0 {name=lq2b lab=b}
C {lab_pin.sym} 480 530 0 1 {name=lq2e lab=e}
C {lab_pin.sym} 480 500 0 1 {name=lq2s lab=vss}
C {sg13g2_pr/npn13G2.sym} 620 500 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 470 0 1 {name=lq3c lab=c}
C {lab_pin.sym} 600 500 0 0 {name=lq3b lab=b}
C {lab_pin.sym} 640 530 0 1 {name=lq3e lab=e}
C {lab_pin.sym} 640 500 0 1 {name=lq3s lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 500 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 470 0 1 {name=lq4c lab=c}
C {lab_pin.sym} 760 500 0 0 {name=lq4b lab=b}
C {lab_pin.sym} 800 530 0 1 {name=lq4e lab=e}
C {lab_pin.sym} 800 500 0 1 {name=lq4s lab=vss}
C {sg13g2_pr/npn13G2.sym} 940 500 0 0 {name=Q1_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 960 470 0 1 {name=lq5c lab=c}
C {lab_pin.sym} 920 500 0 0 {name=lq5b lab=b}
C {lab_pin.sym} 960 530 0 1 {name=lq5e lab=e}
C {lab_pin.sym} 960 500 0 1 {name=lq5s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1100 500 0 0 {name=Q1_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 470 0 1 {name=lq6c lab=c}
C {lab_pin.sym} 1080 500 0 0 {name=lq6b lab=b}
C {lab_pin.sym} 1120 530 0 1 {name=lq6e lab=e}
C {lab_pin.sym} 1120 500 0 1 {name=lq6s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1260 500 0 0 {name=Q1_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 470 0 1 {name=lq7c lab=c}
C {lab_pin.sym} 1240 500 0 0 {name=lq7b lab=b}
C {lab_pin.sym} 1280 530 0 1 {name=lq7e lab=e}
C {lab_pin.sym} 1280 500 0 1 {name=lq7s lab=vss}
C {sg13g2_pr/npn13G2.sym} 140 620 0 0 {name=Q1_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 590 0 1 {name=lq8c lab=c}
C {lab_pin.sym} 120 620 0 0 {name=lq8b lab=b}
C {lab_pin.sym} 160 650 0 1 {name=lq8e lab=e}
C {lab_pin.sym} 160 620 0 1 {name=lq8s lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 620 0 0 {name=Q1_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 590 0 1 {name=lq9c lab=c}
C {lab_pin.sym} 280 620 0 0 {name=lq9b lab=b}
C {lab_pin.sym} 320 650 0 1 {name=lq9e lab=e}
C {lab_pin.sym} 320 620 0 1 {name=lq9s lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 620 0 0 {name=Q1_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 590 0 1 {name=lq10c lab=c}
C {lab_pin.sym} 440 620 0 0 {name=lq10b lab=b}
C {lab_pin.sym} 480 650 0 1 {name=lq10e lab=e}
C {lab_pin.sym} 480 620 0 1 {name=lq10s lab=vss}
C {sg13g2_pr/npn13G2.sym} 620 620 0 0 {name=Q1_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 590 0 1 {name=lq11c lab=c}
C {lab_pin.sym} 600 620 0 0 {name=lq11b lab=b}
C {lab_pin.sym} 640 650 0 1 {name=lq11e lab=e}
C {lab_pin.sym} 640 620 0 1 {name=lq11s lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 620 0 0 {name=Q1_12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 590 0 1 {name=lq12c lab=c}
C {lab_pin.sym} 760 620 0 0 {name=lq12b lab=b}
C {lab_pin.sym} 800 650 0 1 {name=lq12e lab=e}
C {lab_pin.sym} 800 620 0 1 {name=lq12s lab=vss}
C {sg13g2_pr/npn13G2.sym} 940 620 0 0 {name=Q1_13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 960 590 0 1 {name=lq13c lab=c}
C {lab_pin.sym} 920 620 0 0 {name=lq13b lab=b}
C {lab_pin.sym} 960 650 0 1 {name=lq13e lab=e}
C {lab_pin.sym} 960 620 0 1 {name=lq13s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1100 620 0 0 {name=Q1_14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 590 0 1 {name=lq14c lab=c}
C {lab_pin.sym} 1080 620 0 0 {name=lq14b lab=b}
C {lab_pin.sym} 1120 650 0 1 {name=lq14e lab=e}
C {lab_pin.sym} 1120 620 0 1 {name=lq14s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1260 620 0 0 {name=Q1_15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 590 0 1 {name=lq15c lab=c}
C {lab_pin.sym} 1240 620 0 0 {name=lq15b lab=b}
C {lab_pin.sym} 1280 650 0 1 {name=lq15e lab=e}
C {lab_pin.sym} 1280 620 0 1 {name=lq15s lab=vss}
C {sg13g2_pr/npn13G2.sym} 140 740 0 0 {name=Q1_16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 710 0 1 {name=lq16c lab=c}
C {lab_pin.sym} 120 740 0 0 {name=lq16b lab=b}
C {lab_pin.sym} 160 770 0 1 {name=lq16e lab=e}
C {lab_pin.sym} 160 740 0 1 {name=lq16s lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 740 0 0 {name=Q1_17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 710 0 1 {name=lq17c lab=c}
C {lab_pin.sym} 280 740 0 0 {name=lq17b lab=b}
C {lab_pin.sym} 320 770 0 1 {name=lq17e lab=e}
C {lab_pin.sym} 320 740 0 1 {name=lq17s lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 740 0 0 {name=Q1_18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 710 0 1 {name=lq18c lab=c}
C {lab_pin.sym} 440 740 0 0 {name=lq18b lab=b}
C {lab_pin.sym} 480 770 0 1 {name=lq18e lab=e}
C {lab_pin.sym} 480 740 0 1 {name=lq18s lab=vss}
C {sg13g2_pr/npn13G2.sym} 620 740 0 0 {name=Q1_19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 710 0 1 {name=lq19c lab=c}
C {lab_pin.sym} 600 740 0 0 {name=lq19b lab=b}
C {lab_pin.sym} 640 770 0 1 {name=lq19e lab=e}
C {lab_pin.sym} 640 740 0 1 {name=lq19s lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 740 0 0 {name=Q1_20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 710 0 1 {name=lq20c lab=c}
C {lab_pin.sym} 760 740 0 0 {name=lq20b lab=b}
C {lab_pin.sym} 800 770 0 1 {name=lq20e lab=e}
C {lab_pin.sym} 800 740 0 1 {name=lq20s lab=vss}
C {sg13g2_pr/npn13G2.sym} 940 740 0 0 {name=Q1_21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 960 710 0 1 {name=lq21c lab=c}
C {lab_pin.sym} 920 740 0 0 {name=lq21b lab=b}
C {lab_pin.sym} 960 770 0 1 {name=lq21e lab=e}
C {lab_pin.sym} 960 740 0 1 {name=lq21s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1100 740 0 0 {name=Q1_22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 710 0 1 {name=lq22c lab=c}
C {lab_pin.sym} 1080 740 0 0 {name=lq22b lab=b}
C {lab_pin.sym} 1120 770 0 1 {name=lq22e lab=e}
C {lab_pin.sym} 1120 740 0 1 {name=lq22s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1260 740 0 0 {name=Q1_23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 710 0 1 {name=lq23c lab=c}
C {lab_pin.sym} 1240 740 0 0 {name=lq23b lab=b}
C {lab_pin.sym} 1280 770 0 1 {name=lq23e lab=e}
C {lab_pin.sym} 1280 740 0 1 {name=lq23s lab=vss}
C {sg13g2_pr/npn13G2.sym} 140 860 0 0 {name=Q1_24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 830 0 1 {name=lq24c lab=c}
C {lab_pin.sym} 120 860 0 0 {name=lq24b lab=b}
C {lab_pin.sym} 160 890 0 1 {name=lq24e lab=e}
C {lab_pin.sym} 160 860 0 1 {name=lq24s lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 860 0 0 {name=Q1_25 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 830 0 1 {name=lq25c lab=c}
C {lab_pin.sym} 280 860 0 0 {name=lq25b lab=b}
C {lab_pin.sym} 320 890 0 1 {name=lq25e lab=e}
C {lab_pin.sym} 320 860 0 1 {name=lq25s lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 860 0 0 {name=Q1_26 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 480 830 0 1 {name=lq26c lab=c}
C {lab_pin.sym} 440 860 0 0 {name=lq26b lab=b}
C {lab_pin.sym} 480 890 0 1 {name=lq26e lab=e}
C {lab_pin.sym} 480 860 0 1 {name=lq26s lab=vss}
C {sg13g2_pr/npn13G2.sym} 620 860 0 0 {name=Q1_27 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 830 0 1 {name=lq27c lab=c}
C {lab_pin.sym} 600 860 0 0 {name=lq27b lab=b}
C {lab_pin.sym} 640 890 0 1 {name=lq27e lab=e}
C {lab_pin.sym} 640 860 0 1 {name=lq27s lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 860 0 0 {name=Q1_28 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 830 0 1 {name=lq28c lab=c}
C {lab_pin.sym} 760 860 0 0 {name=lq28b lab=b}
C {lab_pin.sym} 800 890 0 1 {name=lq28e lab=e}
C {lab_pin.sym} 800 860 0 1 {name=lq28s lab=vss}
C {sg13g2_pr/npn13G2.sym} 940 860 0 0 {name=Q1_29 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 960 830 0 1 {name=lq29c lab=c}
C {lab_pin.sym} 920 860 0 0 {name=lq29b lab=b}
C {lab_pin.sym} 960 890 0 1 {name=lq29e lab=e}
C {lab_pin.sym} 960 860 0 1 {name=lq29s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1100 860 0 0 {name=Q1_30 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 830 0 1 {name=lq30c lab=c}
C {lab_pin.sym} 1080 860 0 0 {name=lq30b lab=b}
C {lab_pin.sym} 1120 890 0 1 {name=lq30e lab=e}
C {lab_pin.sym} 1120 860 0 1 {name=lq30s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1260 860 0 0 {name=Q1_31 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1280 830 0 1 {name=lq31c lab=c}
C {lab_pin.sym} 1240 860 0 0 {name=lq31b lab=b}
C {lab_pin.sym} 1280 890 0 1 {name=lq31e lab=e}
C {lab_pin.sym} 1280 860 0 1 {name=lq31s lab=vss}
