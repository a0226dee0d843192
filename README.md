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
           |-------------------- REFL --> reflector (hybrid, 45° line, nMOS I/Q) <-- gate drive <-- dac7 I, Q <--+
           |-------------------- RFIN --> lna --+--> gilbert I --> bbamp I --+--> IFIP/IFIN                     |
                                                |       ^ LOIP/LOIN           +--> strongarm I --+               |
                                                +--> gilbert Q --> bbamp Q --+--> IFQP/IFQN      +--> calcore ---+
                                                        ^ LOQP/LOQN           +--> strongarm Q --+   (CLK, RST_N,
                       bias --> lna, gilbert, bbamp; BIAS_OK --> calcore                                 BIAS_OK)
```

## Results

RESULTS_TABLE

## Set-up and use

On a fresh machine with the IHP SG13G2 kit under `PDK_ROOT` and the tools below on the path, these
two commands do all the set-up. The first runs the main job, the whole sign-off, and the second
passes the tests:

    make signoff
    make test

`make` builds the xschem netlists of the leaf cells into build/netlist and the Icarus image of the
calibration engine into build/rtl. `make test` runs the Tcl suites (phasor fit, time-domain
measurements, code search) and the engine's self-checking testbench, and ends with a line
`N passed, N failed`. Test cases that fail and are kept in are listed in tests/known_misses and
do not fail the run.

The project needs `signoff`, the sign-off command installed on this machine. It runs every bench
at the typical, slow and fast corners and judges each figure against the specification's limits.
Only a run that ends in `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every
failing item listed, with its reason, in signoff/pending. It also needs ngspice with XSPICE and
d_cosim, xschem, Icarus Verilog and Tcl with tcllib. .ci/run installs the Debian packages and
checks the rest.

## Files

| Folder | Contents |
|---|---|
| cells | xschem leaf schematics, and the symbol of the inductor model |
| spice | hand-written upper levels (receiver, canceller, top level) and the inductor model |
| benches | ngspice decks, their Tcl post scripts, and the board models (transmitter, coupler, antenna, LO, clock) |
| rtl | the calibration engine and its d_cosim wrapper |
| tools | the phasor fit, the time-domain measurements, the code search and the residual bench |
| signoff | the configuration, the locked limits copy and the pending list |
| tests | Tcl suites, the engine's testbench, tests/cases and the known misses |
| doc | design review, failure notes and datasheet |
