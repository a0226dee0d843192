* inductor models, Q of 15 at 24.125 GHz

* Series loss fixed at the carrier, so the Q is right at 24.125 GHz and lower below it
.subckt ind_q15 p m l=300p
L1 p mid {l}
R1 mid m {2*3.14159265*24.125e9*l/15}
.ends ind_q15

* Two coupled windings, each with the loss of ind_q15; the dots are at p1 and p2
.subckt ind_coupled p1 m1 p2 m2 l=466p k=0.707
L1 p1 mid1 {l}
R1 mid1 m1 {2*3.14159265*24.125e9*l/15}
L2 p2 mid2 {l}
R2 mid2 m2 {2*3.14159265*24.125e9*l/15}
K1 L1 L2 {k}
.ends ind_coupled
