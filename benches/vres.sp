* V_RES block wake-up, final value, supply current and power-down level

.include "$ROOT/spice/vres_divider.spice"
.include "$ROOT/spice/vres_bias.spice"
.include "$ROOT/spice/vres_amp.spice"
.include "$ROOT/spice/vres_block.spice"
.include "$ROOT/spice/mmd_core.spice"

* supplies, the block on its own so its current can be read
* vref_ohm is the reference's source impedance; the whole-macro benches use 1 kohm
.param vref_ohm=100
Vdd vdd 0 {vdd}
Vddv vddv 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref {vref_ohm}

* bias_en from a logic gate, asleep for the first 20 ns
Ven en_src 0 pwl(0 0 20n 0 20.1n {vdd})
Ren en_src bias_en 1k

Xvres vref bias_en vres nbias vddv 0 vres_block
* V_RES's route to the detector core, 100 um, as in the macro's top level
Cvres vres 0 20f

* detector core idle, lines in reset
Vrst rst_src 0 {vdd}
Rrst rst_src race_rst 1k
Vlow low 0 0
Xcore low low low low low low low low low low low low low low low low low race_rst bias_en vres mm_b rm_b vdd 0 mmd_core

.save v(vres) v(vref) i(Vddv) i(Vref)
.tran 0.2n 500n

.control
run
meas tran vpd find v(vres) at=19n
meas tran vfin avg v(vres) from=480n to=500n
let dev = abs(v(vres) - vfin)
meas tran t10 when dev=0.01 cross=last
meas tran t5 when dev=0.005 cross=last
meas tran t2 when dev=0.002 cross=last
meas tran iavg avg i(Vddv) from=450n to=500n
meas tran iref avg i(Vref) from=450n to=500n
meas tran ipd avg i(Vddv) from=10n to=19n
meas tran irefpd avg i(Vref) from=10n to=19n
meas tran vpin avg v(vref) from=450n to=500n
let settle_ns = (t10 - 20e-9) * 1e9
let settle_5mv_ns = (t5 - 20e-9) * 1e9
let settle_2mv_ns = (t2 - 20e-9) * 1e9
* slew and final time constant for the model: a ramp through 25% and 75% of the final
* value, then an exponential tail from 10 mV to 2 mV
let q25 = 0.25 * vfin
let q75 = 0.75 * vfin
meas tran t25 when v(vres)=$&q25 rise=1
meas tran t75 when v(vres)=$&q75 rise=1
let slew_v_per_ns = 0.5 * vfin / ((t75 - t25) * 1e9)
let start_ns = (t25 - 20e-9) * 1e9 - q25 / slew_v_per_ns
let tau_ns = (t2 - t10) * 1e9 / ln(5)
let vres_ua = -iavg * 1e6
let vref_ua = -iref * 1e6
let vres_pd_mv = vpd * 1e3
let pd_ua = -ipd * 1e6
let vref_pd_ua = -irefpd * 1e6
echo "vres_v = $&vfin"
echo "settle_ns = $&settle_ns"
echo "settle_5mv_ns = $&settle_5mv_ns"
echo "settle_2mv_ns = $&settle_2mv_ns"
echo "slew_v_per_ns = $&slew_v_per_ns"
echo "start_ns = $&start_ns"
echo "tau_ns = $&tau_ns"
echo "vres_ua = $&vres_ua"
echo "vref_ua = $&vref_ua"
echo "vres_pd_mv = $&vres_pd_mv"
echo "pd_ua = $&pd_ua"
echo "vref_pd_ua = $&vref_pd_ua"
echo "vref_pin_v = $&vpin"

* waveform for the datasheet's wake-up plot
set wr_singlescale
set wr_vecnames
let vres = v(vres)
wrdata vres_wake.txt vres
.endc
.end
