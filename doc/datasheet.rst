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

RESULTS

Bench CPU time
--------------

CPU_TABLE

Not built yet
-------------

The real-number model of the calibration loop, the logic bench around it and the Icarus reset
test, the OpenROAD flow of the engine, the drawn and extracted reflector and dac7, and the planted
faults are not built yet, and signoff/pending lists each of them. Every figure here comes from the
schematic.
