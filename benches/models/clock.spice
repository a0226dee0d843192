* calibration clock and reset

* 100 MHz with 100 ps edges through 50 ohm, like a board driver
.subckt clock_source CLK VSS vhigh=1.2 period=10n edge=100p delay=2.5n
Vclk emf VSS pulse(0 {vhigh} {delay} {edge} {edge} {period/2 - edge} {period})
Rclk emf CLK 50
.ends clock_source

* Reset released at a set time, with the same edge
.subckt reset_source RST_N VSS vhigh=1.2 release=20n edge=100p
Vrst emf VSS pwl(0 0 {release} 0 {release + edge} {vhigh})
Rrst emf RST_N 50
.ends reset_source

* The same clock and reset with tanh edges, 100 ps from 10 to 90 %
*
* A pulse source's corners are breakpoints, and trapezoidal steps collapsed at one in the whole
* circuit. The clock's phase is clamped a quarter period before its first edge, so that it stays
* low until delay.
.subckt smooth_clock CLK VSS vhigh=1.2 period=10n edge=100p delay=2.5n
.param sharpness={2.197*period/(2*3.14159265358979*edge)}
Bclk emf VSS v={vhigh/2*(1 + tanh(sharpness*sin(max(2*3.14159265358979*(time - delay - edge/2)/period, -3.14159265358979/2))))}
Rclk emf CLK 50
.ends smooth_clock

.subckt smooth_reset RST_N VSS vhigh=1.2 release=20n edge=100p
Brst emf VSS v={vhigh/2*(1 + tanh(2.197*(time - release - edge/2)/edge))}
Rrst emf RST_N 50
.ends smooth_reset
