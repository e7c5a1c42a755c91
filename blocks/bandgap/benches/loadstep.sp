bandgap @variant@ load step 0 to 1 mA to 10 uA with 1 us edges
xdut vdd 0 vref bandgap_@variant@
Istep vref 0 pwl(0 0 100u 0 101u 1m 210u 1m 211u 10u)
Cload vref 0 {cload}
@release@
* no .nodeset: with the startup the clamped start reaches the working state at every corner
@held_netlist@
.param cload=0 iramp=1m
.csparam supply={vdd}

.control
* the working state's dc values with no load, 1 mA and 10 uA, from a continuation of supply and load
let ramp = supply + 1
dc vsweep 1.5 $&ramp 0.01
let base = floor((supply - 1.5) / 0.01 + 0.5)
let targets = vector(3)
let targets[0] = v(vref)[base]
let targets[1] = v(vref)[base + 100]
let targets[2] = v(vref)[base + 1]
let working = 1
if vecmin(v(xdut.q3)[base, length(v(vref)) - 1]) < 0.3 or vecmin(v(vref)[base, length(v(vref)) - 1]) < 0.4
  let working = 0
end
if vecmax(v(vref)[base, length(v(vref)) - 1]) > 0.8
  let working = 0
end
let branch_start = base - 4
let branch_end = length(v(vref)) - 1
let gate_checked = 0
@branch@
if $branch = 0
  let working = 0
end
set working = $&working
let value = targets[0]
set idle = $&value
let value = targets[1]
set high = $&value
let value = targets[2]
set low = $&value

* the transient starts clamped at 1.5 V and ramps the supply up in 50 us; a fixed step bounds its
* count; the continuation above needs microvolts, but the transient is judged on a 1 % band and a 1 mV
* tail, and at the dc tolerances ngspice stopped it with a time step too small on still stretches (with
* 1 mA and 1 nF: ss MOS with bcs resistors at 1.8 V, ff MOS with wcs resistors at 3.6 V; and ff_hot with
* 1 nF once the supply source ended 1 uV rather than 1 nV under the supply)
option reltol=1e-4 vntol=1e-7 abstol=1e-12
tran @loadstep_step@ 320u 0 @loadstep_step@

* each step: its edge, its end and the dc value it must reach, after the idle stretch before the first
let edges = vector(3)
let edges[0] = 50e-6
let edges[1] = 100e-6
let edges[2] = 210e-6
let ends = vector(3)
let ends[0] = 100e-6
let ends[1] = 210e-6
let ends[2] = 320e-6
let targets = vector(3)
let targets[0] = $idle
let targets[1] = $high
let targets[2] = $low
let settle = 0
let tail = 0
let inside = 1
let count = vector(length(time))
let step = 0
while step < 3
  let last = vecmax((time le ends[step]) * count)
  let final = v(vref)[last]
  if abs(final - targets[step]) > 0.01 * targets[step]
    let inside = 0
  end
  let span = (time ge edges[step]) * (time le ends[step])
  let away = abs(v(vref) - final) gt (0.01 * final)
  let late = vecmax(away * span * (time - edges[step]))
  let window = (time ge (ends[step] - 20e-6)) * (time le ends[step])
  let ripple = vecmax(v(vref) * window - 1e3 * (1 - window)) - vecmin(v(vref) * window + 1e3 * (1 - window))
  if step > 0 and late > settle
    let settle = late
  end
  if step > 0 and ripple > tail
    let tail = ripple
  end
  let step = step + 1
end

* a step that ends away from the dc value at its load prints nothing, so a collapsed reference fails
if $working = 1 and inside = 1
  let settle_us = settle * 1e6
  let tail_mv = tail * 1e3
  print settle_us tail_mv
else
  echo "loadstep: a step ended outside 1 % of the working state's dc value at its load"
end
.endc
.end
