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

The board coupler must isolate at least 40 dB at 24.125 GHz, because the reflector's reach of 0.28
covers the antenna's 0.251 and a coupler leakage of at most 0.021 referred to the reflector. The
antenna must have a return loss of 12 dB or better. Release RST_N once the supplies are up. The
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

All figures are from the schematic, in the sign-off run that .ci/run made on a clean clone of
commit e45b496, at the corners tt
(1.2 V, 1.8 V, 27 °C), slow_cold (ss, 1.14 V, 1.71 V, -10 °C) and fast_hot (ff, 1.26 V, 1.89 V,
85 °C). README.md holds the table of rows. The figures behind it, block by block, follow.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - tt
     - slow_cold
     - fast_hot
   * - receiver
     - input 1 dB compression
     - -21.4 dBm
     - -22.4 dBm
     - -21.1 dBm
   * - receiver
     - AM-to-PM at -18 dBm
     - 4.96°
     - 7.56°
     - 2.19°
   * - lna
     - noise figure at -10 / 85 °C
     - 3.03 / 4.08 dB
     - 3.57 / 4.91 dB
     - 2.71 / 3.59 dB
   * - lna
     - μ at -10 / 85 °C
     - 1.20 / 1.19
     - 1.18 / 1.17
     - 1.23 / 1.22
   * - bias
     - start-up, BIAS_OK after the ramp
     - 201 ns, 504 ns
     - 357 ns, 823 ns
     - 129 ns, 310 ns
   * - reflector
     - reach, step, \|Γin(64,64)\|
     - 0.302, 0.0176, 0.260
     - 0.262, 0.0192, 0.0957
     - 0.283, 0.0192, 0.354
   * - reflector
     - change from -20 to 0 dBm
     - 0.35 dB, 1.16°
     - 0.06 dB, 9.16°
     - 1.61 dB, 3.35°
   * - canceller
     - residual at eight phases, axis angle
     - 27.6 dB, 17.8°
     - 27.7 dB, 51.0°
     - 26.2 dB, 15.0°

The receiver's DC gain from RFIN (peak) to the IF outputs is 27.4 dB at tt, the I and Q outputs
are 90.0° apart, and the LO self-mixing offset with no RF is below 10 µV, all from one-off
schematic runs at tt whose decks are not kept in the project. The block figures in the rest of
this paragraph come from such runs too. The bbamp's output 1 dB point is 0.6 V peak
differential against a budget of 0.8 V, and its -3 dB point is 264 MHz with the comparator's
input counted at its worst, against 350 MHz. The StrongARM decides 1 mV within 0.62 ns at tt and
0.87 ns at slow_cold. Two fixed-seed mismatch samples gave offsets of -6.6 and -0.2 mV, which is
too few for a σ and suggests one larger than the 2 mV budget.

The calibration bench runs the whole circuit with the engine in Icarus through d_cosim, with the
board coupler of 40 dB isolation and the antenna at 225°. That phase was set before the first run,
because the model that should pick the slowest phase is not built yet. RST_N is released 5 ns
after the start, with the bias already up. At tt the engine searches from (64,64), settles at
(62,68) and asserts LOCKED 17 cycles after the release, and the residual over the last 20 ns is
32.9 dB below the uncancelled wave. At fast_hot it settles at (49,46) in 17 cycles with 32.1 dB.
At slow_cold it locks in 23 cycles at (69,91) with 24.2 dB. The reflector's step of 0.019 a code
there and the hold fault of finding R11 are the likely causes, and they have not been separated
yet. The comparator input settles to 1 % in 3.89 ns after the first I code change at tt and in
4.04 ns at fast_hot, so the chain's own row is missed at fast_hot.

.. image:: calibration.png

The codes and LOCKED at tt, from the same run (doc/plots.tcl).

Bench CPU time
--------------

Each figure is the wall time of one run at tt in the same sign-off run, with eight runs sharing
eight cores, against its budget.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time at tt
     - Budget
   * - calibration
     - 43 min 28 s
     - 12 min
   * - residual
     - 11 min 19 s
     - 5 min
   * - reach
     - 2 min 58 s
     - 2 min
   * - linearity
     - 17 s
     - 1 min
   * - p1db
     - 2 min 49 s
     - 5 min
   * - lna_noise, lna_stability
     - about 1 s each
     - seconds
   * - startup
     - 21 s
     - 1 min
   * - power
     - 2 min 26 s
     - 2 min

The calibration bench misses its budget by far. The whole circuit takes about 8 s of CPU for each
nanosecond at 24 GHz, because the PSP and resistor models, which the simulator loads as compiled
Verilog-A, take most of each step, and the 1.25 ps step that the bench's accuracy needs leaves
about 800 steps for each nanosecond. The residual bench misses its budget because each code
of its table needs a 1.2 ns record for the gate networks to settle under the carrier.

Not built yet
-------------

The real-number model of the calibration loop, the logic bench around it and the Icarus reset
test, the OpenROAD flow of the engine, the drawn and extracted reflector and dac7, and the planted
faults are not built yet, and signoff/pending lists each of them. Every figure here comes from the
schematic.
