* receiver

* RFN of both mixers is tied to VSS, so the mixer's own RF block capacitor grounds it
.subckt receiver RFIN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN BIAS_OK VCC VDD VSS
xlna RFIN rf ib_lna VCC VSS lna
xmixi rf VSS LOIP LOIN mixip mixin ib_mixi VCC VSS gilbert
xmixq rf VSS LOQP LOQN mixqp mixqn ib_mixq VCC VSS gilbert
xbbi mixip mixin IFIP IFIN ib_bbi VCC VSS bbamp
xbbq mixqp mixqn IFQP IFQN ib_bbq VCC VSS bbamp
xbias ib_lna ib_mixi ib_mixq ib_bbi ib_bbq BIAS_OK VCC VDD VSS bias
.ends receiver
