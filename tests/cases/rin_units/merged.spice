* extraction with QA joined into one device
.subckt cb_stage c b e vss
X1 core_base core_base vss vss npn13g2 nx=4
.ends cb_stage
.subckt ptat_bias core_base pgate core_emit vss
X7 pgate core_base core_emit vss npn13g2 nx=1
X328 core_base core_base vss vss npn13g2 nx=4
XQC clamp clamp vss vss npn13g2 nx=4
Cw0 core_base vss 1e-15
.ends ptat_bias
