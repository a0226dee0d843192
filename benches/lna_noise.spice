LNA noise figure at 24.125 GHz

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* noiseless source resistor, so the input noise is the amplifier's own
Vin source 0 dc 0 ac 1
Rsource source rfin 50 noisy=0

xlna rfin rf ib_lna vcc 0 lna
xmixi rf 0 loip loin mixip mixin ib_mixi vcc 0 gilbert
xmixq rf 0 loqp loqn mixqp mixqn ib_mixq vcc 0 gilbert
xbbi mixip mixin ifip ifin ib_bbi vcc 0 bbamp
xbbq mixqp mixqn ifqp ifqn ib_bbq vcc 0 bbamp
xbias ib_lna ib_mixi ib_mixq ib_bbi ib_bbq bias_ok vcc vdd 0 bias

* LO ports at rest behind their 50 ohm sources, and the IF load of 0.5 pF and the
* comparator input nMOS held in inversion
Rlip loip 0 50
Rlin loin 0 50
Rlqp loqp 0 50
Rlqn loqn 0 50
Cifip ifip 0 0.5p
Cifin ifin 0 0.5p
Cifqp ifqp 0 0.5p
Cifqn ifqn 0 0.5p
Xgateip 0 ifip 0 0 sg13_lv_nmos w=16u l=1u ng=4 m=1
Xgatein 0 ifin 0 0 sg13_lv_nmos w=16u l=1u ng=4 m=1
Xgateqp 0 ifqp 0 0 sg13_lv_nmos w=16u l=1u ng=4 m=1
Xgateqn 0 ifqn 0 0 sg13_lv_nmos w=16u l=1u ng=4 m=1

* resistor probe: an rppd alone, fed by a current source
Iprobe 0 probe dc 1u ac 0
Xprobe probe 0 0 rppd w=1e-6 l=20e-6 m=1 b=0

.control
op
let ohms = v(probe) / 1u
set probe_ohms = "$&ohms"

* check that rppd resistors make thermal noise before trusting the figure
noise v(probe) Iprobe lin 1 1e6 1e6
let ratio = onoise_spectrum^2 / (4 * 1.380649e-23 * 300.15 * $probe_ohms)
set probe_ratio = "$&ratio"
echo "probe rppd $probe_ohms ohm, noise over 4kTR at 27 C: $probe_ratio"

noise v(rf) Vin lin 1 24.125e9 24.125e9
let factor = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let nf_db = 10 * log10(factor)
if $probe_ratio > 0.7 and $probe_ratio < 1.4
  echo "nf_db = $&nf_db"
else
  echo "rppd noise is missing, so no noise figure is given"
end
.endc
.end
