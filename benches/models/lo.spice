* quadrature LO model

* Four 50 ohm sources of 0.4 V peak, AC only. Q lags I by a quarter period. The phase
* against the transmitter is set once, at typical, so that the I and Q axes line up with the
* DAC axes there.
.subckt lo_source LOIP LOIN LOQP LOQN VSS freq=24.125e9 phase=32.5 amplitude=0.4
Vip eip VSS sin(0 {amplitude} {freq} 0 0 {phase + 90})
Vin ein VSS sin(0 {-amplitude} {freq} 0 0 {phase + 90})
Vqp eqp VSS sin(0 {amplitude} {freq} 0 0 {phase})
Vqn eqn VSS sin(0 {-amplitude} {freq} 0 0 {phase})
Rip eip LOIP 50
Rin ein LOIN 50
Rqp eqp LOQP 50
Rqn eqn LOQN 50
.ends lo_source
