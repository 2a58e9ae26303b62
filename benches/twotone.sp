* Huallo twotone: in-band IM3 of the whole chain, two levels, 10 MHz spacing
.include $ROOT/spice/huallo.spice

* supply ramp, pd released
vdd vdd 0 pwl(0 0 10n {vdd})
vpd pdrv 0 0
rpd pdrv pd 1k

* Two tones of tone_dbm each from 0.2 us, stepped 6 dB up at 0.6 us.
* 0.4 us holds whole periods of both tones, so the steps keep their phase.
.param tone_dbm = -48
.param a_low = {2 * sqrt(2 * 50 * 1e-3 * 10 ** (tone_dbm / 10))}
.param a_step = {2 * sqrt(2 * 50 * 1e-3 * 10 ** ((tone_dbm + 6) / 10)) - a_low}
vf1 s1 0 sin(0 {a_low} 5.495e9 0.2u)
vf1b s2 s1 sin(0 {a_step} 5.495e9 0.6u)
vf2 s3 s2 sin(0 {a_low} 5.505e9 0.2u)
vf2b src s3 sin(0 {a_step} 5.505e9 0.6u)
rs src pin 50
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

* Fixed 2 ps steps. With the usual error control the step follows the
* 10 MHz envelope, and that alone puts IM3 near -61 dBc at -45 dBm a tone
* (reltol 1e-4), 12 dB above the circuit's own. trtol=1e3 keeps the step at
* its maximum, and the tight reltol and vntol hold each Newton solution well
* below the IM3 at rfout, about 2 uV at -48 dBm. Steps of 4 ps read IIP3
* 0.35 dB lower at fast_cold, and 2 ps about 0.1 dB low by extrapolation.
option reltol=1e-6 vntol=1e-10 abstol=1e-14 trtol=1e3
save rfout
tran 1n 0.82u 0.38u 2p
let rfout = v(rfout)
wrdata twotone.dat rfout
.endc
.end
