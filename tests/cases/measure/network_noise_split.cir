* Matched resistive network with arrayed units, shares of F - 1 for noise_split.tcl

* At 290 K the shares are plain resistance ratios: the source drives out with
* 40 / 100 of its EMF, so the series arm (10 ohm) holds 10 / 50 = 0.2, the
* shunt arm (40 ohm, seen through 60 / 100) 40 * 0.36 / (50 * 0.16) = 1.8, and
* each tail resistor R / (50 * 0.16).
.temp 16.85

.subckt unit p n r=1
r1 p n {r}
.ends unit

.subckt network a b
xa_0 a m unit r=5
xa_1 m b unit r=5
xb[0] b 0 unit r=80
xb[1] b 0 unit r=80
.ends network

vs in 0 dc 0 ac 1
rs in a 50 noisy=0
xnet a b network

* Nothing loads out, so the tail resistors' whole noise reaches it:
* 0.004 for rlead and 0.001, below the printed shares, for rtail.
rlead b c 0.032
rtail c out 0.008

.options sparse

.control
set num_threads=1
set numdgt=10
noise v(out) vs lin 1 5.15e9 5.15e9 1
print all > noise_split_5p15.txt
noise v(out) vs lin 1 5.5e9 5.5e9 1
print all > noise_split_5p5.txt
noise v(out) vs lin 1 5.85e9 5.85e9 1
print all > noise_split_5p85.txt
.endc

.end
