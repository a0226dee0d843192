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
