* reflective vector modulator

.subckt canceller REFL DI0 DI1 DI2 DI3 DI4 DI5 DI6 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 VDD VSS
Xreflector REFL GI GQ P2 P3 P4 P5 VDD VSS reflector
Xdaci DI0 DI1 DI2 DI3 DI4 DI5 DI6 GI VDD VSS dac7
Xdacq DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 GQ VDD VSS dac7

* hybrid 35 ohm branches
Xl12 REFL P2 ind_q15 l=266p
Xl34 P3 P4 ind_q15 l=266p

* 45 degree line to the Q termination
Xline P3 P5 ind_q15 l=163p

* Shunt inductors cancel the termination capacitance that exceeds the hybrid's port capacitance
Xtunei P2 VSS ind_q15 l=563p
Xtuneq P5 VSS ind_q15 l=563p
.ends canceller
