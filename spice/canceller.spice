* reflective vector modulator

.subckt canceller REFL DI0 DI1 DI2 DI3 DI4 DI5 DI6 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 VDD VSS
Xreflector REFL GI GQ N1 THRU CPL ISO QT VS VSU VBP VDD VSS reflector
Xbias VS VSU VBP VDD VSS refbias
Xdaci DI0 DI1 DI2 DI3 DI4 DI5 DI6 GI VDD VSS dac7
Xdacq DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 GQ VDD VSS dac7

* Wire loads of the routes from each DAC to its gate network
Cwi GI VSS 15f
Cwq GQ VSS 15f

* Hybrid of two coupled windings, fitted at 24.125 GHz on the drawn cell at the three corners for the largest reach
Xhybrid N1 THRU CPL ISO ind_coupled l=415p k=0.668

* 45 degree line to the Q termination, fitted with the hybrid
Xline CPL QT ind_q15 l=281p

* Shunt inductors tune out the drawn termination's capacitance beyond the port's, which includes
* the shunt fingers' drain-to-source coupling, and were fitted with the hybrid. They return to VS,
* so no DC flows.
Xtunei THRU VS ind_q15 l=268p
Xtuneq QT VS ind_q15 l=168p
.ends canceller
