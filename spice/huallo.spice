* Huallo top level: the four blocks, the coils and Q1's sense source

* Lumped coil with a Q of 10 at 5.5 GHz
.subckt coil a b ind=1n
l1 a mid {ind}
r1 mid b {2 * 3.14159265 * 5.5e9 * ind / 10}
.ends coil

.subckt huallo rfin rfout pd vdd vss le=4n l1=4.52n l2=0.6n le2=1.8n
xcb rfin e c rail vb1 lim vdd vss cb_stage
xle e ret coil ind={le}
* Q1's current is read here, outside the drawn core
vsense ret vss 0
xl1 c rail coil ind={l1}
xce c c2 lp e2 vb2 vss ce_stage
xle2 e2 vss coil ind={le2}
xl2 lp vdd coil ind={l2}
xef c2 rfout vb3 vdd vss ef_buffer
xbias pd vb1 vb2 vb3 rail lim vdd vss ptat_bias
.ends huallo
