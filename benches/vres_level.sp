* V_RES block alone, output level against the divider's ideal tap

.include "$ROOT/spice/vres_divider.spice"
.include "$ROOT/spice/vres_bias.spice"
.include "$ROOT/spice/vres_amp.spice"
.include "$ROOT/spice/vres_block.spice"

* vref through the bank's 1 kohm, bias_en from a logic gate
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 1k
Ven en_src 0 {vdd}
Ren en_src bias_en 1k

Xvres vref bias_en vres nbias vdd 0 vres_block
* V_RES's route to the detector core, 100 um, as in the macro's top level
Cvres vres 0 20f

* the detector's decoupling capacitor as the load
XCL vres 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
op
* the tap is eleven of twelve equal units, read against the pin's own level
let ideal = v(vref) * 11 / 12
let vres_v = v(vres)
let vres_offset_mv = (v(vres) - ideal) * 1e3
let vres_error_mv = abs(vres_offset_mv)
let outside = 0
if vres_error_mv > 10
  let outside = 1
end
echo "vres_v = $&vres_v"
echo "vres_ideal_v = $&ideal"
echo "vres_offset_mv = $&vres_offset_mv"
echo "vres_error_mv = $&vres_error_mv"
echo "outside_window = $&outside"
.endc
.end
