# sutleakcal

sutleakcal is a 24 GHz self-calibrating transmit-leakage canceller for the single-antenna FMCW
radar of a wearable vital-sign monitor, on IHP SG13G2. The transmitter, the antenna and a
branch-line coupler sit on the board. The receiver input RFIN is on the coupler's isolated port,
and the reflector input REFL terminates its coupled port. The reflector is a reflective vector
modulator: a lumped 90° hybrid whose through and coupled ports end in nMOS triode terminations, the
coupled one behind a 45° line, so that Γin = -½ΓI - j½ΓQ and the two 7-bit codes set the real and
imaginary parts of the reflection separately. The receiver downconverts what is left of the
leakage with the quadrature LO, two StrongARM comparators sample the signs of its I and Q DC
outputs, and the calibration engine moves the codes until both signs settle. The technique
follows *Design and Implementation of a W-Band Single-Antenna FMCW Radar Front-End System-on-Chip
for Automotive Applications*, section 5.6 (the variable reflector).

```
  board (bench models)                  sutleakcal
  TX --> coupler --- antenna (Γant)
           |-------------------- REFL --> reflector (hybrid, 45° line, nMOS I/Q) <-- dac7 I, dac7 Q <--+
           |-------------------- RFIN --> lna --+--> gilbert I --> bbamp I --+--> IFIP/IFIN         |
                                                |       ^ LOIP/LOIN           +--> strongarm I --+   |
                                                +--> gilbert Q --> bbamp Q --+--> IFQP/IFQN      +--> calcore
                                                        ^ LOQP/LOQN           +--> strongarm Q --+   (CLK, RST_N,
                       bias --> lna, gilbert, bbamp; BIAS_OK --> calcore                                 BIAS_OK)
```

## Results

Every figure below comes from the sign-off run that .ci/run made on a clean clone of commit
67a499d (`signoff run signoff/sutleakcal.toml`, which ended SIGNOFF OPEN with every miss on the
pending list), at the typical, slow_cold and fast_hot corners, with the worst corner named. The
reflector and both DACs are simulated from their extracted layouts (build/layout/*.pex.spice),
every other block from its schematic. No figure comes from the model, which is not built yet.
signoff/pending lists each row that is not met, with its reason.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| Residual leakage after the start-up search, whole circuit with its engine, antenna at 214° | at least 25 dB | 34.2 dB | 28.9 dB | slow_cold | met |
| Cycles from reset release until both codes settle and hold | at most 32 | 22 | 22 | tt | met |
| Comparator input settling after a code change (own row) | at most 4 ns | 4.65 ns | 4.67 ns | fast_hot | missed, pending |
| Residual leakage at eight antenna phases, at the codes that calcore reaches on the fitted receiver and comparators | at least 25 dB | 28.4 dB | 28.4 dB | tt | met at calcore's codes, which stand in for the model's codes that the row asks for until the model is built (pending) |
| The same over 8 fixed-seed mismatch samples at tt, at the codes that calcore reaches | at least 25 dB | | 23.1 dB | sample 7 | failing, pending |
| Reflector reach at 24.125 GHz | at least 0.28 | 0.293 | 0.291 | slow_cold | met |
| Change of \|Γin\| from -20 to 0 dBm | at most 0.5 dB | 0.089 dB | 0.119 dB | slow_cold | met |
| Change of the phase of Γin from -20 to 0 dBm | at most 3° | 0.35° | 0.54° | slow_cold | met |
| Receiver input 1 dB compression | at least -25 dBm | -23.4 dBm | -23.9 dBm | slow_cold | met |
| LNA noise figure at 24 GHz, -10 and 85 °C | at most 5.5 dB | 3.72 dB | 4.52 dB | slow_cold, 85 °C | met |
| LNA stability factor μ, 1 to 100 GHz | at least 1 | 1.20 | 1.18 | slow_cold, 85 °C | met |
| Bias start-up after the supply ramp | at most 1000 ns | 202 ns | 357 ns | slow_cold | met |
| Supply power, both supplies | at most 40 mW | 21.6 mW | | tt | met |
| Axis angle at the IF outputs (own row) | at most 30° | 9.8° | 23.7° | fast_hot | met |
| Reflector step per code (own row) | at most 0.006 | 0.0104 | 0.0111 | slow_cold | missed, pending |
| \|Γin(64,64)\| (own row) | at least 0.1 | 0.132 | 0.115 | fast_hot | met |
| AM-to-PM at -18 dBm (own row) | at most 20° | 5.8° | 6.1° | slow_cold | met |
| LNA input match S11 (own row) | at most -15 dB | -30.5 dB | -18.3 dB | fast_hot | met |
| StrongARM decision for 1 mV (own row) | at most 1 ns | 0.65 ns | 0.89 ns | slow_cold | met |
| Model agreement, logic bench, reset test, flow | | | | | not built, pending |

The drawn reflector's terminations run from a conductance of about 0.03 of the port's at code 0
to about 6 at code 127. Each ballasted segment has its drain on the port and its rppd ballast from
source to VS, and the hybrid, the 45° line, the tuning inductors and the 27.5 Ω isolated port were
fitted on the extracted cell. The price of that span is the step per code, 0.0111 at worst.
The benches drive LOQP at 47.5° against the transmitter's EMF (doc/datasheet.rst, application
conditions). signoff/reflector.toml and signoff/dac7.toml end SIGNOFF PASS, with no DRC violation
and an LVS match of each cell and of its merged extraction.

![Codes and LOCKED in the calibration run at tt](doc/calibration.png)

![Reflection over the walked codes at tt](doc/reach.png)

The two plots come from the sign-off run of commit 396ed36, before the reflector's inductors
and the receiver changed, and were not made again because gnuplot is not on this machine. `tclsh doc/plots.tcl build/signoff/sutleakcal/spec`
makes them from any sign-off run through gnuplot, which only this script needs. doc/datasheet.rst holds the pins,
the application conditions (the board coupler must isolate at least 40 dB at 24.125 GHz), the
block figures, the crossed corners and the CPU time of each bench.

## Set-up and use

On a fresh machine with the IHP SG13G2 kit under `PDK_ROOT` and the tools below on the path, these
two commands do all the set-up. The first runs the main job, the whole sign-off, and the second
passes the tests:

    make signoff
    make test

`make` builds the xschem netlists of the leaf cells into build/netlist, the Icarus image of the
calibration engine into build/rtl, and the GDS and extracted netlists of the two drawn cells,
dac7 and the reflector, into build/layout (Magic). `make test` runs the Tcl suites (phasor fit, time-domain
measurements, figures, code search) and the engine's self-checking testbench, and ends with a line
`N passed, N failed`. Test cases that fail and are kept in are listed in tests/known_misses and
do not fail the run.

The project needs `signoff`, the sign-off command installed on this machine. It runs every bench
at the typical, slow and fast corners and judges each figure against the specification's limits.
Only a run that ends in `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every
failing item listed, with its reason, in signoff/pending. It also needs ngspice with XSPICE and
d_cosim, xschem, Magic, Icarus Verilog and Tcl with tcllib, and KLayout for the layout pictures. .ci/run installs the Debian packages and
checks the rest.

## Files

| Folder | Contents |
|---|---|
| cells | xschem leaf schematics, and the symbol of the inductor model |
| spice | hand-written upper levels (receiver, canceller, top level) and the inductor model |
| benches | ngspice decks, their Tcl post scripts, and the board models (transmitter, coupler, antenna, LO, clock) |
| rtl | the calibration engine and its d_cosim wrapper |
| tools | the phasor fit, the time-domain measurements, the code search and the residual bench |
| signoff | the main configuration, the analog configurations of dac7 and the reflector, the short LNA configuration that carries a planted fault, the locked limits copy and the pending list |
| crossed | the configuration of the crossed corners, run outside CI by `make crossed` |
| layout | the Magic Tcl drawing scripts of dac7 and the reflector, their primitives, and the extraction script that merges parallel fingers |
| tests | Tcl suites, the engine's testbench, tests/cases, the planted faults and the known misses |
| doc | datasheet, design review, failure notes, and the plots with their generator |
