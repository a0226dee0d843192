comparator decision for 1 mV
.include "$ROOT/benches/models/clock.spice"
.option method=gear

Vdd vdd 0 {vdd}
.csparam supply = {vdd}

* Clock through its buffer, as at the top level
Xclock clk 0 clock_source vhigh={vdd} delay=2.5n
Xbuffer clk clki clkq vdd 0 clkbuf

* Input of 1 mV, alternating in sign every cycle, behind the bbamp's output resistance and IF load
Vcm cm 0 0.8
Vdiff dp dn pwl(0 -1m 9n -1m 9.2n 1m 19n 1m 19.2n -1m 29n -1m 29.2n 1m 39n 1m 39.2n -1m)
Rcm dn cm 1
Rp dp inp 1k
Rn dn inn 1k
Cp inp 0 0.5p
Cn inn 0 0.5p

* I comparator on the inverted clock, Q comparator on the clock itself
Xcomparator_i inp inn clki qi qib vdd 0 strongarm
Xcomparator_q inp inn clkq qq qqb vdd 0 strongarm

.control
save v(clki) v(clkq) v(qi) v(qq)
tran 2p 55n 0 10p
let half = supply/2

* Delay from each evaluating edge to the output it sets. The first decision of each comparator
* is left out, because it starts from the metastable latch of the operating point, which at
* slow_hot stays set for that cycle.
meas tran i_rise trig v(clki) val=half rise=4 targ v(qi) val=half rise=1 td=37.5n
meas tran i_fall trig v(clki) val=half rise=5 targ v(qi) val=half fall=1 td=47.5n
meas tran q_rise trig v(clkq) val=half rise=4 targ v(qq) val=half rise=1 td=32.5n
meas tran q_fall trig v(clkq) val=half rise=5 targ v(qq) val=half fall=1 td=42.5n
let worst = max(max(i_rise, i_fall), max(q_rise, q_fall))*1e9
echo "decision_ns = $&worst"
.endc
.end
