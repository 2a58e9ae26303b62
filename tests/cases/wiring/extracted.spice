* block, extracted by Magic
.subckt block a b d vss
X0 a b vss rsil l=2u w=2u
Cw0 a vss 3e-15
Cw1 a b 1.5e-15
Cw2 b vss 5e-16
Cw3 vss d 1e-15
Cw4 c vss 2e-15
Rfloat0 c 0 1e15
.ends block
