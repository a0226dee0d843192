sutleakcal datasheet
====================

sutleakcal cancels the transmitter's leakage at the input of a 24 GHz FMCW receiver that shares
one antenna with its transmitter. You connect the transmitter to the input of a branch-line
coupler on the board, the antenna to its through port, REFL to its coupled port and RFIN to its
isolated port. After reset the calibration engine searches the reflector's two codes on the signs
of the receiver's I and Q DC outputs, then tracks by one-code steps, and asserts LOCKED while both
codes hold. The same I and Q outputs leave the block for the radar's baseband.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - RFIN
     - input
     - RF
     - receiver input, 50 Ω, from the coupler's isolated port
   * - REFL
     - input
     - RF
     - reflector input, 50 Ω, to the coupler's coupled port
   * - LOIP, LOIN, LOQP, LOQN
     - input
     - RF
     - 24.125 GHz quadrature LO, AC-coupled inside, 50 Ω source and 0.4 V peak open circuit each
   * - IFIP, IFIN, IFQP, IFQN
     - output
     - VCC
     - baseband outputs for a load of 0.5 pF each, common mode 0.88 to 1.00 V with the LO running
   * - CLK
     - input
     - VDD
     - 100 MHz calibration clock
   * - RST_N
     - input
     - VDD
     - reset, active low, synchronised inside
   * - LOCKED
     - output
     - VDD
     - asserted while both codes hold
   * - VCC, VDD, VSS
     - supply
     -
     - 1.71 to 1.89 V bipolar, 1.14 to 1.26 V MOS and logic, common ground

Application conditions
----------------------

The board coupler must isolate at least 40 dB at 24.125 GHz, because a reflector reach of 0.28
covers the antenna's 0.251 and a coupler leakage of at most 0.021 referred to the reflector. The
drawn reflector reaches 0.291 to 0.293 over the three corners at 24.125 GHz (extracted, reach bench of the
sign-off run below). The antenna must have a return loss of 12 dB or better.

Release RST_N after both supplies have settled. BIAS_OK follows the VCC bias alone, so it does not
make an earlier release safe. The 32-cycle figure counts from the later of the release and
BIAS_OK.

The LO drives the quad bases through on-chip coupling capacitors, and the sign loops need the LO
phase that the benches use. In the bench models the transmitter's EMF is a sine at phase 0, LOQP
is driven with a sine at 47.5° against it and LOQN in antiphase, and LOIP and LOIN are driven
90° ahead of LOQP and LOQN, so Q lags I by a quarter period. At this phase the largest angle
between the code axes and the IF axes over the three corners, on the residual bench's axis deck
at 24.125 GHz, is smallest (Results). With the other I/Q order, or with a loop phase far from
this one, the sign loops run away from the null. The tolerance on this phase is not stated yet
(signoff/pending, loop-phase-condition).

Operation
---------

The engine holds both codes at (64,64) with LOCKED low until RST_N's release has passed a two-flop
synchroniser and the synchronised BIAS_OK is high. The I code changes on the rising edge of CLK and
the Q code on the falling edge, and each comparator decides on the opposite edge to its own code.
Each axis runs a redundant search of thirteen steps (32, 26, 21, 17, 13, 10, 8, 6, 4, 3, 2, 1 and
1) and then tracks by one code. An axis holds its code when its decision reverses right after a
one-code step and moves again when its decision changes sign. During its first 8 tracking cycles a
move of the other axis also releases it. LOCKED is asserted once both holds have been seen on a
rising and a falling edge.

Results
-------

All figures here come from the sign-off run that .ci/run made on a clean clone of commit 67a499d,
at the corners tt (1.2 V, 1.8 V, 27 °C), slow_cold (ss, 1.14 V, 1.71 V, -10 °C) and fast_hot (ff,
1.26 V, 1.89 V, 85 °C). The reflector and both DACs are simulated from their extracted layouts, the
receiver, comparators and bias cells from their schematics. README.md holds the table of rows. The
figures behind it, block by block, follow.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - tt
     - slow_cold
     - fast_hot
   * - receiver
     - input 1 dB compression
     - -23.4 dBm
     - -23.9 dBm
     - -22.4 dBm
   * - receiver
     - AM-to-PM at -18 / -11 dBm
     - 5.8° / 11.5°
     - 6.1° / 7.7°
     - 6.0° / 19.8°
   * - lna
     - noise figure at -10 / 85 °C
     - 2.74 / 3.72 dB
     - 3.31 / 4.52 dB
     - 2.35 / 3.18 dB
   * - lna
     - μ at -10 / 85 °C
     - 1.21 / 1.20
     - 1.18 / 1.18
     - 1.25 / 1.24
   * - lna
     - S11 at -10 / 85 °C
     - -28.4 / -27.6 dB
     - -18.6 / -15.3 dB
     - -15.5 / -18.3 dB
   * - bias
     - start-up, BIAS_OK after the ramp
     - 202 ns, 504 ns
     - 357 ns, 823 ns
     - 129 ns, 310 ns
   * - strongarm
     - decision for 1 mV
     - 0.65 ns
     - 0.89 ns
     - 0.60 ns
   * - reflector
     - reach, step, \|Γin(64,64)\|
     - 0.293, 0.0104, 0.132
     - 0.291, 0.0111, 0.154
     - 0.291, 0.0097, 0.115
   * - reflector
     - change from -20 to 0 dBm, worst of five codes
     - 0.089 dB, 0.35°
     - 0.119 dB, 0.54°
     - 0.110 dB, 0.22°
   * - canceller
     - residual at eight phases at calcore's codes, axis angle
     - 28.4 dB, 9.8°
     - 28.9 dB, 23.4°
     - 28.7 dB, 23.7°

The canceller row gives the worst of eight antenna phases at the codes that calcore reaches. The
residual bench fits the receiver's IF outputs as an affine function of the wave at RFIN with the
LO running, finds both comparators' offsets with the clock running, runs the unmodified calcore in
Icarus on the signs that these give, and measures the leakage at the codes where it locks. The
specification's row asks for the model's codes, and the model is not built yet, so calcore's
codes stand in for them (signoff/pending, model_agreement). They lie one or two codes from the
best code measured with the carrier, which gives 35.6, 34.1 and 36.8 dB. In each of the eight
fixed-seed mismatch samples at tt the bench does the same with the sample's own receiver,
comparators and reflector. There the residual at eight phases is 23.1 to 26.6 dB, against 25 dB,
and samples 3, 5, 6 and 7 miss it, so that row fails (signoff/pending). At the best codes of the
same samples it is 31.5 to 37.4 dB. The supply power at tt is 21.6 mW with the engine held in
reset. The p1db bench gives the IF common mode with the LO running at -40 dBm as 0.947, 0.879 and
0.995 V at tt, slow_cold and fast_hot.

The axis angle is the residual bench's axis deck at the codes of antenna phase 0: from there the
deck steps each code by 6 and takes the angle of each step's IF change against its own IF axis.
The I and Q code axes lie about 108° apart in the IF plane, so at best each lies 9° off its IF
axis, and slow_cold and fast_hot turn them by up to 15° from where they lie at tt. The same axis
decks with the step ceiling set to 0.5 ps, run by hand on the same codes and the same extracted
reflector and dac7, give 11.0°, 22.2° and 24.9°.

The calibration bench runs the whole circuit with the engine in Icarus through d_cosim, with the
board coupler of 40 dB isolation and the antenna at 214°, within a degree of the phase whose target
lay farthest from the drawn reflector's Γin(64,64) = (-0.095, -0.076) at tt (213.2°) before its
inductors were fitted again at 24.125 GHz. The phase was not chosen again. RST_N is released 5 ns after the start, with
the bias already up, and the record ends 32 cycles later. The table gives the cycle after which both codes hold, the codes
and the residual over the last 20 ns against the uncancelled wave.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes settled and held after
     - Final codes
     - Travel of the I and Q codes
     - Residual
   * - tt
     - 22 cycles
     - (107, 110)
     - +43 over 147, +46 over 132
     - 34.2 dB
   * - slow_cold
     - 17 cycles
     - (101, 114)
     - +37 over 143, +50 over 128
     - 28.9 dB
   * - fast_hot
     - 17 cycles
     - (115, 108)
     - +51 over 111, +44 over 128
     - 29.2 dB

The engine still holds each axis after a reversal, so the codes stay where the holds were taken
and do not follow drift both ways (design review R23). The comparator input settles to 1 % in
4.65 ns after the first I code change at tt, 4.63 ns at slow_cold and 4.67 ns at fast_hot,
because the tap string carries the upper segments' gate capacitance behind the DAC.

.. image:: calibration.png

The codes and LOCKED at tt, from the sign-off run of commit 396ed36 (doc/plots.tcl), before
the reflector's inductors and the receiver changed. The plot was not made again, because gnuplot
is not on this machine.

Crossed corners
---------------

`make crossed` runs the shortest bench of each block once, outside CI, at four crossings that the
supply and temperature ranges allow: slow transistors with fast passives at -10 °C and the low
supplies, fast transistors with slow passives at 85 °C and the low supplies, and each MOS corner
at the other end of the temperature range. Every limit below is the specification's, and every
figure comes from a run of `make crossed` on commit 396ed36, before the reflector's inductors and
the receiver changed, with the reflector and dac7 extracted
and the other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - reflector reach
     - at least 0.28
     - 0.237 (missed)
     - ff, wcs, 85 °C
   * - reflector step
     - at most 0.006
     - 0.0102 (missed)
     - ff, bcs, -10 °C
   * - \|Γin(64,64)\|
     - at least 0.1
     - 0.099 (missed)
     - ff, bcs, -10 °C
   * - change from -20 to 0 dBm
     - at most 0.5 dB, 3°
     - 0.22 dB, 0.57°
     - ss, bcs, -10 °C
   * - receiver input 1 dB compression
     - at least -25 dBm
     - -21.6 dBm
     - ff, bcs, -10 °C
   * - AM-to-PM at -18 dBm
     - at most 20°
     - 5.9°
     - ff, wcs, 85 °C
   * - LNA noise figure, μ, S11
     - 5.5 dB, 1, -15 dB
     - 4.52 dB, 1.18, -15.3 dB
     - ss, wcs, 85 °C
   * - start-up, comparator decision
     - 1000 ns, 1 ns
     - 327 ns, 0.89 ns
     - ss, bcs, -10 °C; ss, wcs, 85 °C

The LNA's own phase leaves its ±8° at all four crossings (-11.0°, +9.1°, -12.9° and +8.1°, from
own AC decks), while the whole receiver turns by 13.8° at most. The reach falls to 0.237 and 0.263
at 85 °C with the MIMs at their largest, where the hybrid, fitted to the locked corners that pair
large MIMs with -10 °C, is detuned. signoff/pending lists the misses.

Bench CPU time
--------------

The whole of .ci/run on a clean clone of commit 67a499d, with an empty HOME, took 131.0 CPU
minutes of user time and 0.5 of system time, in 22 minutes 42 s on eight cores, against the 180
CPU minutes allowed. The table gives each bench's share from that run as the wall time of its
runs: every run is one single-threaded ngspice, at most eight ran at once on the eight cores, and
the shares sum to 130.6 minutes. The residual bench also counts its own ngspice CPU time, 63.1
minutes over its eleven runs, 5.9 to 7.0 minutes at each nominal corner and 5.1 to 6.0 minutes a
mismatch sample. The build, the tests and the configurations of dac7, the reflector and the LNA
took about a minute more. The calibration bench at slow_cold and every run of the residual bench
exceed their budgets a run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time of its runs
     - Budget
   * - calibration
     - 3
     - 60.7 min (19.4 at tt, 22.3 at slow_cold, 19.0 at fast_hot)
     - 20 min a run
   * - residual
     - 11
     - 63.6 min
     - 5 min a run
   * - p1db
     - 3
     - 3.4 min
     - 5 min a run
   * - reach
     - 3
     - 1.1 min
     - 2 min a run
   * - linearity
     - 3
     - 0.8 min
     - 1 min a run
   * - startup
     - 3
     - 0.5 min
     -
   * - power
     - 1
     - 0.6 min
     -
   * - comparator, lna_noise, lna_stability
     - 3, 6, 9
     - 0.3 min
     -

Every deck of the calibration and residual benches takes trapezoidal steps at a 1 ps ceiling,
at which the rule answers the 24.125 GHz carrier as a circuit would 0.19 % higher; at 0.5 ps the
axis deck's angles move by 1.2° at most. The calibration bench's 325 ns then take about 325 000
time points at about 3.6 ms of CPU each. An earlier profile of this bench at a 4 ps ceiling
found most of the CPU in the PSP and resistor models, which the simulator loads as compiled
Verilog-A; it was not profiled again at 1 ps. The residual bench runs its code search on AC
analyses at the carrier and simulates with the carrier only the codes that decide each phase,
about 2.2 CPU seconds each. Both drawn cells are simulated from extractions whose parallel
fingers are merged into one instance each, because with one instance a finger the calibration
bench ran past 36 CPU minutes a run.

Layout
------

The reflector core and dac7 are drawn by one Magic Tcl script each, layout/reflector.tcl and
layout/dac7.tcl, which paint their rectangles and write build/layout/CELL.gds (`make layout`).
layout/extract.tcl then extracts each cell's capacitance and writes each run of parallel fingers
as one instance with a multiplier, build/layout/CELL.pex.spice, which every bench of the main
configuration simulates in place of the schematic. signoff/reflector.toml and signoff/dac7.toml
judge the cells alone, each with DRC, LVS (of that extracted netlist too) and one row.

The reflector is 363.7 × 221.9 µm. Its three decouplers (CvI, CvU and CvQ, each four 57.71 µm
MIM units on one VSS bottom plate) fill the lower half. Above them lie the gate networks, a
metal3 channel of nine tracks, and the two terminations mirrored about the centre line, each a row
of segments over a VSS tap row, with CcI or CcQ (60 µm) above its shunt segments. Each ballasted
segment has its drains stacked up to the port and its own source bus, which runs beyond the row
to its rppd ballast, and each ballast's other end drops to the VS decoupler on metal4. The
hybrid's small capacitors, Riso and the DC block Cblk sit between the terminations on the centre
line, and REFL, THRU and QT leave at the top edge for the lumped inductors. The extraction holds
54 instances (12 nMOS, 4 pMOS, 19 rppd and 19 MIM units).

The drawn reflector carries more capacitance on its RF nodes than its schematic: the coupling
between the source and drain contact columns of the shunt fingers, about 0.35 fF a finger, CcI's
and CcQ's bottom plates on the shunt nodes, and Cblk's bottom plate on N1. The hybrid, the 45°
line, the tuning inductors and Riso are fitted on the extraction, so these parasitics are part
of the tuned network. The ballasts sit on the source side, so at code 0 the ports see the drain
capacitance of the ballasted segments without the resistors' loss (doc/failures.rst).

.. image:: reflector_layout.png

dac7 is 74.05 × 44.01 µm. The 24 unit rppd resistors (1 × 7.51 µm) stand in one row at a 3 µm
pitch, with a dummy at each end. The two units of every 2R leg sit mirrored about the row's
centre, and the MSB and LSB legs sit third and fourth from the ends, not at them. Below the row,
19 metal3 tracks carry the ladder nets, and below those each bit has a 9 µm slice with its two
inverters between a VSS rail and a VDD rail, both with tap rows. The planted fault that draws one
unit twice and leaves another out is caught by LVS.

.. image:: dac7_layout.png
