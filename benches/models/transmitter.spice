* transmitter model

* 0 dBm available into 50 ohm at 24.125 GHz, 0.6325 V peak open circuit. The carrier rises over
* a few periods because a hard start through the coupler's delay lines stalls the time step.
.subckt transmitter OUT VSS freq=24.125e9 power_dbm=0 rise=200p
Btx emf VSS v={sqrt(8*0.05*10**(power_dbm/10))*sin(2*3.14159265358979*freq*time)*min(1, time/rise)}
Rtx emf OUT 50
.ends transmitter
