* inductor model, Q of 15 at 24.125 GHz

* Series loss fixed at the carrier, so the Q is right at 24.125 GHz and lower below it
.subckt ind_q15 p m l=300p
L1 p mid {l}
R1 mid m {2*3.14159265*24.125e9*l/15}
.ends ind_q15
