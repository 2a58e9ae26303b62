* ptat_bias block bench: bias point at the corner, and power-down current

.param vdd=1.5
.temp 27
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include build/netlist/ptat_bias.spice
.option method=gear reltol=1e-4

* vdd ramps up with pd at its highest low level, and at 3 us pd goes to its
* lowest high level with vdd at its highest, the worst case for power-down current
vvdd vdd 0 pwl(0 0 10n {vdd} 3u {vdd} 3.01u 1.575)
vvddl vddl 0 pwl(0 0 10n {vdd} 3u {vdd} 3.01u 1.575)
vpd pdrv 0 pwl(0 0.3 3u 0.3 3.0001u 1.0)
rpd pdrv pd 1k

xbias pd vb1 vb2 vb3 rail vdd 0 ptat_bias

* Q1 with Le's and the tank coil's DC resistance, IC1 sensed in Le's return
xrb1 vb1 b1 0 rppd w=0.5u l=3.663u m=1 b=0
xcb1 b1 0 cap_cmim w=44.7u l=44.7u m=1
xq1_1 c1 b1 e1 0 npn13G2 Nx=1
xq1_2 c1 b1 e1 0 npn13G2 Nx=1
xq1_3 c1 b1 e1 0 npn13G2 Nx=1
xq1_4 c1 b1 e1 0 npn13G2 Nx=1
xq1_5 c1 b1 e1 0 npn13G2 Nx=1
xq1_6 c1 b1 e1 0 npn13G2 Nx=1
xq1_7 c1 b1 e1 0 npn13G2 Nx=1
xq1_8 c1 b1 e1 0 npn13G2 Nx=1
xq1_9 c1 b1 e1 0 npn13G2 Nx=1
xq1_10 c1 b1 e1 0 npn13G2 Nx=1
xq1_11 c1 b1 e1 0 npn13G2 Nx=1
xq1_12 c1 b1 e1 0 npn13G2 Nx=1
xq1_13 c1 b1 e1 0 npn13G2 Nx=1
xq1_14 c1 b1 e1 0 npn13G2 Nx=1
xq1_15 c1 b1 e1 0 npn13G2 Nx=1
xq1_16 c1 b1 e1 0 npn13G2 Nx=1
xq1_17 c1 b1 e1 0 npn13G2 Nx=1
xq1_18 c1 b1 e1 0 npn13G2 Nx=1
xq1_19 c1 b1 e1 0 npn13G2 Nx=1
xq1_20 c1 b1 e1 0 npn13G2 Nx=1
xq1_21 c1 b1 e1 0 npn13G2 Nx=1
xq1_22 c1 b1 e1 0 npn13G2 Nx=1
xq1_23 c1 b1 e1 0 npn13G2 Nx=1
xq1_24 c1 b1 e1 0 npn13G2 Nx=1
xq1_25 c1 b1 e1 0 npn13G2 Nx=1
xq1_26 c1 b1 e1 0 npn13G2 Nx=1
xq1_27 c1 b1 e1 0 npn13G2 Nx=1
xq1_28 c1 b1 e1 0 npn13G2 Nx=1
xq1_29 c1 b1 e1 0 npn13G2 Nx=1
xq1_30 c1 b1 e1 0 npn13G2 Nx=1
vic1 e1 e1s 0
rle e1s 0 13.8
rl1 rail c1 14
xcrail rail 0 cap_cmim w=52u l=52u m=1

* Q2, rsil degeneration and load as in ce_stage
xrb2 vb2 b2 0 rppd w=0.5u l=1.694u m=1 b=0
xq2_1 c2 b2 e2 0 npn13G2 Nx=7
xq2_2 c2 b2 e2 0 npn13G2 Nx=7
xre2 e2 0 0 rsil w=2u l=20.056u m=1 b=0
vic2 c2s c2 0
xr2 vddl c2s 0 rsil w=2u l=29.001u m=1 b=0

* Q3 into the rsil sink and the mixer's 1 kohm
xrb3 vb3 b3 0 rppd w=0.5u l=3.663u m=1 b=0
xq3_1 c3 b3 rfout 0 npn13G2 Nx=6
xq3_2 c3 b3 rfout 0 npn13G2 Nx=6
vic3 vddl c3 0
xrk rfout 0 0 rsil w=2u l=49.49u m=1 b=0
rmix rfout 0 1k

btemp temp_node 0 v=temper

.control
set num_threads=1
tran 1n 6u

let ic1 = i(vic1)*1e3
let ic2 = i(vic2)*1e3
let ic3 = i(vic3)*1e3
let vcb = v(c2)-v(b2)
let idd = -i(vvdd)*1e3
let itotal = -(i(vvdd)+i(vvddl))*1e6

* biased window, then the power-down window after rail has discharged
meas tran ic1_ma avg ic1 from=2.5u to=3u
meas tran ic2_ma avg ic2 from=2.5u to=3u
meas tran ic3_ma avg ic3 from=2.5u to=3u
meas tran v_rail avg v(rail) from=2.5u to=3u
meas tran v_rfout avg v(rfout) from=2.5u to=3u
meas tran vcb2 avg vcb from=2.5u to=3u
meas tran idd_ma avg idd from=2.5u to=3u
meas tran idd_pd_ua avg itotal from=5.5u to=6u
meas tran temp_c avg v(temp_node) from=2.5u to=3u

* rin from the model card's NF and VT at the corner; icell is idd less Q1's share through rail
let rin_ohm = 1.018*1.380649e-23*(temp_c+273.15)/1.602176634e-19/(ic1_ma*1e-3)
let icell_ma = idd_ma - ic1_ma
print rin_ohm icell_ma
.endc

.end
