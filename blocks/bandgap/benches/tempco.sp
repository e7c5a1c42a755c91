bandgap @variant@ reference voltage from -40 to 125 C
* the supply rises from the 1.5 V start that the clamps need at @tempco_start@ C to 3.6 V by -40 C, in
* @tempco_points@ steps that the continuation follows; below -40 C the temperature only counts the steps
Vsupply supply 0 {vdd}
Bsupply vdd 0 v=min(v(supply), 1.5 + @tempco_slope@ * (temper - (@tempco_start@)))
xdut vdd 0 vref bandgap_@variant@
@release@
@nodeset@
* no nodesets on the self-heating nodes: with them the first point at tt, -60 C stopped in Q3

.control
dc temp @tempco_start@ 125 @tempco_step@
let first = @tempco_points@
let points = length(v(vref)) - first
let span = 165
let low = v(vref)[first]
let high = v(vref)[length(v(vref)) - 1]
let vmax = -1
let vmin = 10
let rmax = -1
let rmin = 10
let total = 0
let working = 1
let k = 0
while k < points
  let j = first + k
  let volts = v(vref)[j]
  let unit = 1 / abs(i(vunit)[j])
  let iptat = (v(xdut.x)[j] - v(xdut.vb)[j]) / (@r1_units@ * unit)
  if iptat < 0.5e-6 or volts < 0.4 or volts > 0.8 or abs(v(vdd)[j] - v(supply)[j]) > 1e-6
    let working = 0
  end
  let rest = volts - low - (high - low) * k / (points - 1)
  if volts > vmax
    let vmax = volts
  end
  if volts < vmin
    let vmin = volts
  end
  if rest > rmax
    let rmax = rest
  end
  if rest < rmin
    let rmin = rest
  end
  let total = total + volts
  let k = k + 1
end
let mean = total / points
let branch_start = first
let branch_end = length(v(vref)) - 1
let gate_checked = 1
@branch@
if $branch = 1 and working > 0
  let tc_ppm = (vmax - vmin) / (mean * span) * 1e6
  let tilt_ppm = (high - low) / (mean * span) * 1e6
  let curvature_ppm = (rmax - rmin) / (mean * span) * 1e6
  print tc_ppm tilt_ppm curvature_ppm
else
  echo "tempco: the core left its working state at some temperature"
end
.endc
.end
