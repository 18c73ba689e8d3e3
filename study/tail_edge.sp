* tail_edge: tail saturation through the rising edge of stage 2
* ============================================================================
* tail_edge.sp    tail drain voltage against its Vdsat, code 63
* ============================================================================
* netlist: extracted
* figures: f_mhz pbias_v vdsat_v vsd_min_v vsd_max_v margin_v
*
* The extracted ring and IDAC run at code 63. An edge of stage 2 lasts from
* n1 falling through vdd/2, when the switch turns on, to n2 rising through
* vdd/2, when stage 3 trips. A replica tail finger with its gate on pbias
* and its drain held in saturation gives the Vdsat of the running tail at
* every time point. margin_v is the least of the tail's source-drain voltage
* less that Vdsat over the edges after 10 ns, and is negative where the
* tail leaves saturation. The replica adds one finger's gate to pbias.

.include header.spice
.include cells.spice
.include loop.inc
.include design.inc

.csparam vhalf={vdd/2}
.csparam vsupply={vdd}

Xring vdd vss en fb tx pbias pill_ring
Xidac vdd vss iref vdd vdd vdd vdd vdd vdd pbias pill_idac
Xloop tx fb vss loop
Xrep  rep pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=1.16 as=1.16 pd=16.29 ps=16.29
Vrep  rep 0 0.3
Vdd   vdd 0 {vdd}
Vss   vss 0 0
Iref  vdd iref {iref}
Ven   en  0 pwl(0 0 0.5n 0 0.6n {vdd})

.control
save v(tx) v(pbias) v(xring.tail) v(xring.n1) v(xring.n2) @m.xrep.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 10p 25n
let vt = v(tx)
let tm = time
let tail = v(xring.tail)
let n1 = v(xring.n1)
let n2 = v(xring.n2)
let vdsat = abs(@m.xrep.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let points = length(tm)
let inside = 0
let edges = 0
let margin_v = 10
let vsd_min_v = 10
let vsd_max_v = 0
let vdsat_sum = 0
let samples = 0
let crossings = 0
let first = 0
let last = 0
let k = 1
while k < points
  if tm[k] > 10n
    if n1[k-1] >= vhalf
      if n1[k] < vhalf
        let inside = 1
        let edges = edges + 1
      end
    end
    if n2[k-1] < vhalf
      if n2[k] >= vhalf
        let inside = 0
      end
    end
    if vt[k-1] < vhalf
      if vt[k] >= vhalf
        let crossings = crossings + 1
        if crossings = 1
          let first = tm[k]
        end
        let last = tm[k]
      end
    end
    if inside = 1
      let vsd = vsupply - tail[k]
      let vsd_min_v = min(vsd_min_v, vsd)
      let vsd_max_v = max(vsd_max_v, vsd)
      let margin_v = min(margin_v, vsd - vdsat[k])
      let vdsat_sum = vdsat_sum + vdsat[k]
      let samples = samples + 1
    end
  end
  let k = k + 1
end
let f_mhz = 0
if crossings > 2
  let f_mhz = (crossings - 1) / (last - first) * 1e-6
end
meas tran pbias_mean avg v(pbias) from=10n to=25n
let pbias_v = pbias_mean
if samples > 0
  let vdsat_v = vdsat_sum / samples
  echo "vdsat_v = $&vdsat_v"
  echo "vsd_min_v = $&vsd_min_v"
  echo "vsd_max_v = $&vsd_max_v"
  echo "margin_v = $&margin_v"
end
echo "f_mhz = $&f_mhz"
echo "pbias_v = $&pbias_v"
echo "edges = $&edges"
.endc

.end
