* ============================================================================
* tune_window.inc    body of the window study of the code 63 pass
* ============================================================================
* The deck that includes this sets lowbat: 0 runs the corner's supply
* only, 1 runs it and then 1.05 V. Both windows are read from the same
* run, so they share every time step: the long one is the window of
* commit 7042305 (10 settling and 20 measured periods, crossings 11 to
* 31), the short one that of the bench now (8 settling and 5 measured
* periods, crossings 9 to 14). short_pct is 100 (f_short - f_long) /
* f_long. A ring that gives fewer than 31 crossings in 70 ns fails.

.param code=63
.csparam vhalf={vdd/2}
.csparam last_run={lowbat}

* The tune bench's own cell, loop and stimuli
.include ../benches/tune_circuit.inc

* ----------------------------------------------------------------------------
* Both windows from the saved tx vector
* ----------------------------------------------------------------------------
.control
set run = 0
set last_run = "$&last_run"
while $run <= $last_run
  if $run = 1
    alterparam vdd = 1.05
  end
  reset
  save v(tx)
  tran 100p 70n

  let vt = v(tx)
  let tm = time
  let points = length(vt)
  let crossings = 0
  let t9 = 0
  let t11 = 0
  let t14 = 0
  let t31 = 0
  let k = 1
  while k < points
    if vt[k-1] < vhalf
      if vt[k] >= vhalf
        let crossings = crossings + 1
        let tc = tm[k-1] + (vhalf - vt[k-1]) * (tm[k] - tm[k-1]) / (vt[k] - vt[k-1])
        if crossings = 9
          let t9 = tc
        end
        if crossings = 11
          let t11 = tc
        end
        if crossings = 14
          let t14 = tc
        end
        if crossings = 31
          let t31 = tc
        end
      end
    end
    let k = k + 1
  end
  if crossings < 31
    echo "error: $&crossings crossings in 70 ns"
  end
  let f_long = 20 / (t31 - t11) / 1e6
  let f_short = 5 / (t14 - t9) / 1e6
  let short_pct = 100 * (f_short - f_long) / f_long
  if $run = 0
    echo "f_long_mhz = $&f_long"
    echo "f_short_mhz = $&f_short"
    echo "short_pct = $&short_pct"
  else
    echo "f_long_lowbat_mhz = $&f_long"
    echo "f_short_lowbat_mhz = $&f_short"
    echo "short_lowbat_pct = $&short_pct"
  end
  destroy all
  let next = $run + 1
  set run = "$&next"
end
.endc

