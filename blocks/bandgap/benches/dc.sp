bandgap @variant@ operating point at zero load
Vdd vdd 0 {vdd}
xdut vdd 0 vref bandgap_@variant@
@release@
@settle_netlist@
* the npn's self-heating node runs away in the first Newton step unless it starts with no rise; without
* this, three samples at 125 C fell back to ngspice's transient operating point at 1.5 V and crawled
* there for over ten minutes
.include thermal.inc
* no .nodeset on the loop nodes: with the startup the clamped start reaches the working state at every corner
.csparam supply={vdd}

.control
dc vdd 1.5 3.6 0.01
let branch_end = (supply - 1.5) / 0.01
let branch_start = branch_end - 4
let gate_checked = 1
@branch@
@settle@
let last = branch_end
let unit = 1 / abs(i(vunit)[last])
let iptat = (v(xdut.x)[last] - v(xdut.vb)[last]) / (@r1_units@ * unit)
let irb = v(xdut.vb)[last] / (@rb_units@ * unit)
let ictat = (irb - iptat) / (1 + 1 / @m@)
let bias = (v(vref)[last] - v(xdut.x)[last]) / (@r2_units@ * unit)

* a core caught in its zero, negative or latched state prints nothing, so the rows fail
if $reading = 1 and abs(v(vdd)[last] - supply) < 1e-6 and ictat > 1e-6 and iptat > 0.5e-6 and v(vref)[last] > 0.4 and v(vref)[last] < 0.8
  let vref_v = v(vref)[last]
  let iq_ua = -i(vdd)[last] * 1e6
  let iptat_ua = iptat * 1e6
  let ictat_ua = ictat * 1e6
  let bias_ua = bias * 1e6
  print vref_v iq_ua iptat_ua ictat_ua bias_ua
else
  echo "dc: the core is not in its working state"
end
.endc
.end
