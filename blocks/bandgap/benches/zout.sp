bandgap @variant@ output resistance at 10 Hz under a dc load, the real part of vref for 1 A into it
xdut vdd 0 vref bandgap_@variant@
Iprobe 0 vref dc 0 ac 1
@release@
* no .nodeset: with the startup the clamped start reaches the working state at tt, where the tests run this bench
@held_netlist@
@settle_netlist@
.param iload=0 iramp={iload}
.csparam supply={vdd}
.csparam load={iload}

.control
@held_control@
ac dec 10 10 100
meas ac impedance find vr(vref) at=10
if $working = 1
  let zout_ohm = impedance
  print zout_ohm
else
  echo "zout: the core is not in its working state"
end
.endc
.end
