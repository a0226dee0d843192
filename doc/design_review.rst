Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who got only
the specification and the plan. They worked concrete cases by hand and with small sign-only models
of the engine, and ran no circuit simulation. Every fix below is in the architecture. The last
column names the test or run that covers each finding, or says that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - ngspice devices are silent, so at a fixed code a comparator always gives the same sign. With
       the target at 70.4 codes a rule of two equal decisions limit-cycles 70, 71, 70 and never holds.
     - high
     - An axis holds when its decision reverses right after a one-code step, and moves again when
       the decision at its held code changes sign. LOCKED is asserted while both axes hold.
     - calcore testbench, held comparator input case; calibration bench, settle_cycles
   * - R2
     - At a 30° axis angle a plain binary search takes a wrong first step and ends 27 codes off,
       and 21 % of phases miss 25 dB at cycle 32. A target past code 127 wraps to 0.
     - high
     - I code on the rising edge and Q code on the falling edge, redundant steps of 32, 24, 18, 13,
       9, 6, 4, 3, 2, 1 and 1, saturating codes, AM-to-PM at most 20° at -18 dBm.
     - calcore testbench, 360 phases at ±30°; p1db bench, am_pm_deg; the model over 360 phases is
       not built yet
   * - R3
     - A linear R-2R voltage on a triode gate steps Γin by 0.015 to 0.05 a code. A target at
       (-0.177, -0.177) is left 0.0166 off, 23.6 dB of cancellation.
     - high
     - A code-to-conductance map close to geometric, about 4 % a code.
     - reach bench, step_max, own row at most 0.006
   * - R4
     - With the code square centred on Γ = 0, \|Γin(64,64)\| is about 0.005, and 0.5 dB or 3° allow
       only 0.0002 to 0.0012 of change against 0.008 to 0.02 from a triode at 0 dBm.
     - high
     - The geometric map puts (64,64) near 27 Ω in strong inversion, at \|Γin\| of about 0.15.
     - reach bench, centre_gamma, own row at least 0.1; linearity bench
   * - R5
     - A 30 dB board coupler adds 0.068 to the target, which then needs 0.319 against a reach of
       0.28, and a target past the last code wraps.
     - high
     - The board coupler isolates at least 40 dB at 24.125 GHz, an application condition. The
       bench coupler has exactly 40 dB along a DAC axis. Codes saturate.
     - residual bench with the 40 dB coupler at eight phases; calcore testbench, target beyond
       code 127
   * - R6
     - A sign loop ending a full step off on each axis and the comparator's 15 mV at 3σ overran the
       error allowed in Γrefl (0.018 against 0.0103 to 0.014).
     - high
     - Quantization 0.0085 (step at most 0.006) and offsets 0.0044 (0.65 mV at RFIN), comparator σ
       at most 2 mV, gain 26 dB ±2.
     - residual bench at every corner and over the mismatch run; the offsets from block runs come
       with the model, not built yet
   * - R7
     - Block compression budgets cascaded to a receiver P1dB of -25.5 to -28.5 dBm.
     - high
     - Each stage budgeted at maximum gain, cascade at least -23 dBm.
     - p1db bench at every corner
   * - R8
     - The analog chain settled to 1 % in 4.8 to 6 ns, too slow for a decision half a cycle after a
       code change.
     - high
     - dac7 to ½ LSB in 2.2 ns, bbamp at least 350 MHz into its load, chain at most 4 ns.
     - calibration bench, settle_ns, own row at most 4 ns
   * - R9
     - With VCC ramping over 100 µs and RST_N released early, every search decision comes from a
       dead receiver and LOCKED rises at the wrong codes. RST_N's release races CLK.
     - high
     - BIAS_OK from the bias cell in the VDD domain, a two-flop synchroniser on RST_N's release,
       codes held at (64,64) with LOCKED low until both.
     - calcore testbench, early RST_N and late BIAS_OK; startup bench, bias_ok_ns
   * - R10
     - The planned runs took 189 CPU minutes, and a fault written as a bare "spec" reruns every row.
     - medium
     - Calibration at most 12 and residual at most 5 CPU minutes a run, each fault aimed at one
       short row at one corner or at a check that does not simulate.
     - CPU times in the datasheet; the faults are not built yet

The reach at the MIM corners was not among the findings but is known from the plan's own analysis.
A Q-15 lumped hybrid with ideal terminations reaches only 0.24 to 0.26 there, so it is the first
row expected to need recorded attempts.

Changed calibration engine
--------------------------

The engine was changed while it was built, so the change was reviewed the same way by a reviewer
who read only the specification and the changed plan, and who worked its cases in a sign model of
its own. The search now has thirteen steps (32, 26, 21, 17, 13, 10, 8, 6, 4, 3, 2, 1 and 1), BIAS_OK
has a synchroniser of its own, an axis at 0 or 127 that is pushed outward in tracking counts as
holding, and during the first 8 tracking cycles a move of the other axis releases a hold.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - After the 8-cycle window a held axis is only released by a change of sign. At +30°, phase
       270°, target (60.43, 105.83) and 0.006 a code, I holds at 62 on a decision that still saw
       Q at 106, Q then moves to 104, and I stays 2.41 codes off (24.8 dB before offsets). With
       20° of AM-to-PM one phase locks only after 43.5 cycles, 13.4 codes off.
     - high
     - Not made yet. The reviewer's proposal (a held axis steps one code and returns, one axis at
       a time, with no time limit) was not validated, and removing the window alone made 60 % of
       phases dither without locking.
     - calcore testbench, final error at most 2 codes at every phase; 40 phases miss it and are
       listed in tests/known_misses
   * - R12
     - LOCKED rose for half a cycle when both holds met on one edge and the Q hold dropped on the
       next, once Q saw the I move. At +30°, phase 3°, a settle count from the first rise read 16
       instead of 25 cycles, in 57 to 62 of 360 phases a sweep.
     - medium
     - LOCKED is asserted only after both holds were seen high on a rising and a falling edge. The
       worst settle is now 28 cycles in the sign model.
     - calcore testbench, R2 sweeps, settle from the last rise of LOCKED
   * - R13
     - A BIAS_OK drop after lock was not said to restart the search, and one-code tracking from
       (64,64) to (18.7, 61.8) would take at least 46 cycles.
     - low
     - The engine already clears codes, steps, holds and counters whenever the synchronised BIAS_OK
       is low.
     - calcore testbench, BIAS_OK lost while locked
   * - R14
     - The calibration bench did not say when its count starts. A count from RST_N with the bias
       still starting would exceed 32 cycles.
     - low
     - The bench starts from an operating point with the bias up, releases RST_N at 5 ns, counts
       from that release, and refuses a run where BIAS_OK is low at the release.
     - calibration bench

The reviewer also noted that one code step is about 17.7 mV at the comparator, not 10 mV, from
0.006 × 0.468 × 316 mV × 26 dB of gain. It changes no decision.

Review after the first circuit
------------------------------

The first circuit was run at the three corners on a clean clone, and its reach bench once more at
two crossed corners. R15 to R20 come from those runs. The changes to the plan that followed (a
third reflector map, the hybrid chosen by its phase, continuous tracking with a HOLD input, and
new bench rules) were then reviewed by a reviewer who read only the specification and the changed
plan, and who worked the cases by hand and in a sign-only model of the engine. R21 to R27 are that
reviewer's findings. R23 replaces the hold rule of R1 and R11, and R24 replaces the quantization
line of R6.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R15
     - The calibration bench ran at an antenna phase of 225°, where the target lies at codes
       (63,68), next to the start at (64,64), so the search hardly moved.
     - high
     - Run at the phase that the model finds slowest, and until the model exists at the phase
       whose target lies farthest from Γin(64,64) at tt. Print how far each axis travelled.
     - The calibration bench runs at an antenna phase of 214°, within a degree of the phase whose
       target lies farthest from the drawn reflector's Γin(64,64) = (-0.095, -0.076) at tt
       (213.2°), and prints how far each axis travelled: at tt the I code moved +31 over a path
       of 145 codes and the Q code +58 over 122 (calibration bench in the sign-off run of commit
       396ed36, extracted reflector and dac7).
   * - R16
     - ngspice draws mismatch in the order in which instances expand, so the residual bench's code
       table (canceller alone) and its leakage runs (receiver first) gave the canceller different
       draws. Code (32,49) of sample 2 reflected (-0.2354, -0.0050) alone and (-0.2358, -0.0238)
       behind the receiver, which was the whole of the 19.6 dB.
     - high
     - Every deck of one sample instantiates the same mismatched devices in the same order.
     - The residual bench puts the canceller first in every deck. Code (32,49) of sample 2 then
       agreed within 0.0009, and over seven of the eight samples of the third map the table
       and the circuit agree within 0.0003 (table_error, residual bench).
   * - R17
     - The passive gate map is nearly linear in conductance and moves with the threshold: 0.0176 a
       code at tt and 0.0212 at mos_ss with cap_bcs at -10 °C, \|Γin(64,64)\| of 0.096 at
       slow_cold, a reach of 0.262 there, and 1.6 dB of change at 0 dBm at fast_hot.
     - high
     - A third map, with graded segments whose turn-on points track the threshold.
     - Third map built: ballasted and DC-coupled segments off at code 0. Reach and linearity
       benches at three corners. Linearity met (0.12 dB and 0.52° at most on the drawn fourth
       map); reflector_step stays unmet at 0.0105 after four recorded attempts, in the pending
       list.
   * - R18
     - The two-inductor lumped hybrid turns its through path by about 8° a pass when every MIM
       capacitor is 10 % high, so the axes turn by about 16° after two passes, and by 51° in all at
       slow_cold.
     - high
     - Choose the hybrid by its two-pass phase over the MIM corners as well as by its reach.
     - Coupled-inductor hybrid. The reflector's axes turn by -9.0°/+8.4° (I) and -11.6°/+11.8°
       (Q) at slow_cold and fast_hot against tt on the third map's schematic, inside ±12°. On the
       drawn fourth map the axis_error row reads 9.4°, 23.7° and 21.4° at tt, slow_cold and
       fast_hot (residual bench in the sign-off run of commit 396ed36).
   * - R19
     - AM-to-PM was measured at -18 dBm, while RFIN reaches about -11 dBm during the search.
     - medium
     - Measure up to -11 dBm, and let the model use the measured curve.
     - The p1db bench steps to -11 dBm, prints am_pm_max_deg (10.2°, 10.0° and 14.8°) and writes
       the curve (tests/p1db.test). The model that uses it is not built yet.
   * - R20
     - The calibration bench took 43 CPU minutes a corner, and the whole CI 295.
     - medium
     - At most 20 CPU minutes a corner, the residual bench at most 5 a run, the whole CI under 180.
     - CPU time of each bench and of the whole CI in the datasheet. Calibration takes about 24
       CPU minutes a run, over its budget and in the pending list, the residual bench 3.3 a run,
       and the clean-clone .ci/run of commit 396ed36 128 CPU minutes in all.
   * - R21
     - A geometric conductance map that is symmetric about the code centre puts Γin(64,64) near
       0.004, where the centre-code linearity row allows only 0.0002 of change. Moving that centre
       to 0.1 needs a conductance ratio of at least 265 and steps of 0.009 or more.
     - high
     - A law uniform in Γin, g = (1 - x)/(1 + x) with x linear in code, and (64,64) at about 0.1 on
       the diagonal.
     - The centre_gamma row: 0.137, 0.158 and 0.120 at tt, slow_cold and fast_hot on the drawn
       fourth map (sign-off run of commit 396ed36), and 0.099 at the crossed ff, bcs, -10 °C
       corner (crossed-reflector in the pending list).
   * - R22
     - The axis-angle sum did not close. The lna was allowed ±10° against ±8° in the sum, its input
       match of -10 dB moves the loop phase by ±4.4° with the antenna phase, the 45° line turns the
       Q axis by 4.7° over the MIM corners, and the board condition named only the LO.
     - medium
     - The lna within ±8° with S11 at -15 dB or better, the 45° line counted in the reflector's
       ±12°, and the board condition stated on the whole loop phase.
     - S11 is a row of the lna_stability bench (lna_input_match, at most -15 dB at the corner's
       temperature): -30.5, -18.6 and -18.3 dB at tt, slow_cold and fast_hot, and -15.3 dB at
       worst in the bench's runs at -10 and 85 °C. The LNA turns by
       -6.2° and +3.9°. The board condition on the loop phase is not written yet.
   * - R23
     - A held axis follows drift in one direction only. Held at 71 after a step from 70, with the
       target moving to 60, its decision stays down and it never moves. With the re-test first
       proposed, at +30° and target (70.3, 50.6) LOCKED rose at cycle 14, fell at 32 and toggled
       every 11 cycles after, 2.2 codes off.
     - high
     - No per-axis holds. Both axes track by sign-sign steps, and LOCKED comes from a window (both
       codes within a few codes over a few cycles).
     - not built yet (the engine)
   * - R24
     - The quantization budget assumed one code per axis, but the two sign loops circle their
       target by 2.0 codes at 30° and 2.4 at 40°, which leaves 24.2 dB at the weakest phase before
       offsets.
     - high
     - Freeze the codes at the rounded mean of each axis's last 8 codes (within 1.6 codes), and
       budget 0.0093 for quantization and 0.0036 for offsets.
     - not built yet (the engine and the model)
   * - R25
     - Nothing stops the engine during a chirp, so a decision near zero steps a code and puts
       about 18 mV on IFI or IFQ in the record.
     - high
     - A synchronised HOLD input that freezes the codes, the engine's state and LOCKED.
     - not built yet (the engine)
   * - R26
     - The loop phase that the sign loops rely on was not given to the user. 2 mm of LO line is
       about 90°, and 4 mm inverts both loops.
     - medium
     - The loop phase, the I/Q order and a tolerance of ±10° as application conditions, with the
       search proved in the model at 40°.
     - not built yet (the model and the datasheet's condition)
   * - R27
     - A 34-cycle bench cannot show that the codes hold if LOCKED may fall after it rises: a lock
       at cycle 27 would be undone at 36.
     - medium
     - LOCKED from a window by cycle 28, HOLD raised at cycle 30, and a bench that fails if LOCKED
       falls between its first rise and HOLD.
     - not built yet (the engine and HOLD)

Review of the fourth reflector map
----------------------------------

The drawn reflector reached 0.248 to 0.254, and the change that recovered it (ballasts on the
source side, wider coupled segments behind larger DC blocks, a 27.5 Ω isolated port and the hybrid
refitted on the extraction) was reviewed by a reviewer who read only the specification and the
changed plan. The reviewer worked the cases by hand, in small decks of the kit's devices and in a
behavioural model of the search, and ran none of the project's benches. R28 to R34 are that
reviewer's findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R28
     - The reach at slow_cold stood 0.001 above its limit on a netlist from before the last refit,
       while the small-signal optimiser and the transient bench disagree by up to 0.016 at
       (64,64). The top-code gate is steep, about 0.0006 of reach a millivolt.
     - high
     - Refit on the final netlist against the reach bench itself at the three corners, and keep a
       margin.
     - The last search ran the reach bench's edge codes at the three corners, in a work tree whose
       refbias netlist was stale (doc/failures.rst). In the sign-off run
       of commit 78bc77a the reach bench, an AC analysis at 24.125 GHz since R35, gives 0.293, 0.291
       and 0.291 at tt, slow_cold and fast_hot. At the crossed corners of commit 396ed36 it falls to 0.237 and 0.263 at 85 °C with the MIMs at their
       largest (crossed-reflector in the pending list).
   * - R29
     - A sign-sign loop one step past its nearest code on both axes is √2 × 0.0102 = 0.0144 off,
       24.8 dB below a 12 dB antenna, before any offset.
     - high
     - Freeze the codes at the rounded mean of the last codes, or choose the better of the two
       dither codes, and bring the step down.
     - The rounded-mean freeze of R24 is not built yet, and reflector_step (0.0111 at worst) is in
       the pending list. The calibration bench's residual is 34.2, 28.9 and 29.2 dB at tt,
       slow_cold and fast_hot (commit 67a499d).
   * - R30
     - The widest segments' gate capacitance grew by half behind an unchanged tap string, so a
       code step settles more slowly and the search may end off target at slow_cold.
     - medium
     - A lower-impedance DAC and gate network, or a follower on the wide gates.
     - chain_settling of the calibration bench: 4.65, 4.63 and 4.67 ns, in the pending list. Both
       codes held after 22, 17 and 17 cycles (commit 67a499d). The quarter-impedance DAC and gate network of
       doc/failures.rst is not taken yet.
   * - R31
     - The bench LO phase is realigned to each revision of the reflector, so the benches never
       test the 30° axis budget.
     - medium
     - Set the LO phase once at tt with its derivation, and measure the angle at every corner.
     - The LO phase is set once (47.5° against the transmitter, where the largest axis error of the
       residual bench's axis deck over the three corners is smallest), and axis_error is a row at
       the three corners: 9.8°, 23.4° and 23.7° (commit 67a499d). The model's proof at ±30° and ±40° is not built yet.
   * - R32
     - \|Γin(64,64)\| was 0.096 at fast_hot, below its own row of 0.1, which thins the
       centre-code linearity margin.
     - medium
     - Hold the centre in the large-signal bench, not only in the small-signal fit.
     - The refit at 24.125 GHz held the centre row in the reach bench itself. The sign-off run of
       commit 78bc77a gives 0.132, 0.154 and 0.115 at tt, slow_cold and fast_hot.
   * - R33
     - The extraction holds no inductance. 20 pH in a termination's return is 3 Ω at 24 GHz, more
       than the 1.6 Ω of the DC block that the change enlarged.
     - low
     - Local decoupling beside each wide segment, and an estimate of the return inductance in the
       extracted bench.
     - Not run. The capacitance-only extraction is the plan's, and this risk is not covered.
   * - R34
     - The stretch row needs 0.0045 of residual, and half a step of 0.0102 on both axes is 0.0072.
     - low
     - As for R29.
     - Not built yet (the model).

Review of the receiver's offset change
--------------------------------------

The mismatch run at calcore's codes showed that the receiver's IF offsets stop the sign searches
several codes off the null. R35, R36 and R43 record faults that runs found. The changed
receiver plan (a stepped-up LO feed, half the quad current, larger loads and an nMOS bbamp) was
then given, with the specification and the plan alone, to a reviewer who ran small ngspice decks
of their own. R37 to R42 are those findings. The resonant LO feed was later dropped
(doc/failures.rst, IF offsets against the code step), so R39 and R40 apply to it only.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R35
     - A 2.5 ps trapezoidal step warped the reach bench's carrier to 24.42 GHz, where the hybrid
       was fitted, so fast_hot reached 0.277 at 24.125 GHz.
     - high
     - AC analysis at the true carrier, and the inductors fitted there.
     - reach bench: 0.293, 0.291, 0.291
   * - R36
     - IF offsets of up to 62 mV, about two code steps, stopped calcore 2 to 7 codes off, while
       the bench judged the table's best code.
     - high
     - Judge calcore's codes, and halve the quad current.
     - mismatch run: 23.1 dB, pending
   * - R37
     - Before the bias starts, sg13_lv_nmos sinks and tail on VCC see about -1.6 V from gate to
       drain, and at full steering the pair and followers see 1.24 to 1.29 V from drain to source.
     - high
     - Thick-oxide devices, or a clamp that holds the IF outputs until BIAS_OK.
     - The mirror diode, tail and sinks are sg13_hv_nmos. The pair and followers stay thin oxide
       and no bench checks their voltages yet (signoff/pending, bbamp-device-voltage).
   * - R38
     - The plan's offset budget of 0.53 mV at RFIN (3σ) is missed, and 15 seeds bound σ loosely.
     - high
     - More gain before the bbamp, or a larger pair, and mean and σ at every corner.
     - The residual bench's mismatch run judges the codes that the offsets give. The RFIN-referred
       budget is not met (13.0 and 8.7 mV of σ at the IF against 23.7 V/V at tt).
   * - R39
     - The resonant LO feed is a series resonance, so each LO pin sees about 4 Ω, and the base
       phase spreads -4.9° to +5.8° over the corners.
     - medium
     - A shunt resistor on each inductor, or the resistive termination.
     - The resistive termination is kept.
   * - R40
     - With the LO stepped up the quad saturates at 1.71 V and -10 °C under the search's overload.
     - medium
     - Lower the quad's base bias, or limit the LO swing.
     - The LO swing is as before. p1db bench at slow_cold.
   * - R41
     - The bbamp's gain (0.6 dB), its largest swing (0.78 V differential) and the gilbert's gain no
       longer match the plan's block rows, and the VCC current at fast_hot exceeds their sum.
     - medium
     - Restate the block rows, or enlarge the bbamp's tail current or load.
     - Not done. The receiver's gain and P1dB rows are met (p1db bench), and the IF swing that the
       radar's baseband can use is not checked.
   * - R42
     - The gilbert's output pole falls to about 390 MHz behind the MOS pair's gate capacitance, and
       the receiver's -3 dB point lies near the plan's 350 MHz.
     - low
     - A shorter input pair.
     - Not done. chain_settling of the calibration bench, in signoff/pending.
   * - R43
     - Benches at 3.33 and 4 ps steps warped the carrier; the LO phase set there left 38.7° axis
       error and 24.75 dB at fast_hot.
     - high
     - 1 ps steps, LO at 47.5°.
     - axis_error, residual and calibration rows.
