* A hand-written stand-in of an extracted input pair, for the parser's tests
.subckt input_pair inp inn tail da db vss
X0 tail inn da tail sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X1 da inn tail tail sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29
+ as=0.725 ps=5.29 w=5 l=2
Cw0 da db 8.514e-16
Cw1 tail vss 90f
Cw2 vss tail 3.5e-15
Cw3 inp vss 0.59F
.ends input_pair
.subckt other tail vss
C0 tail vss 1p
.ends other
