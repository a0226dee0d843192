Receiver input 1 dB compression and AM-to-PM

.include "$ROOT/spice/receiver.spice"

* stepped available power at RFIN, EMF of the 50 ohm source
.param pin=-40
.param emf={sqrt(8*50*1e-3*pow(10, pin/10))}

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

Vrf rfsource 0 dc 0 sin(0 {emf} 24.225e9)
Rrf rfsource rfin 50

* quadrature LO, 0.4 V peak open circuit behind 50 ohm each
Vlip lipsource 0 dc 0 sin(0 0.4 24.125e9 0 0 90)
Vlin linsource 0 dc 0 sin(0 0.4 24.125e9 0 0 270)
Vlqp lqpsource 0 dc 0 sin(0 0.4 24.125e9 0 0 0)
Vlqn lqnsource 0 dc 0 sin(0 0.4 24.125e9 0 0 180)
Rlip lipsource loip 50
Rlin linsource loin 50
Rlqp lqpsource loqp 50
Rlqn lqnsource loqn 50

xreceiver rfin loip loin loqp loqn ifip ifin ifqp ifqn bias_ok vcc vdd 0 receiver

* IF load: 0.5 pF each, and in place of each comparator input its input nMOS of the
* same size held in inversion, which is the most capacitance that the comparator shows
Cifip ifip 0 0.5p
Cifin ifin 0 0.5p
Cifqp ifqp 0 0.5p
Cifqn ifqn 0 0.5p
Xgateip 0 ifip 0 0 sg13_lv_nmos w=16u l=1u ng=4 m=1
Xgatein 0 ifin 0 0 sg13_lv_nmos w=16u l=1u ng=4 m=1
Xgateqp 0 ifqp 0 0 sg13_lv_nmos w=16u l=1u ng=4 m=1
Xgateqn 0 ifqn 0 0 sg13_lv_nmos w=16u l=1u ng=4 m=1

* Trapezoidal steps, because gear damps the carrier and reads 2.6 deg less AM-to-PM at -11 dBm
* than a run with a 0.4 ps step ceiling. KLU is left out, because the HBTs' self-heating gives
* NaN under it and the operating point fails at slow_cold. The truncation error is held at
* trtol=4, because at the default the step collapsed in the LNA's input npn at -11 dBm at fast_hot.
.option method=trap reltol=2e-4 trtol=4
.control
set wr_singlescale
set wr_vecnames

* step the power up to -11 dBm, one 12 ns record a step
foreach power -40 -24 -21 -18 -15 -11
  alterparam pin = $power
  reset
  tran 2p 12n
  let ifi = v(ifip) - v(ifin)
  let ifq = v(ifqp) - v(ifqn)
  let cm = (v(ifip) + v(ifin) + v(ifqp) + v(ifqn))/4
  wrdata p1db_$power ifi ifq cm
  echo "p1db step at $power dBm done"
end
.endc
.end
