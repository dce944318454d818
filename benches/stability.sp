* V_RES buffer loop gain by Middlebrook's double injection

.include "$ROOT/spice/vres_divider.spice"
.include "$ROOT/spice/vres_bias.spice"
.include "$ROOT/spice/vres_amp.spice"
.include "$ROOT/spice/mmd_core.spice"

Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 100
Ven en_src 0 {vdd}
Ren en_src bias_en 1k

Xdiv vref bias_en tap 0 vres_divider
Xbias vref bias_en bias_en_b nbias vdd 0 vres_bias
Xamp tap vres drive nbias bias_en bias_en_b vdd 0 vres_amp
* the buffer output's route to the detector core, 100 um, as in the macro's top level
Cvres drive 0 20f

* loop broken at the buffer output, ahead of the feedback tap and the core
* Vinj carries the voltage injection, Iinj the current injection
Vinj vres drive dc 0 ac 1
Iinj 0 vres dc 0 ac 0

* detector core idle as the load, pass gates and 1 pF decoupling
Vrst rst_src 0 {vdd}
Rrst rst_src race_rst 1k
Vlow low 0 0
Xcore low low low low low low low low low low low low low low low low low race_rst bias_en vres mm_b rm_b vdd 0 mmd_core

.save v(vres) v(drive) i(Vinj)

.control
ac dec 40 1k 1g
alter @Vinj[acmag] = 0
alter @Iinj[acmag] = 1
ac dec 40 1k 1g
let tv = -ac1.v(drive) / ac1.v(vres)
let ti = ac2.i(Vinj) / (1 - ac2.i(Vinj))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_ph = 180 / pi * cph(loop)
meas ac fu when loop_mag = 1 fall = 1
meas ac ph_u find loop_ph at = fu
meas ac dc_gain find loop_mag at = 1k
let pm_deg = 180 + ph_u
let ugf_mhz = fu / 1e6
let dc_gain_db = 20 * log10(dc_gain)
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
