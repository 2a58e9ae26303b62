* Huallo twotone: in-band IM3 of the whole chain, two levels, 10 MHz spacing
.include $ROOT/spice/huallo.spice

* supply ramp, pd released
vdd vdd 0 pwl(0 0 10n {vdd})
vpd pdrv 0 0
rpd pdrv pd 1k

* Two tones of -36 dBm each from 0.4 us, stepped to -30 dBm at 0.8 us.
* 0.4 us holds whole periods of both tones, so the steps keep their phase.
.param a_low = {2 * sqrt(2 * 50 * 1e-3 * 10 ** (-36 / 10))}
.param a_step = {2 * sqrt(2 * 50 * 1e-3 * 10 ** (-30 / 10)) - a_low}
vf1 s1 0 sin(0 {a_low} 5.495e9 0.4u)
vf1b s2 s1 sin(0 {a_step} 5.495e9 0.8u)
vf2 s3 s2 sin(0 {a_low} 5.505e9 0.4u)
vf2b src s3 sin(0 {a_step} 5.505e9 0.8u)
rs src pin 50
rpad pin padc 15
cpad padc 0 80f

xdut pin rfout pd vdd 0 huallo
cmix rfout 0 200f
rmix rfout 0 1k

* step pacing in the measured windows, as in the tran bench
vpace1 pa 0 sin(0 1 10e9 0.6u)
vpace2 pb pa sin(0 -1 10e9 1.02u)
rpace pb pq 1k
cpace pq 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save rfout
tran 1n 1.02u 0.55u
let rfout = v(rfout)
wrdata twotone.dat rfout
.endc
.end
