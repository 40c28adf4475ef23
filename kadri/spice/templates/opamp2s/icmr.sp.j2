* {{ cell }}: input common-mode range, where the open-loop unity-gain frequency holds within 10%
* The servo closes the loop at DC only, through lservo and cservo, so each AC run is the
* open loop with {{ cl }} on OUT while INP carries the common mode. We judge the unity-gain
* frequency rather than the gain because it follows gm1 and so the tail current, while the
* gain hardly moves when the tail is crushed.
* The common mode steps 10 mV at a time from the bench common mode down to 0 V, then up to
* VDD, one AC run a step, and each sweep stops at the first step whose unity-gain frequency
* is more than 10% off its value at the bench common mode. An edge is the last step inside,
* not an interpolation, because the first step outside may have no crossing at all. A sweep
* that reaches a rail still inside prints the rail itself (0 V or VDD).
* KLU cuts the time of each operating point on the extracted netlist, and moves no
* figure by 0.1 dB, 0.1 deg or 1%. 1 Tohm from every node to ground gives a cut Cc
* plate a DC path, and moves no figure by 0.1%.
.options klu rshunt=1e12
.param vcm = {{ vcm }}
vdd vdd 0 {vdd}
* The reference is a parameter, so that a corner's params can move it.
.param ibias = {{ ibias }}
ibias vdd ibias {ibias}
vinp inp 0 dc {vcm} ac 1
lservo out inn 1g
cservo inn 0 1
cl out 0 {{ cl }}
xdut inp inn out ibias vdd 0 {{ cell }}
* Newton from all nodes at zero does not reach the operating point, and ngspice then
* steps gmin; OUT started at the common mode reaches it directly, to the same figures.
.nodeset v(out)={vcm}
.control
save out

* Vectors made before the first analysis sit in the const plot, where every later plot
* finds them and let changes them in place.
let vtop = @vdd[dc]
let vstart = @vinp[dc]
let step = 0.01
let limit = 0.1
let reference = 0
let ugb = 0
let vin = 0
let next = 0
let count = 0
let inside = 0
let shown = 0
let points = 0
let icmr_lo_v = 0
let icmr_hi_v = 0
if vstart le 0 or vstart ge vtop
  echo Error: icmr: the bench common mode of $&vstart V lies outside 0 V to VDD ($&vtop V)
  quit 1
end

* reference at the bench common mode
* The points are those of the openloop bench (20 a decade on the decade grid), so the
* crossing there reads exactly as in that bench. 100 kHz leaves two decades under the
* slowest op-amp of either kit.
ac dec 20 100k 1g
let points = length(v(out))
if points ne 81
  echo Error: icmr: the AC run at the bench common mode did not finish
  quit 1
end
* The floor keeps db() defined where OUT is dead.
let gain = db(mag(v(out)) + 1e-20)
if gain[0] lt 0 or gain[80] ge 0
  echo Error: icmr: no unity-gain crossing from 100 kHz to 1 GHz at the bench common mode
  quit 1
end
* The measure's own line goes to /dev/null, or every step would print ugb_hz again.
meas ac ugb_hz when gain=0 fall=1 > /dev/null
let reference = ugb_hz
if reference le 0
  echo Error: icmr: no unity-gain frequency read at the bench common mode
  quit 1
end
let shown = reference / 1e6
echo icmr: INP $&vstart V reference $&shown MHz
destroy all

* down to 0 V, then up to VDD
foreach direction -1 1
  let vin = vstart
  let inside = 1
  let count = 0
  while inside gt 0
    let count = count + 1
    let next = vstart + $direction * count * step
    if next lt 5e-4
      let next = 0
    end
    if next gt vtop - 5e-4
      let next = vtop
    end
    alter vinp dc = next
    let points = 0
    ac dec 20 100k 1g
    let points = length(v(out))
    if points ne 81
      echo Error: icmr: the AC run at INP $&next V did not finish
      quit 1
    end
    let gain = db(mag(v(out)) + 1e-20)
    * no crossing in the sweep counts as outside
    let ugb = 0
    if gain[0] ge 0 and gain[80] lt 0
      meas ac ugb_hz when gain=0 fall=1 > /dev/null
      let ugb = ugb_hz
    end
    destroy all
    let shown = ugb / 1e6
    echo icmr: INP $&next V $&shown MHz
    if abs(ugb / reference - 1) le limit
      let vin = next
      if next eq 0 or next eq vtop
        let inside = 0
      end
    else
      let inside = 0
    end
  end
  if $direction lt 0
    let icmr_lo_v = vin
  else
    let icmr_hi_v = vin
  end
end
print icmr_lo_v icmr_hi_v
.endc
.end
