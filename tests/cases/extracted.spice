* two resistors in series with floating body nodes as magic writes them
.subckt pair vss a b
X0 a mid vss rhigh l=19.4u w=1u b=0
X1 mid b vss rhigh l=19.4u w=1u b=0
Rfloat0 body_0 0 1e15
Rfloat1 body_1 0 1e15
Cw0 body_0 vss 2e-15
Cw1 body_0 body_1
+ 6e-16
Cw2 body_1 a 4e-17
Cw3 a b 1e-16
Cw4 mid body_0 3e-17
.ends pair
