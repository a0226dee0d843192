supply power of the whole circuit
.include "$ROOT/spice/receiver.spice"
.include "$ROOT/spice/canceller.spice"
.include "$ROOT/spice/sutleakcal.spice"
.include "$ROOT/benches/models/transmitter.spice"
.include "$ROOT/benches/models/coupler.spice"
.include "$ROOT/benches/models/antenna.spice"
.include "$ROOT/benches/models/lo.spice"
.include "$ROOT/benches/models/clock.spice"
* Trapezoidal steps as in the calibration bench, at a third of its CPU under gear
.option method=trap klu xmu=0.40 reltol=3e-3

* supplies
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* board
Xtx tx 0 transmitter
Xcoupler tx ant refl rfin 0 coupler
Xantenna ant 0 antenna phase=0

* Reset stays asserted, so the engine holds the codes at (64,64) while the clock runs the
* comparators
Xlo loip loin loqp loqn 0 lo_source
Xclock clk 0 clock_source vhigh={vdd} delay=1n
Vreset rst_n 0 0

Xdut rfin refl loip loin loqp loqn ifip ifin ifqp ifqn clk rst_n locked vcc vdd 0 sutleakcal

* IF loads off the block
Cifip ifip 0 0.5p
Cifin ifin 0 0.5p
Cifqp ifqp 0 0.5p
Cifqn ifqn 0 0.5p

.control
* Restore the truncation tolerance that XSPICE cuts in a deck with A devices
set xtrtol=7

save i(vcc) i(vdd)
tran 2p 25n 0 3.33p
meas tran icc avg i(vcc) from=5n to=25n
meas tran idd avg i(vdd) from=5n to=25n
let total = -1000*(icc*@vcc[dc] + idd*@vdd[dc])
let vcc_ma = -1000*icc
let vdd_ma = -1000*idd
echo "vcc_ma = $&vcc_ma"
echo "vdd_ma = $&vdd_ma"
echo "total_mw = $&total"
.endc
.end
