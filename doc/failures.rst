Design failures
===============

Each failure met while the blocks were designed is kept here with its cause and its fix. Figures
come from schematic simulations at the corner named.

Receiver
--------

LNA compression
   The first input stage had a current gain of about fT/f, near 6, so at -17 dBm it drove
   5.7 mA peak against 2.5 mA of bias and compressed at -22 dBm. A 50 fF MIM capacitor from base
   to emitter, 4.4 mA in stage 1 and 30 Ω with 2 nH of degeneration in stage 2 fixed it.

LNA noise figure at the slow corner and 85 °C
   The base currents of the large devices took most of a 50 µA bias current once β fell to 0.56
   of typical, and the noise figure reached 7.3 dB. The LNA's bias current was raised to 100 µA,
   its base feed cut to 1 kΩ and stage 1 given more gain.

LNA stability below the band
   The input was purely reactive below the band and μ fell to 1.07 at 1 GHz. A shunt of 3 nH and
   15 Ω at RFIN brought it above 1.17 at every corner, for about 0.1 dB of noise figure.

Bias mirror out of saturation
   High-voltage pMOS mirrors at W/L = 1 pulled their gate to 0.06 V and saturated the npn below.
   They are now W/L = 10/1.

BIAS_OK glitch and early BIAS_OK
   On the 10 ns ramp a weakly pulled-up node lagged VCC and glitched BIAS_OK, which a 0.1 pF MIM
   from VCC fixed. On the 100 µs ramp the first detector asserted at VCC = 1.14 V with the
   reference at 92 % (68 % at fast_hot). A VCC qualifier now holds the delay capacitor in reset
   below about 1.5 V. Its first version could not pull its node low, so BIAS_OK never rose at
   fast_hot, and its second let the start-up kick charge the delay capacitor. A 200 kΩ pull-up
   and half the delay charge current fixed both.

Start-up bench stopped at fast_hot
   ngspice stopped with a time step too small in the LNA's HBTs at VCC near 0.8 V, where
   self-heating gives NaN at low current. The bench limits the step to 10 ns.

Receiver gain 22 dB
   The mixers' 2 kΩ base feeds and input capacitance detuned the LNA's output tank, which peaked
   near 30 GHz. 5 kΩ feeds and tanks of 0.7 nH and 1.15 nH restored 27.4 dB at tt.

Gilbert stack at 1.71 V and -10 °C
   The stacked RF pair's base-collector junction was forward biased by 0.6 V. The RF pair now
   folds through 1 pF MIM capacitors into a separately biased switching quad.

bbamp output swing
   With its input common mode at 1.2 V or more and its output at 1.0 V or less, the pair's
   collector sits 0.37 V below its base and saturates on negative peaks, so the output 1 dB point
   is 0.6 V against 0.8 V. Not fixed. A follower shifts the level the wrong way and a pull-up
   divider costs about 1 mA, so it needs a change of the stage.

Reflector and DACs
------------------

nMOS capacitance beyond the hybrid's port capacitance
   Each termination needs about 270 µm of nMOS to reach below 4 Ω, which brings 125 to 145 fF,
   while a port takes about 55 fF. A 563 pH shunt inductor at each termination port tunes out
   the excess, so the reflector has five inductors.

Linearity at code (0,0)
   The fine segment's gate idled at 0.33 V, so a 0 dBm swing of about ±0.36 V on the drain turned
   the channel on and |Γin| moved 1.13 dB. A lower idle gate of 0.13 V brought it to 0.35 dB but
   raised the step from 0.0132 to 0.0178.

dac7 not monotonic
   With a 1 kΩ unit and 12/30 µm switches the pull-up and pull-down resistances differed and the
   63 to 64 step had a DNL of -1.22. A 2 kΩ unit and 24/90 µm switches fixed it and halved the
   power.

Step of the passive gate map
   Two segments per axis, fine and coarse, give 0.018 to 0.020 a code against 0.006, because a
   passive divider trades step against linearity. This is the first recorded attempt at the
   reflector_step row.

Step of a replica gate drive
   The second attempt at the reflector_step row drove each termination's gate from a two-stage
   OTA that holds a one-finger replica, fed from 40 mV behind 3.51 kΩ, at a fraction of the DAC
   voltage, so that the termination's reflection is linear in code. It stepped 0.0085 a code at
   tt (0.0119 at slow_cold, 0.0081 at fast_hot) with 48.5° of phase margin or more, but the replica
   must see a small drain voltage, which leaves a loop gain of 5 to 80 and a crossover of 4 to
   45 MHz. The gate then settled to 1 % in 49 ns after a 63 to 64 step and 133 ns after 8 to 9,
   against 2.5 ns, and the terminations near 50 Ω moved with the 0 dBm swing (1.30 dB and 8.5° at
   tt). The calibration needs a settled decision 5 ns after each code change, so the passive map
   stays, and the replica drive is kept only as this note.

Reach bench too long
   764 codes at 0.75 s each took 4 min 49 s. The edges are now walked every 8th code, each code
   from its operating point with a 0.25 ns record.

Calibration engine and comparators
----------------------------------

Clock edges counted twice
   An adc_bridge with in_low below in_high gives an unknown state between them, and Icarus takes
   both 0 to X and X to 1 as rising edges. The bridges use one threshold at VDD/2.

Search too short at 30°
   With the eleven search steps, a sign model with 30° of axis angle and 20° of AM-to-PM had 64 of
   1440 phases over 28 cycles, worst 40. Thirteen steps bring every phase within 28.

Stale holds and a false LOCKED
   Holds taken while the other axis still moved ended 4 to 8 codes off, so a move of the other
   axis releases a hold during the first 8 tracking cycles. LOCKED then rose for half a cycle when
   both holds met on one edge and one dropped on the next, so LOCKED now waits for both holds on a
   rising and a falling edge. The hold rule still leaves up to 2.19 codes of error at 30°.

StrongARM stuck at one output
   The NAND latch loaded the two regeneration nodes unequally, which outweighed 10 mV of input.
   An inverter on each side now buffers the latch nodes.

Whole circuit
-------------

Time step collapse in the bench coupler
   The first bench coupler delayed its waves by ideal lines. With the antenna on its through
   port, the receiver's reflection came back through the lines, each of which set a breakpoint at
   every kink, and the time step fell to 1e-24 s. Lumped quarter-wave sections, exact at the
   carrier, replaced the lines.

Null of the bench against the time step
   Every lumped element at 24 GHz (antenna, hybrid, terminations) is integrated with a phase error
   that grows with the time step. At 2.5 ps the exact target left 9 % of the uncancelled wave,
   21 dB, at 1.25 ps 2.3 % and at 0.5 ps 0.5 %. The calibration loop nulls the circuit as
   simulated, so its bench runs at 1.25 ps, and the residual bench takes its code table and its
   leakage runs at the same step.

Code table from short records
   The residual bench first fitted each code 0.17 ns into a 0.3 ns record. The reflector's gate
   networks shift with the rectified carrier for about a nanosecond, so those entries were up to
   0.007 off their steady value and the chosen codes missed their targets in the circuit (20.5 dB
   at worst against table errors of 0.003 to 0.007). The table now fits the last 0.3 ns of a 1.2 ns
   record, 0.0015 from steady state.

Calibration bench CPU time and convergence
   The whole circuit takes about 8 s of CPU for each nanosecond at 24 GHz, 43 minutes for a 340 ns
   run at tt, far longer than the 12 minutes planned. Loading the PSP and resistor models, which
   ngspice runs as compiled Verilog-A, takes 80 % of it, and XSPICE's d_cosim also lowers trtol to
   one. Trapezoidal integration halved the time, but at 62.5 to 62.8 ns, as the I code stepped from
   79 to 62, the step collapsed in the bbamp's input pair, which saturates on the negative IF
   peaks, and in the LNA's second stage. Larger gmin, a shunt resistance, more Newton iterations,
   damped trapezoidal steps, slower bridge edges and HBTs without self-heating all failed at the
   same event, and so did gear at a reltol of 3e-3. Gear at the default reltol passed it, so the
   bench uses it and ends 335 ns after the reset release.
