* The matched network of network_noise_split.cir as an extraction numbers it

* Units in one instance are one array where their cards hold the same cell,
* nets and parameters. The series arm is two 5-ohm units on other nets, 0.1
* each. The shunt arm (40 ohm, 1.8) is three 240-ohm units, one array of 0.9,
* and one 80-ohm unit on the same nets, 0.9 of its own.
.temp 16.85

.subckt unit p n r=1
r1 p n {r}
.ends unit

.SUBCKT network a b
X1 a m unit r=5
X2 m b unit r=5
X3 b 0 unit r=240
X4 b 0 unit
+ r=240
X5 b 0 unit r = 240
X6 b 0 unit r=80
.ENDS network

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
