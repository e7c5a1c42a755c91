bandgap @variant@ supply rejection from a 10 mV, 100 Hz tone on VDD
xdut vdd 0 vref bandgap_@variant@
@release@
* no .nodeset: with the startup the clamped start reaches the working state at tt, where the tests run this bench
@held_netlist@
.param iramp=0 tone=10m
.csparam supply={vdd}

.control
* the working state's dc value at the supply
dc vsweep 1.5 $&supply 0.01
let value = v(vref)[length(v(vref)) - 1]
set target = $&value

* the transient ramps the supply from the clamped start in 50 us, and the tone rides on it; a fixed
* step of 20 us over 12 ms, of which the last period is measured (58.2876 dB at tt against 58.2867 dB
* from 30 ms at 10 us)
option reltol=1e-7
tran 20u 12m 0 20u
meas tran ripple pp v(vref) from=2m to=12m
meas tran level avg v(vref) from=2m to=12m
if abs(level - $target) < 0.01 * $target
  let tone_psrr_db = -20 * log10(ripple / 20m)
  print tone_psrr_db
else
  echo "tone: the core is not in its working state"
end
.endc
.end
