* board branch-line coupler

* Ideal scattering matrix at 24.125 GHz, ports 1 input, 2 through, 3 coupled, 4 isolated.
* Each pass is 0.684 (3 dB split and 0.3 dB loss). The isolation is exactly 40 dB with
* S41 = -j0.01, so that its share of the target lies along the I axis of the reflector.
*
* Each port is a 50 ohm Thevenin source of 2b behind a current sense. The incident wave
* a = V - b is delayed by matched ideal lines to give each phase (a quarter period for -90
* degrees, a half period for 180), then summed into the other ports' b.
.subckt coupler P1 P2 P3 P4 VSS freq=24.125e9 pass=0.684 leak=0.01
.param quarter={0.25/freq} half={0.5/freq} three={0.75/freq}

* port terminals
Vs1 P1 q1 0
R1 q1 e1 50
Vs2 P2 q2 0
R2 q2 e2 50
Vs3 P3 q3 0
R3 q3 e3 50
Vs4 P4 q4 0
R4 q4 e4 50

* incident waves
Ea1 a1 VSS value={v(P1) - 0.5*v(e1)}
Ea2 a2 VSS value={v(P2) - 0.5*v(e2)}
Ea3 a3 VSS value={v(P3) - 0.5*v(e3)}
Ea4 a4 VSS value={v(P4) - 0.5*v(e4)}

* delayed incident waves
*
* rel and abs at 100 keep the lines from setting a breakpoint at every kink that comes back
* from a nonlinear load, which otherwise collapses the time step once the antenna closes a loop
T1q a1 VSS d1q VSS z0=50 td={quarter} rel=100 abs=100
Rd1q d1q VSS 50
T1h a1 VSS d1h VSS z0=50 td={half} rel=100 abs=100
Rd1h d1h VSS 50
T1t a1 VSS d1t VSS z0=50 td={three} rel=100 abs=100
Rd1t d1t VSS 50
T2q a2 VSS d2q VSS z0=50 td={quarter} rel=100 abs=100
Rd2q d2q VSS 50
T2h a2 VSS d2h VSS z0=50 td={half} rel=100 abs=100
Rd2h d2h VSS 50
T3q a3 VSS d3q VSS z0=50 td={quarter} rel=100 abs=100
Rd3q d3q VSS 50
T3h a3 VSS d3h VSS z0=50 td={half} rel=100 abs=100
Rd3h d3h VSS 50
T3t a3 VSS d3t VSS z0=50 td={three} rel=100 abs=100
Rd3t d3t VSS 50
T4q a4 VSS d4q VSS z0=50 td={quarter} rel=100 abs=100
Rd4q d4q VSS 50
T4h a4 VSS d4h VSS z0=50 td={half} rel=100 abs=100
Rd4h d4h VSS 50
T4t a4 VSS d4t VSS z0=50 td={three} rel=100 abs=100
Rd4t d4t VSS 50

* reflected waves: S21 = S12 = S34 = S43 = -j pass, S31 = S13 = S24 = S42 = -pass,
* S41 = S14 = -j leak, which is a quarter period of delay
Eb1 e1 VSS value={2*(pass*v(d2q) + pass*v(d3h) + leak*v(d4q))}
Eb2 e2 VSS value={2*(pass*v(d1q) + pass*v(d4h))}
Eb3 e3 VSS value={2*(pass*v(d1h) + pass*v(d4q))}
Eb4 e4 VSS value={2*(leak*v(d1q) + pass*v(d2h) + pass*v(d3q))}
.ends coupler
