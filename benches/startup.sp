* Huallo startup: idle point, power-down and start-up of the whole circuit, without tones
.include $ROOT/spice/huallo.spice

* supply ramp
vdd vdd 0 pwl(0 0 10n {vdd})

* pd as in the tran bench, asserted at 1.0 V from 0.5 to 0.65 us
vpd pdrv 0 pwl(0 0 0.5u 0 0.5001u 1.0 0.65u 1.0 0.6501u 0)
rpd pdrv pd 1k

rs pin 0 50
rpad pin padc 15
cpad padc 0 80f

xdut pin rfout pd vdd 0 huallo
cmix rfout 0 200f
rmix rfout 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save vdd i(vdd) pd i(v.xdut.vsense) rfout xdut.c2 xdut.xce.b xdut.xef.cq3 xdut.xef.b
tran 1n 1.0u
let idd = -i(vdd)
let ic1 = i(v.xdut.vsense)
let vcb2 = v(xdut.c2) - v(xdut.xce.b)
let vcb3 = v(xdut.xef.cq3) - v(xdut.xef.b)
let vdd = v(vdd)
let pd = v(pd)
let rfout = v(rfout)
wrdata startup.dat vdd idd pd ic1 rfout vcb2 vcb3
.endc
.end
