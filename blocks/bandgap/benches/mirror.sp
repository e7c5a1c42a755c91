bg_pmirror current ratios at the working point of the bank in bandgap_sf
Vdd vdd 0 {vdd}
xdut vdd pg q3 a vb e1 e2 tail nref bg_pmirror

* gate unit current and drain voltages of bandgap_sf at tt, 27 C and 3.3 V, read from the dc bench with
* a zero-volt source in series with each drain of the bank; they are kept at every corner, where the
* drains sit a VBE or an nMOS VGS above ground and move by at most 0.25 V
Ifeed pg 0 0.6253u
Vq3 q3 0 0.6346
Va a 0 0.3173
Vvb vb 0 0.5061
Ve1 e1 0 1.0797
Ve2 e2 0 1.0797
Vtail tail 0 1.1503
Vnref nref 0 0.6261

.options reltol=1e-6 abstol=1e-15

.control
op
let i_q3_ua = i(vq3) * 1e6
let i_a_ua = i(va) * 1e6
let i_vb_ua = i(vvb) * 1e6
let i_e1_ua = i(ve1) * 1e6
let i_e2_ua = i(ve2) * 1e6
let i_tail_ua = i(vtail) * 1e6
let i_nref_ua = i(vnref) * 1e6
* the gate unit's share of the supply current, so that a unit of the bank on the wrong net shows here too
let i_gate_ua = -i(vdd) * 1e6 - (i_q3_ua + i_a_ua + i_vb_ua + i_e1_ua + i_e2_ua + i_tail_ua + i_nref_ua)
print i_gate_ua i_q3_ua i_a_ua i_vb_ua i_e1_ua i_e2_ua i_tail_ua i_nref_ua
.endc
.end
