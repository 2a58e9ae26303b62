* Huallo twotone: in-band IM3 of the whole chain at three levels 6 dB apart
.include $ROOT/spice/huallo.spice

* Supply at its value from the operating point, or ramped in 10 ns (ramp=1)
.param ramp = 0
vdd vdd 0 pwl(0 {vdd * (1 - ramp)} 10n {vdd})
vpd pdrv 0 0
rpd pdrv pd 1k

* Tones about 5.5 GHz from t=0, each stepped 6 dB up at step1 and step2.
* The stepped parts start in phase with the running ones.
.param tone_dbm = -54
.param tones = 1
.param spacing = 10e6
.param f1 = {5.5e9 - spacing / 2}
.param f2 = {5.5e9 + spacing / 2}
.param step1 = 0.3u
.param step2 = 0.54u
.param stop = 0.78u
.csparam stop = {stop}

* lim, rail and Q1's current are saved too, except on the model (probes=0)
.param probes = 1
.csparam probes = {probes}
.param a0 = {tones * 2 * sqrt(2 * 50 * 1e-3 * 10 ** (tone_dbm / 10))}
.param a1 = {a0 * (10 ** 0.3 - 1)}
.param a2 = {a0 * (10 ** 0.6 - 10 ** 0.3)}
.param p11 = {360 * (f1 * step1 - floor(f1 * step1))}
.param p21 = {360 * (f2 * step1 - floor(f2 * step1))}
.param p12 = {360 * (f1 * step2 - floor(f1 * step2))}
.param p22 = {360 * (f2 * step2 - floor(f2 * step2))}
vf10 s1 0 sin(0 {a0} {f1} 0)
vf11 s2 s1 sin(0 {a1} {f1} {step1} 0 {p11})
vf12 s3 s2 sin(0 {a2} {f1} {step2} 0 {p12})
vf20 s4 s3 sin(0 {a0} {f2} 0)
vf21 s5 s4 sin(0 {a1} {f2} {step1} 0 {p21})
vf22 src s5 sin(0 {a2} {f2} {step2} 0 {p22})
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
* envelope, and that alone puts IM3 near -61 dBc at -45 dBm a tone
* (reltol 1e-4), 12 dB above the circuit's own. trtol=1e3 keeps the step at
* its maximum, and the tight reltol and vntol hold each Newton solution well
* below the IM3 at rfout, about 2 uV at -48 dBm. Steps of 4 ps read IIP3
* 0.35 dB lower at fast_cold, and 2 ps about 0.1 dB low by extrapolation.
option reltol=1e-6 vntol=1e-10 abstol=1e-14 trtol=1e3
if probes
  save rfout xdut.lim xdut.rail i(v.xdut.vsense)
else
  save rfout
end
tran 1n $&stop 0 2p
let rfout = v(rfout)
if probes
  let lim = v(xdut.lim)
  let rail = v(xdut.rail)
  let ic1 = i(v.xdut.vsense)
  wrdata twotone.dat rfout lim rail ic1
else
  wrdata twotone.dat rfout
end
.endc
.end
