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
     - baseband outputs, common mode 0.95 V, for a load of 0.5 pF each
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
drawn reflector reaches only 0.248 to 0.254 today, so some antenna phases are not cancelled (see
Results). The antenna must have a return loss of 12 dB or better. Release RST_N once the supplies are up. The
engine waits for BIAS_OK from the bias cell, so an early release is safe, and the 32-cycle figure
counts from the later of the two.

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

All figures here come from the sign-off run that .ci/run made on a clean clone of commit 6389299,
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
     - -20.5 dBm
     - -21.6 dBm
     - -18.9 dBm
   * - receiver
     - AM-to-PM at -18 / -11 dBm
     - 4.6° / 10.2°
     - 6.7° / 10.0°
     - 3.1° / 14.8°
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
     - 356 ns, 823 ns
     - 129 ns, 310 ns
   * - strongarm
     - decision for 1 mV
     - 0.65 ns
     - 0.89 ns
     - 0.60 ns
   * - reflector
     - reach, step, \|Γin(64,64)\|
     - 0.251, 0.0081, 0.114
     - 0.248, 0.0085, 0.139
     - 0.254, 0.0076, 0.096
   * - reflector
     - change from -20 to 0 dBm, worst of five codes
     - 0.075 dB, 0.70°
     - 0.084 dB, 1.08°
     - 0.075 dB, 0.58°
   * - canceller
     - residual at eight phases, axis angle
     - 17.8 dB, 5.8°
     - 17.3 dB, 18.0°
     - 18.5 dB, 20.9°

Over the eight fixed-seed mismatch samples at tt the residual at eight phases is 17.1 to 18.3 dB.
In every run the targets of the antenna phases 90, 135 and 180 lie outside the drawn reflector's
code square (0.032, 0.036 and 0.017 from the nearest code at tt), and the other five phases are
cancelled. The supply power at tt is 24.0 mW with the engine held in reset. The LO phase of the
benches was realigned to the drawn reflector at tt (27° against 44° before), which puts the axis
angle at 5.8° there.

The calibration bench runs the whole circuit with the engine in Icarus through d_cosim, with the
board coupler of 40 dB isolation and the antenna at 205°, where the target lies farthest from the
drawn reflector's Γin(64,64) at tt. RST_N is released 5 ns after the start, with the bias already
up, and the record ends 32 cycles later. At tt the I code moves +45 from 64 over a path of 113
codes and the Q code +31 over 137, and LOCKED is still low at the end of the record at (108,95),
with the residual over the last 20 ns 16.3 dB below the uncancelled wave. At slow_cold LOCKED rises
after 29 cycles at (113,105) with 19.6 dB, and at fast_hot it stays low at (116,98) with 15.8 dB.
After the search the two sign loops circle their target, and the per-axis holds freeze the codes
several codes off or are not both taken. On the schematic before the layout, at 194°, the engine
locked in 26 to 28 cycles with 22.0 to 23.3 dB. The comparator input settles to 1 % in 4.58 ns
after the first I code change at tt and 4.56 ns at slow_cold and fast_hot, because the reflector's
upper segments take 5.6 to 9.0 ns at their gates after a large step.

.. image:: calibration.png

The codes and LOCKED at tt, from an earlier run of the first circuit (doc/plots.tcl).

Crossed corners
---------------

`make crossed` runs the shortest bench of each block once, outside CI, at four crossings that the
supply and temperature ranges allow: slow transistors with fast passives at -10 °C and the low
supplies, fast transistors with slow passives at 85 °C and the low supplies, and each MOS corner
at the other end of the temperature range. Every limit below is the specification's, on the
schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - reflector reach
     - at least 0.28
     - 0.237 (missed)
     - ss, res and cap bcs, -10 °C
   * - reflector step
     - at most 0.006
     - 0.0092 (missed)
     - ff, bcs, -10 °C
   * - \|Γin(64,64)\|
     - at least 0.1
     - 0.068 (missed)
     - ff, bcs, -10 °C
   * - change from -20 to 0 dBm
     - at most 0.5 dB, 3°
     - 0.24 dB, 1.36°
     - ss, bcs, -10 °C; ff, bcs, -10 °C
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
own AC decks), while the whole receiver turns by 13.8° at most. signoff/pending lists the misses.

Bench CPU time
--------------

The whole of .ci/run on a clean clone of commit 6389299, with an empty HOME, took 147.0 CPU
minutes of user time and 1.0 of system time, in 23 minutes 55 s on eight cores, against the 180
CPU minutes allowed. A clean-clone run of commit 4311294, which changes only documents and the
pending list, took 152.5 and 1.1 CPU minutes in 27 minutes 55 s, while a calibration run of its
own shared the machine, and one of commit d5b06e1, whose layout scripts give the same extracted
netlists, took 158.5 and 1.1 CPU minutes in 25 minutes 41 s. The table gives each bench's share. The residual figure is the CPU that the
bench itself summed for ngspice over its eleven runs in that CI run. The calibration figure is a
`signoff sim` run of its own at tt on the same tree, and the other benches' figures are
`signoff sim` runs of commit 720da2c, whose decks have not changed since. Both kinds of run were
measured with /usr/bin/time on an eight-core machine that ran other simulations at the same time,
so they are somewhat high, and the calibration bench's share of the CI run is what is left, about
21 CPU minutes a run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU
     - Budget
   * - calibration
     - 3
     - 23 min 47 s a run at tt
     - 20 min a run
   * - residual
     - 11
     - 53 min 10 s (4 min 50 s a run)
     - 5 min a run
   * - p1db
     - 3
     - 12 min 25 s
     - 5 min a run
   * - reach
     - 3
     - 7 min 1 s
     - 2 min a run
   * - linearity
     - 3
     - 2 min 19 s
     - 1 min a run
   * - startup
     - 3
     - 2 min 24 s
     -
   * - power
     - 1
     - 1 min 57 s
     -
   * - comparator, lna_noise, lna_stability
     - 3, 6, 9
     - 1 min 10 s
     -

The calibration bench takes trapezoidal steps at a 4 ps ceiling, ten points a carrier period,
over 325 ns, about 81 000 time points at about 17 ms of CPU each, most of it in the PSP and
resistor models, which the simulator loads as compiled Verilog-A. The residual bench takes a
3.33 ps ceiling in every deck. Both drawn cells are simulated from extractions whose parallel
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

The reflector is 363.7 × 218.7 µm. Its three decouplers (CvI, CvU and CvQ, each four 57.71 µm
MIM units on one VSS bottom plate) fill the lower half. Above them lie the gate networks, a
metal3 channel of nine tracks, and the two terminations mirrored about the centre line, each a row
of segments over a VSS tap row, with CcI or CcQ above its shunt segments and the ballasts over the
series segments. The hybrid's small capacitors, Riso and the DC block Cblk sit between them on the
centre line, and REFL, THRU and QT leave at the top edge for the lumped inductors. The extraction
holds 54 instances (12 nMOS, 4 pMOS, 19 rppd and 19 MIM units).

The drawn reflector carries more capacitance on its RF nodes than its schematic did: 71 fF (I)
and 83 fF (Q) on the shunt nodes, about half of it the coupling between the source and drain
contact columns of the shunt fingers and the rest CcI's and CcQ's bottom plates, and 28 fF of
Cblk's bottom plate on N1. Cg1 was cut to 3.72 µm to take the bottom plate, CcI and CcQ to 40 µm,
and the shunt inductors to 330 and 260 pH, whose loss at a Q of 15 shrinks the code map, so the
extracted reach stays below the schematic's.

.. image:: reflector_layout.png

dac7 is 74.05 × 44.01 µm. The 24 unit rppd resistors (1 × 7.51 µm) stand in one row at a 3 µm
pitch, with a dummy at each end. The two units of every 2R leg sit mirrored about the row's
centre, and the MSB and LSB legs sit third and fourth from the ends, not at them. Below the row,
19 metal3 tracks carry the ladder nets, and below those each bit has a 9 µm slice with its two
inverters between a VSS rail and a VDD rail, both with tap rows. The planted fault that draws one
unit twice and leaves another out is caught by LVS.

.. image:: dac7_layout.png
