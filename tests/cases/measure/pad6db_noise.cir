* Matched 6 dB resistive pad, noise figure and gain for rf.tcl

* Pad temperature in C. The source resistor is noiseless, as in the rf bench,
* and rf.tcl adds the 290 K source noise.
.param pad_temp = 16.85
.temp {pad_temp}

vs in 0 dc 0 ac 1
rs in a 50 noisy=0
r1 a b 16.666667
r2 b 0 66.666667
r3 b c 16.666667

* Noiseless load, so only the pad counts
rl c 0 50 noisy=0

.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

noise v(c) vs lin 15 5.15e9 5.85e9
setplot noise1
let inoise = inoise_spectrum
wrdata rf_noise.dat inoise

ac dec 20 1e8 3e10
let s11 = 2 * v(a) - 1
let s11_re = real(s11)
let s11_im = imag(s11)
let gain = mag(v(c)) / 0.5
wrdata rf_ac.dat s11_re s11_im gain
let gain = mag(v(c) / v(b))
wrdata rf_buf.dat gain
.endc

.end
