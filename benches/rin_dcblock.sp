* Huallo rin_dcblock: the rin bench with its 50-ohm source DC-blocked in the bench
.include $ROOT/spice/huallo.spice

* supply ramp and control
vdd vdd 0 pwl(0 0 10n {vdd})
vpd pdrv 0 0
rpd pdrv pd 1k

* DC-blocked 50-ohm source and pad
rs src 0 50
cblock src pin 1n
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
save i(v.xdut.vsense)
tran 1n 0.6u 0.5u
let ic1 = i(v.xdut.vsense)
wrdata rin.dat ic1
.endc
.end
