* antenna model

* 12 dB return loss at a set phase, exact at 24.125 GHz. A series RLC gives the impedance
* 50 (1 + G)/(1 - G), with the capacitor fixed at -j50 ohm so that the inductor stays positive.
.subckt antenna PORT VSS phase=0 freq=24.125e9 rho=0.251189
.param angle={phase*3.14159265358979/180} omega={2*3.14159265358979*freq}
.param gr={rho*cos(angle)} gi={rho*sin(angle)} den={(1 - gr)**2 + gi**2}
.param resistance={50*(1 - gr**2 - gi**2)/den} reactance={50*2*gi/den}
Rant PORT mid {resistance}
Lant mid cap {(reactance + 50)/omega}
Cant cap VSS {1/(50*omega)}
.ends antenna
