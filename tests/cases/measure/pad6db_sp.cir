* Matched 6 dB resistive pad, S-parameters for stab.tcl

v1 a 0 dc 0 ac 1 portnum 1 z0 50
r1 a b 16.666667
r2 b 0 66.666667
r3 b c 16.666667
v2 c 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A decade sweep of .sp stops short of 30 GHz, so the sweep is linear
sp lin 300 1e8 3e10
let s11_re = real(S_1_1)
let s11_im = imag(S_1_1)
let s12_re = real(S_1_2)
let s12_im = imag(S_1_2)
let s21_re = real(S_2_1)
let s21_im = imag(S_2_1)
let s22_re = real(S_2_2)
let s22_im = imag(S_2_2)

* The pad has no power-down pin, so both states get the same sweep
wrdata stab_pdlow.dat s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im
wrdata stab_pdhigh.dat s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im
.endc

.end
