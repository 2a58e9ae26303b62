* Huallo rf: S11, gain and noise figure in band, peaking up to 30 GHz
.include $ROOT/spice/huallo.spice

* supply and control
vdd vdd 0 {vdd}
vpd pdrv 0 0
rpd pdrv pd 1k

* 50-ohm source, EMF of 2 V so the available voltage is 1 V
* Rs is noiseless: the measurement adds the 290 K source noise itself.
vs src 0 dc 0 ac 2
rs src pin 50 noisy=0

* pad model
rpad pin padc 15
cpad padc 0 80f

xdut pin rfout pd vdd 0 huallo

* mixer input; its own noise belongs to the mixer
cmix rfout 0 200f
rmix rfout 0 1k noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

op
if v(rfout) < 0.2
  echo "error: bias did not start"
  quit 1
end

ac lin 600 0.05e9 30e9
let s11_re = real(v(pin) - 1)
let s11_im = imag(v(pin) - 1)
let gain = mag(v(rfout))
wrdata rf_ac.dat s11_re s11_im gain
let bufgain = mag(v(rfout) / v(xdut.c2))
let gain = bufgain
wrdata rf_buf.dat gain

noise v(rfout) vs lin 15 5.15e9 5.85e9
setplot noise1
let inoise = inoise_spectrum
wrdata rf_noise.dat inoise
.endc
.end
