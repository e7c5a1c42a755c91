* the dc benches of the bandgap include this after their supply and instance

* the core has a zero and a negative state, and at 3 V and more a latched one with vref near
* 2.2 V, beside the working one, and Newton from a .nodeset alone lands in any of them; each
* bench therefore starts at 1.5 V with q3 and the output device's gate clamped, and sweeps the
* supply up, and the clamps fade from 1 S at 1.5 V to 1e-16 S at 1.77 V
Bclampq3 xdut.q3 0 i=pwr(10, -min(16, max(0, 60 * (v(vdd) - 1.5)))) * (v(xdut.q3) - 0.634 + 1.5e-3 * (temper - 27))
Bclampgate xdut.gate 0 i=pwr(10, -min(16, max(0, 60 * (v(vdd) - 1.5)))) * (v(xdut.gate) - 1.26 + 1.5e-3 * (temper - 27))

* one rppd unit of the core's size gives the resistor values at this corner and temperature
Vunit runit 0 1
Xunit runit 0 0 rppd w=@unit_w@e-6 l=@unit_l@e-6 m=1 b=0

.nodeset v(xdut.pg)=0.6 v(xdut.tap)=0.325 v(xdut.a)=0.325 v(xdut.tail2)=1.05
.nodeset v(vref)=0.59 v(xdut.x)=0.549 v(xdut.vb)=0.494 v(xdut.e1)=1.09 v(xdut.e2)=1.09

* a few microvolts matter here, and the default reltol of 1e-3 allows hundreds
.options reltol=1e-5 vntol=1e-9 abstol=1e-15
