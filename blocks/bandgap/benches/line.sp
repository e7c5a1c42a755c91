bandgap @variant@ reference voltage from 1.8 to 3.6 V
Vdd vdd 0 {vdd}
xdut vdd 0 vref bandgap_@variant@
@release@
* the npn's self-heating node runs away in the first Newton step unless it starts with no rise
.include thermal.inc
* no .nodeset on the loop nodes: with the startup the clamped start reaches the working state at every corner

.control
dc vdd 1.5 3.6 0.01
let first = 30
let points = length(v(vref))
let vmax = -1
let vmin = 10
let working = 1
let k = first
while k < points
  let volts = v(vref)[k]
  let unit = 1 / abs(i(vunit)[k])
  let iptat = (v(xdut.x)[k] - v(xdut.vb)[k]) / (@r1_units@ * unit)
  if iptat < 0.5e-6 or volts < 0.4 or volts > 0.8
    let working = 0
  end
  if volts > vmax
    let vmax = volts
  end
  if volts < vmin
    let vmin = volts
  end
  let k = k + 1
end
let branch_start = first
let branch_end = points - 1
let gate_checked = 1
@branch@
if $branch = 1 and working > 0 and abs(v(vdd)[first] - 1.8) < 1e-6 and abs(v(vdd)[points - 1] - 3.6) < 1e-6
  let line_mv_per_v = (vmax - vmin) / 1.8 * 1e3
  print line_mv_per_v
else
  echo "line: the core left its working state at some supply"
end
.endc
.end
