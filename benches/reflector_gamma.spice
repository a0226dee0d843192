reflector small-signal reflection at full code

Vdd vdd 0 {vdd}

* Hold the gates at code 127 and the bias pins at refbias's levels for this corner
Vgi gi 0 {gate_full}
Vgq gq 0 {gate_full}
Vvs vs 0 {bias_vs}
Vvsu vsu 0 {bias_vsu}
Vvbp vbp 0 {bias_vbp}

* Board coupler port, 50 ohm, 1 V open circuit
Vrf source 0 dc 0 ac 1
Rsource source refl 50

Xreflector refl gi gq n1 thru cpl iso qt vs vsu vbp vdd 0 reflector

* Wire the hybrid, the 45 degree line and the tuning inductors as the canceller does
Xhybrid n1 thru cpl iso ind_coupled l=415p k=0.668
Xline cpl qt ind_q15 l=281p
Xtunei thru vs ind_q15 l=268p
Xtuneq qt vs ind_q15 l=168p

.control
ac lin 1 24.125e9 24.125e9
let gamma = 2*v(refl) - 1
let gamma_full = mag(gamma)
let gamma_deg = 180/pi*ph(gamma)
echo "gamma_full = $&gamma_full"
echo "gamma_deg = $&gamma_deg"
.endc
.end
