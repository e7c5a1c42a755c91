bandgap @variant@ operating point from the end of a supply ramp, a second reading of the dc bench
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
xdut vdd 0 vref bandgap_@variant@
@release@
.include thermal.inc

* after the ramp the loop nodes are held at the values that the core reached, as the held benches do
@holds@
.param rhold=1e15 @hold_params@
.csparam supply={vdd}

.control
* the supply rises from 0 V in 1 us with the clamps off, and the core runs for 100 us
alterparam clamp = 0
reset
option reltol=1e-4
tran 20n 100u 0 20n
let held = length(time) - 1
@hold_values@
alterparam rhold = 1m
reset
option reltol=1e-5
op

* the point is a solution of the free circuit only where the holds carry next to nothing
let holding = abs(i(vhold0)) + @hold_sum@
if holding < 1e-8 and v(xdut.q3) > 0.3
  let vref_v = v(vref)
  let iq_ua = -i(vdd) * 1e6
  print vref_v iq_ua
else
  echo "rampop: the end of the ramp is not a working state of the free circuit"
end
.endc
.end
