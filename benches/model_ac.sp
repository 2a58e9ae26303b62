* Huallo model_ac: input and output impedance, gain and noise in band, for the model's fit
.include $ROOT/spice/huallo.spice

vdd vdd 0 {vdd}
vpd pdrv 0 0
rpd pdrv pd 1k

* 50-ohm source with an EMF of 2 V, noiseless as in the rf bench
vs src 0 dc 0 ac 2
rs src pin 50 noisy=0
rpad pin padc 15
cpad padc 0 80f
vin pin rfin 0

xdut rfin rfout pd vdd 0 huallo
cmix rfout 0 200f
rmix rfout 0 1k noisy=0
iout 0 rfout dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

op
let rfout_dc = v(rfout)
print rfout_dc > model_op.txt

* Noise first, so that its spectrum is noise1
noise v(rfout) vs lin 21 5.0e9 6.0e9
setplot noise1
let inoise = inoise_spectrum
wrdata model_noise.dat inoise

* Input, gain from rfin and from the source, 5 to 6 GHz
ac lin 21 5.0e9 6.0e9
let zin_re = real(v(rfin) / i(vin))
let zin_im = imag(v(rfin) / i(vin))
let h_re = real(v(rfout) / v(rfin))
let h_im = imag(v(rfout) / v(rfin))
let t_re = real(v(rfin) / 2)
let t_im = imag(v(rfin) / 2)
let gain = mag(v(rfout))
wrdata model_ac.dat zin_re zin_im h_re h_im t_re t_im gain

* Output impedance with the source in place, the mixer load in parallel
alter vs ac 0
alter iout ac 1
ac lin 21 5.0e9 6.0e9
let zo_re = real(v(rfout))
let zo_im = imag(v(rfout))
wrdata model_zo.dat zo_re zo_im

.endc
.end
