* Huallo tran: start-up, idle, power-down and the tones, on the whole circuit
.include $ROOT/spice/huallo.spice

* supply ramp
vdd vdd 0 pwl(0 0 10n {vdd})

* pd from 1.2 V logic through 1 kohm: asserted at 1.0 V, its lowest valid high
vpd pdrv 0 pwl(0 0 1.05u 0 1.0501u 1.0 1.20u 1.0 1.2001u 0
+ 2.30u 0 2.3001u 1.0 2.40u 1.0 2.4001u 0)
rpd pdrv pd 1k

* 5.5 GHz source: -30 dBm from 2.2 us, stepped to -20 dBm at 2.26 us
* The supply ramp and the pd release each have the start-up row's whole 1 us
* before the window that reads their settled point.
vtone1 src1 0 sin(0 20m 5.5e9 2.2u)
vtone2 src src1 sin(0 43.25m 5.5e9 2.26u)
rs src pin 50
rpad pin padc 15
cpad padc 0 80f

xdut pin rfout pd vdd 0 huallo
cmix rfout 0 200f
rmix rfout 0 1k

* kick at Q3's base to start the ripple window
ikick 0 xdut.xef.b pulse(0 100u 1.0000u 5p 5p 20p 1 1)

* Step pacing: a 10.24 GHz dummy that runs only in the ripple and tone windows
* keeps the step near 5 ps there and leaves the idle stretches coarse. Its
* frequency is 502 periods in the ripple window's 49 ns, so that the window's
* two sources cancel after it, and no multiple of 0.5 GHz, so that steps of
* the 1 ns maximum can't all land on its zeros, as they can on the tone's.
vpace1 pa 0 sin(0 1 10.244897959183673e9 1.001u)
vpace2 pb pa sin(0 -1 10.244897959183673e9 1.050u)
vpace3 pc pb sin(0 1 10.244897959183673e9 2.2u)
vpace4 pd2 pc sin(0 -1 10.244897959183673e9 2.55u)
rpace pd2 pq 1k
cpace pq 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save vdd i(vdd) pd i(v.xdut.vsense) rfout src xdut.c xdut.e xdut.lim xdut.rail xdut.c2 xdut.xce.b
+ xdut.xce.ei xdut.xef.b xdut.xef.cq3 xdut.vb1 xdut.vb2 xdut.vb3 xdut.xbias.clamp xdut.xbias.core_base
+ xdut.xbias.pgate xdut.xbias.core_emit xdut.xbias.sgate xdut.xbias.slave_emit xdut.xbias.rep1_e
+ xdut.xbias.rep2_e xdut.xbias.rep3_e
tran 1n 2.55u
let idd = -i(vdd)
let ic1 = i(v.xdut.vsense)
let vcb2 = v(xdut.c2) - v(xdut.xce.b)
let vcb3 = v(xdut.xef.cq3) - v(xdut.xef.b)

* Collector-emitter voltage of every npn13G2, each at its own nets
let vce_q1 = v(xdut.c) - v(xdut.e)
let vce_ql = v(vdd) - v(xdut.c)
let vce_q2 = v(xdut.c2) - v(xdut.xce.ei)
let vce_q3 = v(xdut.xef.cq3) - v(rfout)
let vce_qc = v(xdut.xbias.clamp)
let vce_qm = v(xdut.lim) - v(xdut.rail)
let vce_qa = v(xdut.xbias.core_base)
let vce_qb = v(xdut.xbias.pgate) - v(xdut.xbias.core_emit)
let vce_qs = v(xdut.xbias.sgate) - v(xdut.xbias.slave_emit)
let vce_qr1 = v(xdut.vb1) - v(xdut.xbias.rep1_e)
let vce_qr2 = v(xdut.vb2) - v(xdut.xbias.rep2_e)
let vce_qr3 = v(xdut.vb3) - v(xdut.xbias.rep3_e)

let vdd = v(vdd)
let pd = v(pd)
let rfout = v(rfout)
let src = v(src)
wrdata tran.dat vdd idd pd ic1 rfout src vcb2 vcb3 vce_q1 vce_ql vce_q2 vce_q3 vce_qc vce_qm vce_qa vce_qb vce_qs vce_qr1 vce_qr2 vce_qr3
.endc
.end
