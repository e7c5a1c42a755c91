bandgap @variant@ supply rejection at zero load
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
ac dec 10 10 10meg
meas ac gain_100hz find vdb(vref) at=100
meas ac gain_1mhz find vdb(vref) at=1meg
if $working = 1
  let psrr_db = -gain_100hz
  let psrr_1mhz_db = -gain_1mhz
  print psrr_db psrr_1mhz_db
else
  echo "psrr: the core is not in its working state"
end
.endc
.end
