* ptat_bias block bench: start-up from the supply ramp and from power-down release

.param vdd=1.5
.temp 27
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include build/netlist/ptat_bias.spice
.option method=gear reltol=1e-4

* 10 ns supply ramp with pd low, then pd high from 2 us to 3 us
vvdd vdd 0 pwl(0 0 10n {vdd})
vvddl vddl 0 pwl(0 0 10n {vdd})
vpd pdrv 0 pwl(0 0 2u 0 2.0001u 1.0 3u 1.0 3.0001u 0)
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

.control
set num_threads=1
tran 0.5n 5u 0 1n
linearize

let ic1 = i(vic1)*1e3
meas tran ic1_ramp_ma avg ic1 from=1.8u to=2u
meas tran ic1_release_ma avg ic1 from=4.8u to=5u

* last time IC1 is outside 2% of its final value, for each event
let n = length(time)
let k = 0
let last_ramp = 0
let last_release = 3u
while k < n
  if time[k] < 2u
    if abs(ic1[k] - ic1_ramp_ma) > 0.02*ic1_ramp_ma
      let last_ramp = time[k]
    end
  end
  if time[k] > 3u
    if abs(ic1[k] - ic1_release_ma) > 0.02*ic1_release_ma
      let last_release = time[k]
    end
  end
  let k = k + 1
end

let startup_ramp_us = last_ramp*1e6
let startup_release_us = (last_release - 3u)*1e6
let startup_us = startup_ramp_us
if startup_release_us > startup_us
  let startup_us = startup_release_us
end
print startup_ramp_us startup_release_us startup_us
.endc

.end
