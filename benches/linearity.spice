reflector linearity against incident power

.include "$ROOT/spice/canceller.spice"
* Use trapezoidal steps, because gear at a few ps damps the 24 GHz wave and biases the fit
.option method=trap reltol=1e-3

Vdd vdd 0 {vdd}
.csparam supply = {vdd}

* Board coupler port, 50 ohm, set to -20 and 0 dBm available below
Vrf source 0 sin(0 0.0632 24.125e9)
Rsource source port 50
Vsense port refl 0

* Code bits as static logic levels through a driver's resistance
Vi0 ei0 0 0
Vi1 ei1 0 0
Vi2 ei2 0 0
Vi3 ei3 0 0
Vi4 ei4 0 0
Vi5 ei5 0 0
Vi6 ei6 0 0
Vq0 eq0 0 0
Vq1 eq1 0 0
Vq2 eq2 0 0
Vq3 eq3 0 0
Vq4 eq4 0 0
Vq5 eq5 0 0
Vq6 eq6 0 0
Ri0 ei0 di0 2k
Ri1 ei1 di1 2k
Ri2 ei2 di2 2k
Ri3 ei3 di3 2k
Ri4 ei4 di4 2k
Ri5 ei5 di5 2k
Ri6 ei6 di6 2k
Rq0 eq0 dq0 2k
Rq1 eq1 dq1 2k
Rq2 eq2 dq2 2k
Rq3 eq3 dq3 2k
Rq4 eq4 dq4 2k
Rq5 eq5 dq5 2k
Rq6 eq6 dq6 2k

Xcanceller refl di0 di1 di2 di3 di4 di5 di6 dq0 dq1 dq2 dq3 dq4 dq5 dq6 vdd 0 canceller

* Start the bias loops near their solution, which spares gmin stepping at every code
.nodeset v(xcanceller.vbp)=0.68 v(xcanceller.vs)=0.11 v(xcanceller.vsu)=0.3

.control
set wr_singlescale
set wr_vecnames
save v(refl) i(vsense)
let high = supply
let oldi = vector(7)*0
let oldq = vector(7)*0

* Codes (0,0), (127,0), (0,127), (127,127) and (64,64)
let codei = vector(5)*0
let codeq = vector(5)*0
let codei[1] = 127
let codeq[2] = 127
let codei[3] = 127
let codeq[3] = 127
let codei[4] = 64
let codeq[4] = 64

* Open-circuit amplitudes for -20 and 0 dBm available from 50 ohm
let amplitude = vector(2)*0
let amplitude[0] = 0.0632
let amplitude[1] = 0.6325

foreach k 0 1 2 3 4
  let ci = codei[$k]
  let cq = codeq[$k]

* Set the bits that change
  foreach b 0 1 2 3 4 5 6
    let level = (floor(ci/2^$b) % 2) * high
    if level ne oldi[$b]
      alter vi$b dc = level
      let oldi[$b] = level
    end
    let level = (floor(cq/2^$b) % 2) * high
    if level ne oldq[$b]
      alter vq$b dc = level
      let oldq[$b] = level
    end
  end

* Run both power levels at this code
  foreach p 0 1
    let peak = amplitude[$p]
    alter @vrf[sin] = [ 0 $&peak 24.125e9 ]
    tran 1p 1.2n 0 1p
    wrdata linearity$k$p v(refl) i(vsense)
    echo "$k $p $&ci $&cq" >> linearity_codes.txt
    destroy all
    setplot const
  end
end
.endc

.end
