* ============================================================================
* frequency.inc    ring frequency at each code that a deck names
* ============================================================================
* The deck that includes this sets pass_from and pass_to, and in a control
* block ahead of this file the lists codes and names. Pass N, counted from
* 0, runs the code at position N + 1 of codes and prints its frequency in
* MHz under the name at the same position of names. Rising crossings of
* vdd/2 are found in the control block, so a ring that stops prints 0
* instead of voiding the run on a failed measure. The window at code 0 is
* 20 periods after 10 settling periods, and at any other code it is 5
* periods after 8 settling periods (design note, section 7.4). A ring too
* slow to give its window in 70 ns is judged on the periods after the
* first of the window that it does give.
*
* The transient ends at the last crossing of the window instead of at
* 70 ns. It pauses at a predicted time point, the new crossings are
* counted, and it resumes until the window is complete or 70 ns is
* reached. The reset of the next pass drops a paused run.

.include loop.inc
.include ../netlist/design.inc

.param vdd=1.2
.param code=0
.csparam vhalf={vdd/2}
.csparam pass_first={pass_from}
.csparam pass_last={pass_to}

.include tune_circuit.inc

* ----------------------------------------------------------------------------
* Frequency from the saved tx vector
* ----------------------------------------------------------------------------
.control
set pass = "$&pass_first"
set last_pass = "$&pass_last"
while $pass <= $last_pass
  let position = $pass + 1
  set position = "$&position"
  set code = $codes[$position]
  set name = $names[$position]
  alterparam code = $code

  * Window of the pass: code 0 scatters from period to period, the others do not
  if $code = 0
    set settle = 10
    set window = 20
  else
    set settle = 8
    set window = 5
  end

  * The save list goes with the reset, so it is given again every pass
  reset
  save v(tx)

  * Pauses count time points. A "stop when time" pause sets a breakpoint,
  * which cuts the step there and moves f by up to 0.4 % at code 0.
  stop after 600
  tran 100p 70n

  * Crossing state, in the plot that the run opened
  let start = $settle + 1
  let goal = $settle + $window + 1
  let crossings = 0
  let first = 0
  let last = 0
  let periods = 0
  let previous_point = 0
  let latest_point = 0
  let seen = 0
  let k = 1
  let done = 0
  while done = 0
    let vt = v(tx)
    let tm = time
    let points = length(vt)
    while k < points
      if vt[k-1] < vhalf
        if vt[k] >= vhalf
          let crossings = crossings + 1
          let tc = tm[k-1] + (vhalf - vt[k-1]) * (tm[k] - tm[k-1]) / (vt[k] - vt[k-1])
          if crossings = start
            let first = tc
          end
          if crossings <= goal
            let last = tc
            let periods = crossings - start
          end
          let previous_point = latest_point
          let latest_point = k
        end
      end
      let k = k + 1
    end

    * Window open and run short of 70 ns. A run without tx leaves now
    * unset, so the test fails and the loop ends instead of resuming.
    let done = 1
    let now = tm[points-1]
    if crossings < goal
      if now < 69.99n
        let done = 0
      end
    end

    * Next pause a quarter period past the predicted last crossing, in
    * time points at the rate of the last period. A pause that brought no
    * new crossing means a stalled ring, which runs on to 70 ns unpaused.
    if done = 0
      delete all
      if crossings > seen
        if crossings >= 2
          let period = latest_point - previous_point
          let pause = floor(latest_point + (goal - crossings + 0.25) * period)
          if pause < points + 10
            let pause = points + 10
          end
          stop after $&pause
        end
      end
      let seen = crossings
      resume
    end
  end
  delete all

  let mhz = 0
  if periods >= 2
    let mhz = periods / (last - first) / 1e6
  end
  echo "$name = $&mhz"
  let next = $pass + 1
  set pass = "$&next"
end
.endc
