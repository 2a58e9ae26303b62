* Two blocks in the form of signoff's extracted netlist
.subckt cb_stage rfin e c rail vb lim vdd vss
X4 e rfin cap_cmim l=57.7u w=57.7u
X5 c b e vss npn13g2 nx=1
X6 c b e vss
+ npn13g2 nx=1
XQL vdd lim c vss npn13g2 nx=1
Cw1 b e 1.05e-14
.ends cb_stage
.subckt ce_stage in out lp e vb vss
X2 lp out vss rppd l=2u w=4.8u b=0
X4 ei e vss rsil l=2.2u w=2u
X7 out b ei vss npn13g2 nx=1
.ends ce_stage
