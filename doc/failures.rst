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

LNA phase at the crossed corners
   The LNA turned by -15.8° at mos_ss with wcs passives at 85 °C and its S11 was -13.8 dB at
   mos_ff with bcs passives at -10 °C. Lower-Q tanks tuned above the band and an input match
   centred between the slow and fast corners gave -12.9° and -15.4 dB. The HBT corner alone
   still moves the LNA by -9.1° and +8.4°, which no value change removed, so the LNA stays
   outside its ±8° at the four crossings while the receiver turns by 13.8° at most.

Noise figure with a lower-Q first tank
   With R1 at 0.9 µm the noise figure at slow_cold and 85 °C was 5.59 dB, because the lower
   first-stage gain let the second stage's noise in. R1 at 2.0 µm gives 4.52 dB.

LNA current through the degeneration inductor
   Cutting L5 to 0.3 to 1 nH raised the LNA's current, because the inductor model's series
   resistance is part of the second stage's DC emitter resistance. R2 at 3.15 µm restores it.

Compression with a lower second-stage load
   R3 at 0.92 µm put the input 1 dB point at -20.99 dBm at tt, from the second stage's current
   swing. R3 at 1.8 µm gives -20.53 dBm.

Time step in the p1db bench at -11 dBm
   At fast_hot the step collapsed in the LNA's input device 3.96 ns into the -11 dBm step, after
   the -15 dBm step. A truncation tolerance of 4 passes it, at 37 % more CPU.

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
   collector sat 0.37 V below its base and saturated on negative peaks, so the output 1 dB point
   was 0.6 V against 0.8 V. No collector output can swing ±0.4 V around 0.75 to 1.0 V from bases
   at 1.2 to 1.5 V, an npn follower would need about 2.0 V of VCC, and a resistor load fast enough
   for 350 MHz into 0.7 pF needs about 0.62 mA a side. The pair's collectors now sit near 1.15 V
   and fold through wide pMOS into shunt-feedback npn stages. The output 1 dB point is 1.17 V at
   tt and 0.96 V at slow_cold, and the -3 dB point 674 MHz at tt.

bbamp polarity, peaking and offset
   The first folded stage inverted the IF step, so its outputs were swapped. It peaked by 1.4 dB,
   which 20 fF across each feedback resistor removed. Its mirrors dropped only 0.1 V across their
   emitter resistors and gave 36 mV of output offset (σ over 12 fixed-seed samples). A 0.2 V drop
   on wider resistors brought it to 16.4 mV. What is left comes from the kit's HBT mismatch, one
   area factor a device with σ of 10 %, which gives about 2.6 mV of ΔVBE between two devices of
   any size.

Receiver gain and gilbert common mode after the new bbamp
   The new bbamp raised the receiver's gain to 29 dB. More degeneration in the bbamp (4.1 kΩ) and
   7 % less gilbert load brought it to 27.3 dB, and the same load change lifted the gilbert's
   output common mode at slow_cold with the LO running from 1.194 V to 1.228 V.

LNA input match at fast_hot
   S11 was -15.5 dB at fast_hot against the -15 dB that the axis-angle budget counts on. The base
   inductor was cut from 420 to 405 pH and the emitter inductor from 100 to 90 pH, and the mirror
   resistor retuned for 5.9 mA at tt. S11 is now -33.7, -18.7 and -17.8 dB at tt, slow_cold and
   fast_hot.

LNA phase with the HBT corner
   With hbt wcs alone the LNA turned by -15° at tt, and the receiver's axis moved +20° at slow_cold
   and -14.6° at fast_hot. The base-collector capacitance of every device caused about half of it,
   and the output node's capacitance from the output cascode and the mixers' two-finger RF pairs
   much of the rest. A one-finger mixer pair, a two-finger output cascode and 1.4 nH at the
   output brought the LNA to -8.3° and +5.9°, still 0.3° over its ±8° at slow_cold. Smaller input
   capacitors, other emitter and base inductors and a six-finger input device all left it at -7.7
   to -8.6° once S11 was held at -15 dB.

Gilbert phase with the corner
   The quad's emitter capacitance against 1/gm and the RF pair's delay turned the gilbert by +8.1°
   at slow_cold and -5.9° at fast_hot against ±5°. About 650 Ω of rppd between the LO bias node and
   the quad's bases now lags the LO as the RF path lags, which leaves 0.0° and +1.3°. An ideal
   500 Ω did less well (+3.3° and -1.8°), because the rppd's own corner helps. The one-finger RF
   pair cost 0.9 dB of conversion gain, which shorter degeneration resistors gave back.

LNA cascode headroom
   With the cascode bases at 1.29 V the LNA's lower devices ran at 0.4 V of VCE, and at slow_cold
   their base-collector junctions were forward biased by 0.5 V, 0.68 V on peaks. The cascode bases
   now sit at 1.58 V. S11 at fast_hot then fell to -15.7 dB, and a base inductor of 415 pH brought
   it to -16.0 dB.

AM-to-PM under gear
   The p1db bench under gear read 2.6° less AM-to-PM at -11 dBm than a run at a 0.4 ps step, and
   the first circuit's figures were gear figures (its own design reads 9.3° at slow_cold under
   trapezoidal steps). The bench now runs trapezoidal steps at a reltol of 2e-4, without KLU,
   because the slow_cold operating point failed under KLU.

IF offsets against the code step
   In the mismatch run the receiver's IF offsets with the LO running were 38.6 and 23.7 mV in
   sigma (I and Q, 20 seeds at tt, schematic, from offset decks of the receiver alone with RFIN
   in 50 Ω, run outside the benches), against a code step of
   about 34 mV at the IF, and the engine stopped 2 to 7 codes from the null (19.5 to 23.0 dB at
   calcore's codes). The kit draws npn13G2 mismatch as a 10 % area factor whatever Nx, so the
   quad's switching offset and the bbamp's npn stages could shrink only through less current or
   a MOS stage. Four attempts were run.

   - A resonant LO feed (0.3 nH from each LO base node to the bypassed bias node, 33 Ω base
     resistors) stepped the LO at the quad bases up about three times. With half the quad
     current, loads of 16 times the area and an nMOS bbamp the offsets fell to 2.8 and 3.9 mV,
     but the calibration bench stopped at 0.4 ns at fast_hot with the time step collapsed in the
     mixer's RF pair and the LNA, under gear as well. The larger LO swing at the quad emitters,
     coupled through the fold capacitors, pulls the RF pair's collector down to its base under
     the uncancelled leakage. As one 0.6 nH inductor across the bases the same feed failed the
     power bench's operating point under KLU.
   - A 0.15 nH feed ran (9.2 and 7.6 mV), but without the base resistors that make the LO lag
     track the RF path the demodulated axes turned 7.7° from tt at fast_hot (3.1° before), and
     the calibration bench ended at (99, 112) with 22.5 dB there. A third of the quad current
     instead of half gave 4.8 and 4.1 mV and a P1dB of -28.3 dBm.
   - The 0.3 nH feed with the base resistors restored held the axes within +4.4° and -1.9° and
     gave 6.3 and 4.8 mV, but the p1db and start-up benches stopped at fast_hot and the power
     bench's operating point failed at slow_cold.
   - The LO feed as before, half the quad current, the larger loads and the MOS bbamp, whose
     mirror devices are thick oxide, give 13.0 and 8.7 mV, 23.7 V/V of gain and every block row
     as before. The calibration bench reads 33.3, 29.1 and 28.9 dB at the same codes as the old
     receiver. This is the receiver now drawn. The mismatch run reads 22.6 to 30.0 dB at calcore's
     codes in the clean-clone run of commit 78bc77a, with samples 2, 6 and 7 below 25 dB, so the
     row stays unmet.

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

Drawing script of dac7
   Magic's Tcl has no lsequence, so the first drawing script stopped at its first loop. A small
   range procedure in layout/prims.tcl stands in for it. The settling bench of dac7 first printed
   its LSB in volts under a millivolt name, and now scales it.

Extracted dac7 in the whole circuit
   With the main configuration simulating dac7 from its extracted layout, the calibration bench
   passed 36 CPU minutes a run without finishing, against about 24 on the schematic, and the
   residual bench's deck of 24 codes took 2.5 minutes instead of 50 s. Magic's extraction gives
   every gate finger a PSP instance of its own, about five times the devices of the schematic,
   whose multi-finger devices are one instance each. The main configuration simulates dac7's
   schematic until the extracted fingers are merged, and the DAC routes' wire load sits in the
   canceller netlist.

Reach bench too long
   764 codes at 0.75 s each took 4 min 49 s. The edges are now walked every 8th code, each code
   from its operating point with a 0.25 ns record.

Rail-tracked R-2R ladder
   A first version of the third map moved the DAC ladder's ground with the threshold. The ladder's
   rail current changes by up to 0.45 mA per volt of span with the code, so that rail needed under
   10 Ω at nanosecond speed. The tracking moved to the terminations' source rail VS, which carries
   no DC current.

Offset current over the corners
   A pMOS diode set the gate offset current from VDD - Vsg, which moved ±27 % over the corners.
   An OTA now holds 7/12 of VDD across an rppd for it.

Reach bench under gmin stepping
   The operating point of every code stepped gmin, 0.27 s a code and up to 159 s a corner.
   Nodesets on the bias rails cut it to 0.07 s a code. A looser reltol of 6e-3 showed a false
   step of 0.0071 at fast_hot, so the bench keeps 3e-3.

Third map, first cut: linearity
   Three nMOS segments a termination, with the lowest one driven through 15 kΩ from the DAC,
   reached 0.298, 0.299 and 0.282 (tt, slow_cold, fast_hot) with 0.0066 a code, but moved
   |Γin| by 0.96, 2.83 and 0.87 dB and 4.0°, 6.9° and 2.7° from -20 to 0 dBm. At code (0,0) the
   lowest segment sat near threshold, where a ±0.37 V swing raised its conductance by about 20 %,
   and at (64,64) the next segment sat near threshold while the lowest one compressed (3 % at
   0.11 V and 6 % at 0.17 V at L = 0.13 µm). Every channel is now off at code 0 with margin, and
   at (64,64) off or behind a series rppd that takes most of the swing.

Resistive gate dividers
   Dividers of about 10 kΩ Thevenin from the DAC output to each gate loaded the DAC's 2 kΩ output
   to about 55 % of its span, and the AC reach fell to 0.176. Ballasted segments now take a
   level shift from a 10 µA pMOS unit into an rppd (slope one), and the upper segments take taps
   of a 40 kΩ string.

Slope below one on the ballasted gates
   With divider slopes below one the ballasted gates reached only 0.65 to 0.75 V at code 64, and
   |Γin(64,64)| moved 1.27 dB at tt and 1.79 dB and 5.2° at fast_hot. The unity-slope level
   shift mended it.

Upper segments on the shared source rail
   To be off at code 64 with the source at VS the upper segments needed a gate slope near 0.6 and
   were too weak at code 127. They now sit behind a 5 pF DC block on their own rail VSU, at 0.60
   of VDD. At 0.55 of VDD the first of them conducted near threshold at the centre code and
   (64,64) moved 0.63 dB and 2.1°.

Reflector step, third attempt
   The third attempt at the reflector_step row is the map with ballasted and coupled segments
   above. It meets both linearity rows at every corner (0.12 dB and 1.1° at most at the locked
   corners, 0.16 dB and 1.4° at the crossed ones), but steps 0.0087, 0.0090 and 0.0085 a code at
   tt, slow_cold and fast_hot. The largest step in each band of 16 codes, on the line through
   the centre, inside \|Γin\| <= 0.28 (a dash where no step of the band lies inside):

   ============  =====  =====  =====  =====  =====  =====  =======  =======
   Line          0-15   16-31  32-47  48-63  64-79  80-95  96-111   112-126
   ============  =====  =====  =====  =====  =====  =====  =======  =======
   tt, I         -      .0054  .0074  .0068  .0049  .0086  .0087    .0065
   tt, Q         -      .0049  .0071  .0064  .0046  .0081  .0083    .0059
   slow_cold, I  -      .0045  .0072  .0069  .0050  .0088  .0090    .0065
   slow_cold, Q  -      -      .0067  .0064  .0046  .0085  .0087    .0061
   fast_hot, I   -      .0059  .0075  .0067  .0051  .0084  .0085    .0063
   fast_hot, Q   -      .0060  .0074  .0064  .0047  .0077  .0078    .0054
   ============  =====  =====  =====  =====  =====  =====  =======  =======

   The linearity rows need every channel off with margin at code 0, under a ±0.37 V swing, and
   off or ballast-dominated at the centre. That leaves about 20 dead codes at the bottom and about
   12 around the centre, so the remaining codes take larger steps. A hybrid that ends its
   terminations in about 20 Ω would shrink both dead zones to 0.63 of their size, which is the
   lever left for this row.

Reach of the third map
   The same map reaches 0.278, 0.274 and 0.269 (tt, slow_cold, fast_hot), against 0.28, and 0.244
   to 0.272 at the crossed corners. The ballasted segments' drain capacitance vanishes as their
   channels form, which bends the code-0 end of each line by about 35°, and the I = 127 and Q = 0
   edges fall short. Tuning sweeps traded the bend against the radius. A ballast on the source
   side cut the bend to about 12° in an own AC study, but needs the shunt inductors retuned.

Gate settling of the third map
   The 40 kΩ tap string carries the upper segments' gate capacitance behind the DAC's 2 kΩ, so a
   full-scale step settles to half an LSB in 5.6 to 9.0 ns at tt, against about 2.2 ns, while a
   63 to 64 step takes 0.3 to 2.0 ns. A lower-impedance DAC or a level shift of its own for each
   gate is the lever.

Chain settling at a quarter of the gate drive's impedance
   The strings, level resistors and level currents were scaled alone first. At a fifth of their
   impedance the DAC's 2 kΩ divided against the smaller string, GI moved by +130 mV at code 0 and
   -105 mV at code 127, and a whole-circuit deck with static codes in place of the engine still
   took 4.04 ns at tt. Scaling dac7 with them (0.5 kΩ units 4 µm wide, every switch four times as
   wide, which holds its DNL at -0.24) keeps every gate level within 1 mV. The level sources
   became 16/0.5 µm with refbias's mirror at the same length, and Cbp grew to 5.4 pF, because the
   level sources' drains kicked VBP when they stepped. On the schematics the calibration bench
   then settled in 3.08, 3.40 and 2.72 ns (tt, slow_cold, fast_hot), and the reach fell to 0.275,
   0.275 and 0.264, because dac7's lower resistance damps the gates of a termination at code 0,
   which still swing at 24 GHz. At a third of the impedance the loss is a third smaller, but the
   chain takes 3.83 ns at slow_cold. The change is not taken yet, because dac7 and the gate
   networks would have to be drawn again, so chain_settling stays at 4.56 ns.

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

First decision at slow_hot
   At mos_ss, 85 °C and 1.14 V the comparator bench gave 20.8 ns, because the I comparator's
   first decision, from the operating point, left its output set for one cycle, and the bench
   measured the next one from that state. The operating point holds the latch at its metastable
   balance, which a chip never sees, and every later decision there took 0.65 to 0.89 ns. The
   bench now measures from the fourth and fifth edges, after a settled decision of the other sign.

Whole circuit
-------------

Mismatch run at the best codes
   The residual bench once chose each phase's codes in a mismatch sample from the canceller's
   code table alone, so its mismatch figure (33.8 dB at worst) was the best code's and never saw
   the receiver. With the receiver's and comparators' offsets of each sample, the codes that
   calcore reaches gave 19.5 to 23.0 dB on the same circuit. The bench now runs calcore on each
   sample's predicted IF signs and judges the leakage at the codes it reaches.

IF records too short for the MOS bbamp
   With the MOS bbamp the mismatch run's 2 ns IF records, averaged from 1.5 ns, left the IF model
   11 to 15.5 mV off the leakage runs in six of eight samples, more than a code step, so the
   bench refused their codes. The IF settles behind the pair's gate capacitance. The records are
   now 4 ns, averaged from 3 ns, and the model holds within 4.2 mV.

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
   The whole circuit took about 8 s of CPU for each nanosecond at 24 GHz under gear at a 1.25 ps
   ceiling, 43 minutes for a 340 ns run at tt. Most of it is the PSP model, evaluated about 4.3
   times a time point. Trapezoidal steps halve the points, but they collapsed in the LNA at three
   places, each mended separately:

   - XSPICE cuts trtol to 1 in a deck that holds A devices, which held the steps well below their
     ceiling. ``set xtrtol=7`` in the control section restores it and saves 29 % of the points.
   - At the reset source's breakpoint (3.33 ps, tt, 5.1 ns) the step collapsed in the LNA's input
     device. The clock and reset sources now have tanh edges and no breakpoints.
   - Under the full leakage at the start (3.33 ps, fast_hot, 5.18 ns) the same device rang. A
     slightly damped trapezoidal rule (xmu of 0.49) cut the rejected steps from 42 to 4.
   - At one I code change 122.8 ns into the run (2.5 ps, tt and slow_cold) the step collapsed in
     the LNA, and no option tried (minbreak, xmu, bridge edges, the d_cosim delay) moved it. The
     first folded bbamp did not change it either, so saturation was not its cause. A 3.33 ps
     ceiling passes it. The hazard stays open, and each run is checked for a time step failure.

   - After the LNA's cascode was rebuilt with a two-finger device, the step collapsed in that
     device at 3.1 ns at fast_hot, and the sign-off run failed on it. An xmu of 0.45 passed it.
     With the LNA's lower-Q loads and a reltol of 2e-3 it collapsed again at 0.25 ns, and at
     0.96 ns with the default reltol. An xmu of 0.40 passes every corner.

   At 3.33 ps with KLU a whole run took 1414 to 1906 CPU s on a loaded machine, where the power
   bench ran 1.6 times slower than in the sign-off run.

Residual bench under mismatch
   ngspice draws each mismatch value in the order in which instances expand. The code table's
   deck held the canceller alone and the leakage deck put the receiver first, so in sample 2 code
   (32,49) reflected (-0.2238, -0.0199) in the circuit against (-0.2218, +0.0002) in the table,
   0.020 apart, which was the whole of the 19.6 dB. The canceller is now the first mismatched
   instance in every deck, and the two agree within 0.0009.

Residual targets at a 2.5 ps step
   At a 2.5 ps step the ideal targets lie 0.006 to 0.019 from the null of the board as simulated,
   which alone would leave about 21 dB. The bench takes its targets from the simulated board.

Residual search stalled by a dead zone
   With the third map the local fits put phase 90 at codes (106,6), 0.019 from its target, and
   the residual there was 22.7 dB at tt. The map does not move below about code 20, so the fit
   saw no slope and stalled. A pattern walk from the nearest code, with steps from 16 codes down
   to 1, now follows each phase still 0.005 or more off its target, and phase 90 ends 0.004 off
   with 36.5 dB.

Singular matrix in a mismatch sample
   In mismatch sample 7 the operating point of some codes warned of a singular matrix at a DAC
   node, and ngspice solved it by gmin stepping. The bench took any such warning as a failed run.
   It now fails only where no stepping completed after the warning.

Step ceiling of the axis deck
   Two variables of the axis-angle deck shared a name, which set its step ceiling to 6 s, and the
   run stopped with a time step too small. The variable was renamed.

Extracted dac7 in the whole circuit
   Magic's extraction gives every gate finger a PSP instance of its own, 147 instances against
   the schematic's 53, and with it the calibration bench ran past 36 CPU minutes. layout/extract.tcl
   now writes each run of parallel fingers as one instance with a multiplier. Split back into
   single fingers the netlist settles exactly as before (0.922 ns in the dac7 bench both ways).
   Its first netlist kept the capacitance of the rppd bodies, nodes that touch no device, and the
   operating point of the residual bench was singular at one of them. Those capacitors are
   dropped. It also left the kit's wrapper at its default pre_layout of 1, and the DAC settled in
   0.92 ns against the 0.71 ns of signoff's own extraction. With every MOS marked pre_layout=0,
   as signoff's extraction writes it, the two agree within 0.02 ns at every corner.

Parasitics of the drawn reflector
   With the extracted reflector in place of its schematic, the reach bench gave 0.051 instead of
   0.277 at tt and a centre of 0.175 instead of 0.108. A small-signal map of eleven codes showed
   that the devices alone follow the schematic within 0.03 and that the parasitic capacitance
   does the damage. Each shunt node carried 87 fF (I) and 99 fF (Q). Of that, 39 and 49 fF to
   VSU are the coupling between the source and drain contact columns of the shunt fingers, about
   0.35 fF a finger, and 38 fF to the substrate come mostly from the bottom plates of CcI and
   CcQ. Cblk's bottom plate put 28.6 fF on N1.

   CcI and CcQ were cut from 58 to 40 µm (5 to 2.4 pF), which leaves 71 and 83 fF on the shunt
   nodes. Cg1 went from 5.88 to 3.72 µm to take Cblk's bottom plate, Cm1, Cg3 and Cm2 were set on
   the extraction to 9.45, 8.24 and 8.57 µm, and the shunt inductors went from 1100 and 550 pH to
   330 and 260 pH. The extracted reflector then reaches 0.251 at tt. The shunt inductors can only
   tune the extra capacitance out at a lower inductance, whose loss at a Q of 15 shrinks the map,
   and the finger coupling comes with the contacted pitch, so the reach stays below the
   schematic's, and the residual bench finds no code for the antenna phases 90, 135 and 180.
   A set with Cg3 at 9.00 µm and Cg1 at 3.30 µm raised the reflection at code 127 by about 0.04
   and reached 0.007 less, and was not taken.

Reach of the drawn reflector, fourth attempt
   An AC analysis of the extracted reflector at 24.125 GHz, and a nodal model of the hybrid
   around each termination's admittance measured on the extraction, split the missing reach in
   three. The hybrid and the 45° line with their Q = 15 windings pass about 0.8 of the wave after
   two passes, which costs about a fifth of the reach. Each ballasted segment had its rppd
   between the port and its drain, so at code 0 the off drain capacitance sat behind 120 or 70 Ω
   and the termination's conductance there was 0.14 of the port's instead of about 0.03. CcI's
   2.7 Ω of reactance bent the code-127 end of each line.

   Each ballast now runs from its segment's source to VS, with the drain on the port. Moving it
   alone gave no reach, because the code-0 end then had range to spare and the code-127 end did
   not, so CcI and CcQ went from 40 to 60 µm (5.4 pF), MI5 from 60 to 90 fingers and MQ5 from 88
   to 132. The terminations then span a conductance of 0.03 to about 6 of the port's at every
   corner. The hybrid was refitted on the extraction for the smallest small-signal reach of the
   three corners, with the isolated port's rppd among the variables, and ends at 27.5 Ω, about
   0.01 of reach more than 50 Ω with these lossy windings. At 66 µm Cblk's top plate coupled 2 fF
   from each port to REFL, so it stays at 52 µm. Flipping CcI's bottom plate to the port side
   was studied and gave no reach once CcI had grown, so it was not drawn. A lumped branch-line
   hybrid, whose ports take about 2.4 of the port's susceptance and would need no tuning
   inductors, was fitted in the same nodal model and reached only 0.15 to 0.19, with its axes at
   71° to 106° apart over the corners, so it was dropped. The values of that search,
   418 pH at k = 0.655 for the windings, 277 pH for the line and 260 and 170 pH for the tuning
   inductors, came from the reach bench's own edge codes at a warped carrier and were fitted
   again later (Reach at a warped carrier).

   In the sign-off run of commit 396ed36 the reach bench gave 0.290, 0.288 and 0.286 (tt,
   slow_cold, fast_hot) and \|Γin(64,64)\| 0.137, 0.158 and 0.120, with linearity at 0.12 dB and
   0.52° at most. The price is the step, 0.0094 to 0.0105 against 0.0076 to 0.0085 before.

Reach at a warped carrier
   The reach bench once fitted the last three periods of a 0.225 ns transient at a 2.5 ps
   trapezoidal ceiling. At that step the trapezoidal rule maps 24.125 GHz to tan(πfh)/(πh) =
   24.42 GHz, and the hybrid had been fitted on that bench, so it was tuned for the warped carrier.
   An AC analysis at 24.125 GHz of the extracted reflector and both dac7 gave a reach of 0.2769 at
   fast_hot against the limit of 0.28, and 0.2885 at 24.42 GHz. The bench now solves an AC
   analysis at 24.125 GHz at every code of its walk, and on that netlist it read 0.2906, 0.2859
   and 0.2766 at tt, slow_cold and fast_hot (`signoff sim` of the reach bench at each corner).
   The first refit held: the windings, the line and both tuning inductors were fitted again at
   the true carrier from each code's impedance matrix at the reflector's nodes, with the layout
   unchanged (415 pH at k = 0.668, 281 pH, 268 and 168 pH). The reach bench then gave 0.2927,
   0.2907 and 0.2912, the step 0.0104, 0.0111 and 0.0097 (within 1.2 % of the new bench's figure
   on the old network), the centre 0.132, 0.154 and 0.115, the linearity bench 0.119 dB and 0.54°
   at worst, and the calibration bench with the old receiver 33.3, 29.1 and 28.9 dB.

Loop phase at a warped carrier
   The residual bench took trapezoidal steps at a 3.33 ps ceiling and the calibration bench at
   4 ps, damped by an xmu of 0.40, so they ran the carrier as a circuit would at 24.65 and about
   24.9 GHz. The board coupler's lumped quarter-wave sections, the hybrid, the 45° line and the
   receiver's tuned stages turned the loop phase by about 16° there. The LO phase, 32.5° on LOQP,
   had been set at tt on the residual bench's axis deck at 3.33 ps, and both benches judged the
   main job on the same warped carrier, so they agreed with it. In `signoff sim` runs of the
   benches of commit 43f8598 (1 ps ceiling, 0.19 % warp), with the old LO, the extracted
   reflector and dac7 and the other blocks from schematics, the same LO gave axis angles of 24.8°, 9.3° and 38.7° at tt, slow_cold and
   fast_hot against 30°, and at calcore's codes 28.5, 31.3 and 24.75 dB (fast_hot at antenna
   phase 225°) against 25 dB. At fast_hot the calibration bench ran its codes to (0, 0) with
   LOCKED low, at -8.3 dB. From 1 to 0.5 ps the axis deck moved by 1.2° at most and the
   canceller's reflection at seven codes by 0.0043. Both benches now take 1 ps, and the LO phase was chosen again on the
   axis deck at 1 ps over the three corners: at 47.5° on LOQP the largest angle is smallest. The
   clean-clone run of commit 67a499d gives axis angles of 9.8°, 23.4° and 23.7°, 28.4, 28.9 and
   28.7 dB at calcore's codes, 23.1 dB at worst in the mismatch run (22.6 dB before), and lock
   after 22, 17 and 17 cycles with 34.2, 28.9 and 29.2 dB in the calibration bench. The
   comparator input settles in 4.67 ns at worst, 4.63 ns before.

   - At 1 ps with the old LO the damped rule of the calibration bench stopped at tt and
     fast_hot, 0.2 ns after a CLK rising edge (252.8 and 242.8 ns), with a time step too small
     in the bias cell's Q3, the start-up sense, which sits in deep saturation with 6 mV from
     collector to emitter. slow_cold ran through. The undamped rule runs through at every corner, and the bench takes it; the
     damping would also move the reactances by 0.17 %. The bias cell itself is not changed.
   - At 1 ps each code of the residual bench measured with the carrier costs about 2.2 CPU s, so
     its code search now runs on AC analyses at the carrier, and only the codes that decide each
     phase are measured with the carrier. The difference between the two tables corrects the
     others; leaving codes out in turn, a plane through the nearest differences found them again
     within 0.0003.

Stale refbias netlist in a work tree
   The benches of the final search and several bench runs of the fourth map were run in a work
   tree whose build/netlist/refbias.spice came from an earlier experiment with another replica
   pMOS, because `signoff sim` reads the netlists without rebuilding them. VBP came out 14 mV
   lower, the level-shifted gates 36 to 47 mV higher, and the reach bench gave 0.288, 0.285 and
   0.289 and \|Γin(64,64)\| 0.119, 0.136 and 0.106, against the clean clone's 0.290, 0.288, 0.286
   and 0.137, 0.158, 0.120. Every figure in the documents comes from the clean-clone run. A work
   tree must be rebuilt with `make all` before its benches are run.

Reach plot read from the wrong columns
   doc/plots.tcl plotted columns 3 and 4 of the reach walk, written when the walk had four columns.
   Since the walk gained its kind column, the plot showed code kind against the real part. It now
   reads columns 4 and 5.

Drawing the fourth map
   With Cm2 cut to 4.4 µm its top plate no longer reached the TopMetal1 join to the through port,
   and LVS found THRU one MIM plate short, so the join now rises from the plate's middle. With Cg3
   at 10.4 µm the N1 risers came 0.9 µm from Cblk's top plate (TM1.b), so Cblk's height now
   follows the tallest small capacitor. The window of the reflector's own row was moved to the
   refitted cell before the last search changed the inductors, and the first clean-clone run
   found the code-127 reflection at 0.360 at fast_hot, below it. The window now brackets the
   final 0.360 to 0.451.

Local fit on the edge of the code square
   With the drawn reflector the fit of phase 135 was clamped at I code 127, so every code of its
   cell had the same I code, and the bench stopped on a singular fit. A cell with one code on
   either axis now takes every code that the phase has measured.

Operating points solved by source stepping
   With the extracted cells every operating point of the residual bench needs gmin stepping, and
   in mismatch sample 2 one needed source stepping. ngspice wrote its note about a hundred lines
   later, among the resistor model's debug lines, so the bench took the run as failed. It now
   looks for a completed stepping anywhere after the warning, up to an aborted analysis.

Calibration at the drawn reflector's farthest phase
   With the drawn reflector the target farthest from Γin(64,64) moved from 194° to 205°, and the
   calibration bench runs there. LOCKED was still low at the end of the 32-cycle record at tt and
   fast_hot, with the codes 4 to 6 codes off and the residual at 15.8 to 16.3 dB, and rose after
   29 cycles at slow_cold. At 194° the same tree locks at tt in 29 cycles with 22.7 dB. The sign
   loops circle the target, and the per-axis holds are either taken off target or not both taken,
   which is the engine's fault of design review R23 and R24. Its rework is the fix. With the
   fourth map the bench runs at 214°, and the same engine locks after 18, 18 and 16 cycles (tt,
   slow_cold, fast_hot) with 30.0, 25.7 and 30.8 dB. The per-axis holds remain, so R23's fault
   of drift followed one way only remains too.

Drawing the reflector
   The first cuts of layout/reflector.tcl failed DRC or LVS in these ways, each mended in the
   script: VS and VSU shorted where their source buses overlapped in the 1.2 µm gap between MI2
   and MI1, so each bus now extends at its outer end only; the pMOS source columns stopped 0.1 µm
   short of the n-tap rail, which left four sources open, so they now reach it; metal1 gate bars
   ended on the centre of their end contacts (M1.c1), so they extend 0.15 µm further; a via3 sat
   at the end of the VSS metal4 riser (M4.c1), so the riser extends 0.3 µm; lengths such as
   41.269 µm lay off the 5 nm grid (Rppd.d and the EXTBlock markers), so every length is snapped
   before drawing; two GI stubs on metal2 came 0.46 µm apart (M2.b), so the stub check covers one
   net too; the N1 strips on TopMetal1 came 1.0 µm from Cblk's top plate (TM1.b), so Cblk moved up.

