* ============================================================================
* tune.inc    body of the tune decks: frequency at code 0 and code 63
* ============================================================================
* The deck that includes this sets pass_from and pass_to. Pass 0 runs
* code 0 and prints f_low_mhz, pass 1 runs code 63 and prints f_high_mhz.
* Rising crossings of vdd/2 are found in the control block, so a ring that
* stops prints 0 instead of voiding the run on a failed measure. The window
* is 20 periods after 10 settling periods; a ring too slow to give them in
* the run is judged on the periods after the tenth crossing that it does
* give.

.include loop.inc
.include ../netlist/design.inc

.param vdd=1.2
.param code=0
.csparam vhalf={vdd/2}
.csparam pass_first={pass_from}
.csparam pass_last={pass_to}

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
Ven   en    0 pwl(0 0 2n 0 2.1n {vdd})
Vc0   code0 0 {vdd*code}
Vc1   code1 0 {vdd*code}
Vc2   code2 0 {vdd*code}
Vc3   code3 0 {vdd*code}
Vc4   code4 0 {vdd*code}
Vc5   code5 0 {vdd*code}

* ----------------------------------------------------------------------------
* Frequency from the saved tx vector
* ----------------------------------------------------------------------------
.control
save v(tx)
set pass = "$&pass_first"
set stop = "$&pass_last"
while $pass <= $stop
  alterparam code = $pass
  reset
  tran 100p 70n
  let vt = v(tx)
  let tm = time
  let points = length(vt)
  let crossings = 0
  let first = 0
  let last = 0
  let periods = 0
  let k = 1
  while k < points
    if vt[k-1] < vhalf
      if vt[k] >= vhalf
        let crossings = crossings + 1
        let tc = tm[k-1] + (vhalf - vt[k-1]) * (tm[k] - tm[k-1]) / (vt[k] - vt[k-1])
        if crossings = 11
          let first = tc
        end
        if crossings <= 31
          let last = tc
          let periods = crossings - 11
        end
      end
    end
    let k = k + 1
  end
  let mhz = 0
  if periods >= 2
    let mhz = periods / (last - first) / 1e6
  end
  if $pass = 0
    echo "f_low_mhz = $&mhz"
  else
    echo "f_high_mhz = $&mhz"
  end
  let next = $pass + 1
  set pass = "$&next"
end
.endc
