LNA stability factor from 1 to 100 GHz and input match

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* port 1 at RFIN, port 2 at the LNA output behind a DC block, with both mixers attached
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
Cblock rf port2 100p

xlna rfin rf ib_lna vcc 0 lna
xmixi rf 0 loip loin mixip mixin ib_mixi vcc 0 gilbert
xmixq rf 0 loqp loqn mixqp mixqn ib_mixq vcc 0 gilbert
xbbi mixip mixin ifip ifin ib_bbi vcc 0 bbamp
xbbq mixqp mixqn ifqp ifqn ib_bbq vcc 0 bbamp
xbias ib_lna ib_mixi ib_mixq ib_bbi ib_bbq bias_ok vcc vdd 0 bias

* LO ports at rest
Rlip loip 0 50
Rlin loin 0 50
Rlqp loqp 0 50
Rlqn loqn 0 50

* IF load: 0.5 pF each and the comparator input nMOS held in inversion
Cifip ifip 0 0.5p
Cifin ifin 0 0.5p
Cifqp ifqp 0 0.5p
Cifqn ifqn 0 0.5p
Xgateip 0 ifip 0 0 sg13_lv_nmos w=16u l=1u ng=4 m=1
Xgatein 0 ifin 0 0 sg13_lv_nmos w=16u l=1u ng=4 m=1
Xgateqp 0 ifqp 0 0 sg13_lv_nmos w=16u l=1u ng=4 m=1
Xgateqn 0 ifqn 0 0 sg13_lv_nmos w=16u l=1u ng=4 m=1

.control
sp lin 199 1e9 100e9

* Edwards-Sinsky mu at both ports
let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
let conj11 = real(S_1_1) - j(imag(S_1_1))
let conj22 = real(S_2_2) - j(imag(S_2_2))
let loop = mag(S_1_2 * S_2_1)
let mu_in = (1 - mag(S_1_1)^2) / (mag(S_2_2 - delta * conj11) + loop)
let mu_out = (1 - mag(S_2_2)^2) / (mag(S_1_1 - delta * conj22) + loop)
let mu_min = min(vecmin(mu_in), vecmin(mu_out))
echo "mu_min = $&mu_min"

* input match at the carrier
sp lin 3 24e9 24.25e9
let s11_db = db(S_1_1[1])
echo "s11_db = $&s11_db"
.endc
.end
