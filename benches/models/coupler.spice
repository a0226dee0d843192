* board branch-line coupler

* Ideal scattering matrix at 24.125 GHz, ports 1 input, 2 through, 3 coupled, 4 isolated.
* Each pass is 0.684 (3 dB split and 0.3 dB loss). The isolation is exactly 40 dB with
* S41 = -j0.01, so that its share of the target lies along the I axis of the reflector.
*
* Each port is a 50 ohm Thevenin source of 2b behind a current sense, and a = V - b is the
* incident wave. A half period is a sign change. A quarter period is a lumped quarter-wave
* section (series L of Z0/w, shunt C of 1/(w Z0)) from an ideal source into 50 ohm, which is
* exactly -j at the carrier. Ideal delay lines set a breakpoint at every kink that came back from
* the receiver and collapsed the time step.
.subckt coupler P1 P2 P3 P4 VSS freq=24.125e9 pass=0.684 leak=0.01
.param omega={2*3.14159265358979*freq}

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

* incident waves a quarter period late
Lq1 a1 d1 {50/omega}
Cq1 d1 VSS {1/(50*omega)}
Rq1 d1 VSS 50
Lq2 a2 d2 {50/omega}
Cq2 d2 VSS {1/(50*omega)}
Rq2 d2 VSS 50
Lq3 a3 d3 {50/omega}
Cq3 d3 VSS {1/(50*omega)}
Rq3 d3 VSS 50
Lq4 a4 d4 {50/omega}
Cq4 d4 VSS {1/(50*omega)}
Rq4 d4 VSS 50

* reflected waves: S21 = S12 = S34 = S43 = -j pass, S31 = S13 = S24 = S42 = -pass,
* S41 = S14 = -j leak
Eb1 e1 VSS value={2*(pass*v(d2) - pass*v(a3) + leak*v(d4))}
Eb2 e2 VSS value={2*(pass*v(d1) - pass*v(a4))}
Eb3 e3 VSS value={2*(-pass*v(a1) + pass*v(d4))}
Eb4 e4 VSS value={2*(leak*v(d1) - pass*v(a2) + pass*v(d3))}
.ends coupler
