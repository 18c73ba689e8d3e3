* carrier: trimmed code, supply current and carrier at key-on
* ============================================================================
* carrier.sp    trim to 915 MHz, supply current, band time at key-on
* ============================================================================
* netlist: extracted
* figures: code f_trim_mhz f_mhz step_mhz idd_ua f_first_mhz t_band_ns
*
* The trim is a bisection over the codes for the code nearest 915 MHz,
* each step 8 periods after 4 settling ones. The trimmed code then runs
* with en low for 20 ns and high for 45 ns. The supply current is the mean
* vdd current over the last 20 whole periods, iref counted. The band time
* runs from en at vdd/2 to the start of the first period after which every
* period lies within 902 to 928 MHz, and is the whole window where the
* last period is out of band. At code 0 there is no code below, and
* step_mhz is f(0) itself.

.include header.spice
.include cells.spice
.include loop.inc
.include design.inc

.param ton=0.5n
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
.csparam vhalf={vdd/2}
.csparam flow=902e6
.csparam fhigh=928e6
.csparam target=915e6

* ----------------------------------------------------------------------------
* Cell and loop
* ----------------------------------------------------------------------------
Xdut  vdd vss en code0 code1 code2 code3 code4 code5 iref tx fb pill_uplink
Xloop tx fb vss loop

* ----------------------------------------------------------------------------
* Supplies and stimuli
* ----------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vss   vss   0 0
Iref  vdd   iref {iref}
Ven   en    0 pwl(0 0 {ton} 0 {ton + 0.1n} {vdd})
Vc0   code0 0 {vdd*b0}
Vc1   code1 0 {vdd*b1}
Vc2   code2 0 {vdd*b2}
Vc3   code3 0 {vdd*b3}
Vc4   code4 0 {vdd*b4}
Vc5   code5 0 {vdd*b5}

.control
save v(tx) i(vdd)

* Trim stages: f(63), f(0), bisection, then the code below the nearest.
* The state is kept in variables, because every run opens a new plot.
set lo = 0
set hi = 63
set flo = 0
set fhi = 0
set fbelow = 0
set stage = 0
set code = 63
while $stage < 4
  let code = $code
  let bit5 = floor(code / 32)
  let rest = code - 32 * bit5
  let bit4 = floor(rest / 16)
  let rest = rest - 16 * bit4
  let bit3 = floor(rest / 8)
  let rest = rest - 8 * bit3
  let bit2 = floor(rest / 4)
  let rest = rest - 4 * bit2
  let bit1 = floor(rest / 2)
  let bit0 = rest - 2 * bit1
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  alterparam b5 = $&bit5
  reset
  tran 20p 30n 0 20p
  let vt = v(tx)
  let tm = time
  let points = length(vt)
  let crossings = 0
  let first = 0
  let last = 0
  let k = 1
  while k < points
    if vt[k-1] < vhalf
      if vt[k] >= vhalf
        let crossings = crossings + 1
        let tc = tm[k-1] + (vhalf - vt[k-1]) * (tm[k] - tm[k-1]) / (vt[k] - vt[k-1])
        if crossings = 5
          let first = tc
        end
        if crossings = 13
          let last = tc
        end
      end
    end
    let k = k + 1
  end
  let f = 0
  if crossings >= 13
    let f = 8 / (last - first)
  end
  let lo = $lo
  let hi = $hi
  let flo = $flo
  let fhi = $fhi
  let fbelow = $fbelow
  let stage = $stage
  if stage = 0
    let fhi = f
    let stage = 1
    let code = 0
    if f < target
      let lo = 63
      let flo = f
      let stage = 3
      let code = 62
    end
  else
    if stage = 1
      let flo = f
      let stage = 2
      if f >= target
        let hi = 0
        let fhi = f
        let stage = 4
      end
    else
      if stage = 2
        if f >= target
          let hi = code
          let fhi = f
        else
          let lo = code
          let flo = f
        end
      else
        let fbelow = f
        let stage = 4
      end
    end
  end
  if stage = 2
    if hi - lo > 1
      let code = floor((lo + hi) / 2)
    else
      let stage = 4
      if target - flo < fhi - target
        if lo > 0
          let stage = 3
          let code = lo - 1
        end
      end
    end
  end
  set lo = "$&lo"
  set hi = "$&hi"
  set flo = "$&flo"
  set fhi = "$&fhi"
  set fbelow = "$&fbelow"
  set stage = "$&stage"
  set code = "$&code"
end

* Nearest code and its step to the code below
let lo = $lo
let hi = $hi
let flo = $flo
let fhi = $fhi
let fbelow = $fbelow
let trimmed = hi
let ftrim = fhi
let step = fhi - flo
if target - flo < fhi - target
  let trimmed = lo
  let ftrim = flo
  let step = flo - fbelow
end
if trimmed = 0
  let step = ftrim
end
if ftrim < target
  if trimmed = 63
    let step = ftrim - fbelow
  end
end
set trimmed = "$&trimmed"
set ftrim = "$&ftrim"
set step = "$&step"

* Key-on at the trimmed code
let trimmed = $trimmed
let bit5 = floor(trimmed / 32)
let rest = trimmed - 32 * bit5
let bit4 = floor(rest / 16)
let rest = rest - 16 * bit4
let bit3 = floor(rest / 8)
let rest = rest - 8 * bit3
let bit2 = floor(rest / 4)
let rest = rest - 4 * bit2
let bit1 = floor(rest / 2)
let bit0 = rest - 2 * bit1
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
alterparam b3 = $&bit3
alterparam b4 = $&bit4
alterparam b5 = $&bit5
alterparam ton = 20n
reset
tran 10p 65n 0 10p
let vt = v(tx)
let tm = time
let points = length(vt)
let tcross = vector(200) * 0
let n = 0
let k = 1
while k < points
  if tm[k] > 20.05n
    if vt[k-1] < vhalf
      if vt[k] >= vhalf
        if n < 200
          let tcross[n] = tm[k-1] + (vhalf - vt[k-1]) * (tm[k] - tm[k-1]) / (vt[k] - vt[k-1])
          let n = n + 1
        end
      end
    end
  end
  let k = k + 1
end

let f_first_mhz = 0
let f_mhz = 0
let idd_ua = 0
let t_band_ns = 45
if n >= 22
  let f_first_mhz = 1e-6 / (tcross[1] - tcross[0])
  let f_mhz = 20e-6 / (tcross[n-1] - tcross[n-21])
  let tfrom = tcross[n-21]
  let tto = tcross[n-1]
  meas tran idd avg i(vdd) from=$&tfrom to=$&tto
  let idd_ua = -idd * 1e6
  let bad = -1
  let j = 0
  while j < n - 1
    let fj = 1 / (tcross[j+1] - tcross[j])
    if fj < flow
      let bad = j
    end
    if fj > fhigh
      let bad = j
    end
    let j = j + 1
  end
  if bad < n - 2
    let t_band_ns = (tcross[bad+1] - 20.05n) * 1e9
  end
end

let f_trim_mhz = $ftrim * 1e-6
let step_mhz = $step * 1e-6
echo "code = $trimmed"
echo "f_trim_mhz = $&f_trim_mhz"
echo "f_mhz = $&f_mhz"
echo "step_mhz = $&step_mhz"
echo "idd_ua = $&idd_ua"
echo "f_first_mhz = $&f_first_mhz"
echo "t_band_ns = $&t_band_ns"
.endc

.end
