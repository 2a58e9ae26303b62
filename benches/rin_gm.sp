* Huallo rin_gm: 1/gm from the sense source against Q1's summed device gm
.include $ROOT/spice/huallo.spice

vdd vdd 0 pwl(0 0 10n {vdd})
vpd pdrv 0 0
rpd pdrv pd 1k
rs pin 0 50
rpad pin padc 15
cpad padc 0 80f
xdut pin rfout pd vdd 0 huallo
cmix rfout 0 200f
rmix rfout 0 1k

.control
set num_threads=1
option noinit
set wr_singlescale
set wr_vecnames
tran 1n 0.6u 0.5u
let ic1 = i(v.xdut.vsense)
wrdata rin.dat ic1
* Q1's 32 units, one line each (the control language can't build these names)
let gm = 0
let gm = gm + @q.xdut.xcb.xq1_0.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_1.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_2.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_3.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_4.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_5.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_6.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_7.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_8.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_9.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_10.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_11.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_12.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_13.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_14.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_15.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_16.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_17.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_18.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_19.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_20.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_21.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_22.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_23.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_24.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_25.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_26.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_27.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_28.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_29.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_30.qnpn13g2[gm]
let gm = gm + @q.xdut.xcb.xq1_31.qnpn13g2[gm]
let rin_gm = 1 / gm
echo "rin_gm_ohm = $&rin_gm"
.endc
.end
