bandgap @variant@ output noise density at zero load
xdut vdd 0 vref bandgap_@variant@
@release@
* no .nodeset: with the startup the clamped start reaches the working state at every corner
@held_netlist@
@settle_netlist@
.param iramp=0
.csparam supply={vdd}
.csparam load=0

.control
alterparam vddac = 1
@held_control@
noise v(vref) vdd dec 10 100 1meg
setplot noise1

* ten points a decade from 100 Hz put 1 kHz and 100 kHz on points 10 and 30
let density_1khz = onoise_spectrum[10]
let density_100khz = onoise_spectrum[30]
if abs(frequency[10] / 1e3 - 1) > 1e-6 or abs(frequency[30] / 1e5 - 1) > 1e-6
  set working = 0
end
if $working = 1
  let nv_1khz = density_1khz * 1e9
  let nv_100khz = density_100khz * 1e9
  print nv_1khz nv_100khz
else
  echo "noise: the core is not in its working state"
end
.endc
.end
