bandgap @variant@ startup on a @ramp_name@ supply ramp@load_name@
Vdd vdd 0 pwl(0 {vpin} @ramp@ {vdd})
xdut vdd 0 vref bandgap_@variant@
Rload vref 0 {rload}
Cload vref 0 {cload}
@release@
@settle_netlist@
* no .nodeset: with the startup the clamped start reaches the working state at every corner
.include thermal.inc
.param cload=0 rload=1e12 vpin=0
* trapezoidal integration rings on the injection gate after it switches
.options method=gear
.csparam supply={vdd}
.csparam loaded=@loaded@

* OSDI devices give ngspice no terminal currents, so copies of the two injection devices and the two hold
* devices, driven to the same terminal voltages, carry the startup's current into the core
Einject inject 0 xdut.xstart.inject 0 1
Ehold hold 0 xdut.xstart.hold 0 1
Eq3 copyq3 0 xdut.q3 0 1
Etail copytail 0 xdut.tail2 0 1
Egate copygate 0 @gate@ 0 1
Vcopyq3 vdd sourceq3 0
Xcopyq3 copyq3 inject sourceq3 vdd sg13_hv_pmos w=@inject_q3_w_um@e-6 l=@inject_q3_l_um@e-6 ng=1 m=1
Vcopytail vdd sourcetail 0
Xcopytail copytail inject sourcetail vdd sg13_hv_pmos w=@inject_tail_w_um@e-6 l=@inject_tail_l_um@e-6 ng=1 m=1
Vcopyhold sourcehold 0 0
Xcopyhold copygate hold sourcehold 0 sg13_hv_nmos w=@hold_w_um@e-6 l=@hold_l_um@e-6 ng=1 m=1
Ecomp copycomp 0 xdut.comp 0 1
Vcopycomp vdd sourcecomp 0
Xcopycomp copycomp inject sourcecomp vdd sg13_hv_pmos w=@comp_clamp_w_um@e-6 l=@comp_clamp_l_um@e-6 ng=1 m=1

.control
* the working state's dc value from the clamped start, with the load set to 1 mA at the unloaded value;
* each dc run is a new plot, so its results pass on as variables
set working = 1
dc vdd 1.5 $&supply 0.01
let branch_end = length(v(vref)) - 1
let branch_start = branch_end - 4
let gate_checked = 1
@branch@
@settle@
@continuation@
if loaded = 1
  * the load resistor is sized from the unloaded target, so a bench whose unloaded continuation left the
  * working range prints no figure
  if $inside = 0
    set working = 0
    echo "startup: the unloaded continuation gives no value to size the load from"
  end
  let value = $target / 1e-3
  alterparam rload = $&value
  reset
  dc vdd 1.5 $&supply 0.01
  let branch_end = length(v(vref)) - 1
  let branch_start = branch_end - 4
  let gate_checked = 1
@branch@
@settle@
@continuation@
end

* the ramp from zero with the clamps off, and a fixed step bounds the count; the dc runs' tolerances
* make the fast ramp crawl at 1.8 V and -40 C and stall at ff, 125 C; a millivolt is enough against the band
alterparam clamp = 0
alterparam vpin = 0
@settle_clear@
reset
option reltol=1e-3 abstol=1e-12 vntol=1e-6
tran @step@ @stop@ 0 @step@
@ramp_end@
.endc
.end
