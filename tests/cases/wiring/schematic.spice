* block with two estimated wire loads
.subckt block a b d vss
XR a b vss rsil w=2e-6 l=2e-6 m=1 b=0
CW1 a vss 10f m=1
CW2 b vss 2e-15 m=1
.ends
