bandgap @variant@ load regulation from 0 to 1 mA
xdut vdd 0 vref bandgap_@variant@
@release@
@nodeset@
@held_netlist@

.param iramp=1m
.csparam supply={vdd}

.control
* the loop holds vref to microvolts over the whole load range, well below what reltol = 1e-5 resolves
option reltol=1e-7 vntol=1e-10
let ramp = supply + 1
dc vsweep 1.5 $&ramp 0.01
let base = floor((supply - 1.5) / 0.01 + 0.5)
let top = length(v(vref)) - 1
let loaded = v(vref)[base, top]
let branch_start = base - 4
let branch_end = top
let gate_checked = 0
@branch@

* the load rises in 10 uA steps from the first point, so all 101 of them lie on 0 to 1 mA
if $branch = 1 and top - base = 100 and vecmin(v(xdut.q3)[base, top]) > 0.3 and vecmin(loaded) > 0.4 and vecmax(loaded) < 0.8
  let load_mv_per_ma = (vecmax(loaded) - vecmin(loaded)) * 1e3
  let vref_noload_v = loaded[0]
  let vref_1ma_v = loaded[100]
  print load_mv_per_ma vref_noload_v vref_1ma_v
else
  echo "load: the core left its working state"
end
.endc
.end
