* quadrature LO model

* Four 50 ohm sources of 0.4 V peak, AC only. Q lags I by a quarter period. The phase of LOQP
* against the transmitter's EMF was chosen on the residual bench's axis deck at a 1 ps step, at
* the three corners, as the one whose largest angle between the code axes and the IF axes is
* smallest: the I and Q code axes lie about 108 degrees apart in the IF plane at every corner, and
* slow_cold and fast_hot turn them by up to 15 degrees from tt.
.subckt lo_source LOIP LOIN LOQP LOQN VSS freq=24.125e9 phase=47.5 amplitude=0.4
Vip eip VSS sin(0 {amplitude} {freq} 0 0 {phase + 90})
Vin ein VSS sin(0 {-amplitude} {freq} 0 0 {phase + 90})
Vqp eqp VSS sin(0 {amplitude} {freq} 0 0 {phase})
Vqn eqn VSS sin(0 {-amplitude} {freq} 0 0 {phase})
Rip eip LOIP 50
Rin ein LOIN 50
Rqp eqp LOQP 50
Rqn eqn LOQN 50
.ends lo_source
