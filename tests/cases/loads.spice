known loads for the phasor fit
* 0.5 V peak at 24.125 GHz through 50 ohm into three loads, sensed by zero-volt sources
.param f0=24.125e9
V1 s1 0 sin(0 0.5 {f0})
R1 s1 a1 50
Vsense1 a1 p1 0
Rload1 p1 0 25

V2 s2 0 sin(0 0.5 {f0})
R2 s2 a2 50
Vsense2 a2 p2 0
Rload2 p2 0 100

* 50 ohm in series with 131.94 fF, -j50 ohm at f0
V3 s3 0 sin(0 0.5 {f0})
R3 s3 a3 50
Vsense3 a3 p3 0
Rload3 p3 m3 50
Cload3 m3 0 131.94f

.control
set num_threads=1
tran 0.5p 1n 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata loads.data v(p1) i(vsense1) v(p2) i(vsense2) v(p3) i(vsense3)
.endc
.end
