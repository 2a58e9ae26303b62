* Huallo stab: S-parameters from 0.1 to 30 GHz, pd released and asserted
.include $ROOT/spice/huallo.spice

* supply and control
vdd vdd 0 {vdd}
vpd pdrv 0 0
rpd pdrv pd 1k

* 50-ohm ports, DC-blocked so that they do not load the bias
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cb1 p1 pin 1n
* bleed: pin has no other DC path between the two blocking capacitors
rbleed pin 0 100meg
rpad pin padc 15
cpad padc 0 80f
xdut pin rfout pd vdd 0 huallo
cmix rfout 0 200f
rmix rfout 0 1k
cb2 rfout p2 1n
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50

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
sp lin 300 0.1e9 30e9
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
let s12_re = real(s_1_2)
let s12_im = imag(s_1_2)
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
let s22_re = real(s_2_2)
let s22_im = imag(s_2_2)
wrdata stab_pdlow.dat s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im

alter vpd dc=1.2
op
if v(xdut.vb1) > 0.2
  echo "error: power-down did not take the bias down"
  quit 1
end
sp lin 300 0.1e9 30e9
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
let s12_re = real(s_1_2)
let s12_im = imag(s_1_2)
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
let s22_re = real(s_2_2)
let s22_im = imag(s_2_2)
wrdata stab_pdhigh.dat s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im
.endc
.end
