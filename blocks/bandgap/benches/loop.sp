bandgap @variant@ @loop_name@ gain, opened at @loop_break@ by Tian's method
@loop_subckt@
xdut vdd 0 vref drive @far@ bandgap_@variant@_@loop@
Vi @far@ drive dc 0 ac 0
Ii 0 @far@ dc 0 ac 0
Cload vref 0 {cload}
@release@
* no .nodeset: with the startup the clamped start reaches the working state at every corner, in both loops
@held_netlist@
@settle_netlist@
.param iload=0 cload=0 iramp={iload}
.csparam supply={vdd}
.csparam load={iload}

.control
@held_control@

* voltage and then current injection at the break
alter vi acmag = 1
ac dec 20 1 100meg
alter vi acmag = 0
alter ii acmag = 1
ac dec 20 1 100meg
let forward = -ac1.v(drive) / ac1.v(@far@)
let reverse = ac2.i(vi) / (1 - ac2.i(vi))
let loop = (forward * reverse - 1) / (forward + reverse + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossing when loop_db=0 fall=1
meas ac phase find loop_deg at=crossing
meas ac loop_100hz find loop_db at=100
* negative feedback has a positive real loop gain at dc
if $working = 1 and loop_db[0] > 20 and real(loop[0]) > 0
  let pm_deg = 180 + phase
  let ugf_khz = crossing / 1e3
  let dc_gain_db = loop_db[0]
  let gain_100hz_db = loop_100hz
  print pm_deg ugf_khz dc_gain_db gain_100hz_db
else
  echo "@loop@: the core is not in its working state"
end
.endc
.end
