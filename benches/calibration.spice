calibration of the whole circuit with its engine
.param antenna_phase=214

.include "$ROOT/spice/receiver.spice"
.include "$ROOT/spice/canceller.spice"
.include "$ROOT/spice/sutleakcal.spice"
.include "$ROOT/benches/models/transmitter.spice"
.include "$ROOT/benches/models/coupler.spice"
.include "$ROOT/benches/models/antenna.spice"
.include "$ROOT/benches/models/lo.spice"
.include "$ROOT/benches/models/clock.spice"

.param release=5n

* Trapezoidal steps with KLU at a 1 ps ceiling, as in every deck of the residual bench, whose
* head gives what the step does to the carrier. The rule is not damped, because a damped one
* moves the reactances by another 0.17 %. A reltol of 2e-3 holds every step at the ceiling. The
* record ends 32 cycles after the release, the settling row's limit.
.option method=trap klu reltol=2e-3

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* board
Xtx tx 0 transmitter
Xcoupler tx ant refl rfin 0 coupler
Xantenna ant 0 antenna phase={antenna_phase}

* uncancelled reference, REFL and RFIN ended in 50 ohm
Xtx_ref tx_ref 0 transmitter
Xcoupler_ref tx_ref ant_ref refl_ref rfin_ref 0 coupler
Xantenna_ref ant_ref 0 antenna phase={antenna_phase}
Rrefl_ref refl_ref 0 50
Rrfin_ref rfin_ref 0 50

* LO, clock and reset
Xlo loip loin loqp loqn 0 lo_source
Xclock clk 0 smooth_clock vhigh={vdd}
Xreset rst_n 0 smooth_reset vhigh={vdd} release={release}

Xdut rfin refl loip loin loqp loqn ifip ifin ifqp ifqn clk rst_n locked vcc vdd 0 sutleakcal

* IF loads off the block
Cifip ifip 0 0.5p
Cifin ifin 0 0.5p
Cifqp ifqp 0 0.5p
Cifqn ifqn 0 0.5p

.control
* Restore the truncation tolerance, because XSPICE cuts trtol to 1 when a deck holds A devices,
* which holds the steps well below their ceiling and costs a third more CPU
set xtrtol=7

save v(clk) v(rst_n) v(xdut.bias_ok) v(locked) v(ifip) v(ifin) v(xcoupler.e4) v(xcoupler_ref.e4) v(xdut.di0) v(xdut.di1) v(xdut.di2) v(xdut.di3) v(xdut.di4) v(xdut.di5) v(xdut.di6) v(xdut.dq0) v(xdut.dq1) v(xdut.dq2) v(xdut.dq3) v(xdut.dq4) v(xdut.dq5) v(xdut.dq6)
tran 1p 325n 0 1p
let ifi = v(ifip) - v(ifin)
let codei = (v(xdut.di0) gt 0.6) + 2*(v(xdut.di1) gt 0.6) + 4*(v(xdut.di2) gt 0.6) + 8*(v(xdut.di3) gt 0.6) + 16*(v(xdut.di4) gt 0.6) + 32*(v(xdut.di5) gt 0.6) + 64*(v(xdut.di6) gt 0.6)
let codeq = (v(xdut.dq0) gt 0.6) + 2*(v(xdut.dq1) gt 0.6) + 4*(v(xdut.dq2) gt 0.6) + 8*(v(xdut.dq3) gt 0.6) + 16*(v(xdut.dq4) gt 0.6) + 32*(v(xdut.dq5) gt 0.6) + 64*(v(xdut.dq6) gt 0.6)
set wr_singlescale
set wr_vecnames
wrdata calibration.data v(clk) v(rst_n) v(xdut.bias_ok) v(locked) ifi codei codeq v(xcoupler.e4) v(xcoupler_ref.e4)
.endc
.end
