DAC settling after the midscale code step

Vdd vdd 0 {vdd}

* Step the code from 63 to 64 at 5 ns, then to full scale at 10 ns for the LSB
.param t1=5n t2=10n edge=20p
Vd0 d0 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0)
Vd1 d1 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd})
Vd2 d2 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd})
Vd3 d3 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd})
Vd4 d4 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd})
Vd5 d5 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd})
Vd6 d6 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})
xdut d0 d1 d2 d3 d4 d5 d6 out vdd 0 dac7

* Load OUT like the gate network
Rload out 0 2k
Cload out 0 200f

.option method=gear reltol=1e-4
.control
save v(out)
tran 2p 15n 0 5p

* Take the LSB from full scale, because code 0 sits at VSS
meas tran full find v(out) at=15n
meas tran before find v(out) at=4.9n
meas tran after find v(out) at=9.9n
let lsb = full / 127
let error = abs(v(out) - after) - lsb / 2

* Find the last entry into the half-LSB band
meas tran settled when error=0 fall=last from=5n to=9.9n
let settle = (settled - 5n) * 1e9
let step_lsb = (after - before) / lsb
let lsb_mv = lsb * 1000
echo "lsb_mv = $&lsb_mv"
echo "step_lsb = $&step_lsb"
echo "settle_ns = $&settle"
.endc
.end
