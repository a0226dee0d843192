Bias start-up from VCC ramps

.include "$ROOT/spice/receiver.spice"

* VCC ramps from 0 V, so the run starts in the zero-current state of the self-biased core
.param ramp=10n
Vcc vcc 0 pwl(0 0 {ramp} {vcc})
Vdd vdd 0 {vdd}

* ports at rest
Rrf rfin 0 50
Rlip loip 0 50
Rlin loin 0 50
Rlqp loqp 0 50
Rlqn loqn 0 50
xreceiver rfin loip loin loqp loqn ifip ifin ifqp ifqn bias_ok vcc vdd 0 receiver

* IF load: 0.5 pF each and the comparator input nMOS held in inversion
Cifip ifip 0 0.5p
Cifin ifin 0 0.5p
Cifqp ifqp 0 0.5p
Cifqn ifqn 0 0.5p
Xgateip 0 ifip 0 0 sg13_lv_nmos w=16u l=1u ng=4 m=1
Xgatein 0 ifin 0 0 sg13_lv_nmos w=16u l=1u ng=4 m=1
Xgateqp 0 ifqp 0 0 sg13_lv_nmos w=16u l=1u ng=4 m=1
Xgateqn 0 ifqn 0 0 sg13_lv_nmos w=16u l=1u ng=4 m=1

* BIAS_OK load: a logic input of the calibration engine
Xok 0 bias_ok 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xokp vdd bias_ok vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

.option method=gear reltol=1e-4
.control
save v(xreceiver.xbias.e2) v(bias_ok) v(vcc)
let worst_time = 0
let worst_ok = -1e9
let broken = 0

foreach ramp 10n 100u
  alterparam ramp = $ramp
  reset
  let ramp_end = $ramp
  let stop = ramp_end + 3u
  let step = ramp_end / 1000
  if step < 1n
    let step = 1n
  end
  let window = ramp_end + 2.5u
  tran $&step $&stop 0 10n

  * reference current as the voltage on its PTAT resistor, settled to within 5 %
  * A failed measure keeps its old value, so each one starts from a mark
  let final = -1
  let enter_low = -1
  let ok_rise = -1
  meas tran final avg v(xreceiver.xbias.e2) from=$&window to=$&stop
  let low = 0.95 * final
  let high = 1.05 * final
  meas tran enter_low when v(xreceiver.xbias.e2)=low rise=last
  meas tran peak max v(xreceiver.xbias.e2) from=$&ramp_end to=$&stop
  let settle = enter_low
  if peak > high
    meas tran leave_high when v(xreceiver.xbias.e2)=high cross=last
    if leave_high > settle
      let settle = leave_high
    end
  end
  let time_ns = (settle - ramp_end) * 1e9
  if time_ns < 0
    let time_ns = 0
  end
  meas tran ok_rise when v(bias_ok)={vdd / 2} rise=1
  meas tran level_at_ok find v(xreceiver.xbias.e2) at=ok_rise
  if final <= 0 or enter_low < 0 or ok_rise < 0
    let broken = 1
  end
  let ok_ns = (ok_rise - ramp_end) * 1e9
  let ok_share = 100 * level_at_ok / final
  echo "startup: ramp $ramp settles $&time_ns ns after its end, BIAS_OK at $&ok_ns ns with the reference at $&ok_share percent"
  if time_ns > worst_time
    let worst_time = time_ns
  end
  if ok_ns > worst_ok
    let worst_ok = ok_ns
  end
end

if broken > 0
  echo "startup: a ramp did not settle or BIAS_OK never rose, so no figure is given"
else
  echo "time_ns = $&worst_time"
  echo "bias_ok_ns = $&worst_ok"
end
.endc
.end
