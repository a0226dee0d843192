reflector reach and code steps

.include "$ROOT/spice/canceller.spice"

Vdd vdd 0 {vdd}
.csparam supply = {vdd}

* Board coupler port, 50 ohm, 1 V open circuit
Vrf source 0 dc 0 ac 1
Rsource source refl 50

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

* Start the bias loops near their typical solution, which spares gmin stepping at tt
.nodeset v(xcanceller.vbp)=0.68 v(xcanceller.vs)=0.11 v(xcanceller.vsu)=0.3

.control
save refl
let high = supply
let oldi = vector(7)*0
let oldq = vector(7)*0

* Walk the edges every 16th code, then every code of the lines through the centre
let n = 0
let last = 287
while n <= last
  if n < 8
    let ci = 16*n
    let cq = 0
    let kind = 0
  end
  if n >= 8 & n < 16
    let ci = 127
    let cq = 16*(n - 8)
    let kind = 0
  end
  if n >= 16 & n < 24
    let ci = 127 - 16*(n - 16)
    let cq = 127
    let kind = 0
  end
  if n >= 24 & n < 32
    let ci = 0
    let cq = 127 - 16*(n - 24)
    let kind = 0
  end
  if n >= 32 & n < 160
    let ci = n - 32
    let cq = 64
    let kind = 1
  end
  if n >= 160 & n < 288
    let ci = 64
    let cq = n - 160
    let kind = 2
  end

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

* Solve the carrier at this code's operating point
  ac lin 1 24.125e9 24.125e9
  let gamma = 2*v(refl) - 1
  let gre = real(gamma)
  let gim = imag(gamma)
  echo "$&n $&ci $&cq $&kind $&gre $&gim" >> reach_codes.txt
  destroy all
  setplot const
  let n = n + 1
end
.endc

.end
