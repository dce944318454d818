* Replica word alone: ml_done's rise in a search and its fall once the replica precharges

.include "$ROOT/spice/sl_driver.spice"
.include "$ROOT/spice/ml_replica.spice"

Vdd vdd 0 {vdd}
* sl_en and pre_n as the sequencer drives them: pre_n rises with sl_en and falls 0.2 ns
* after it at the search's close
Vsl sl_en 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
Vpre pre_n 0 pwl(0 0 1n 0 1.1n {vdd} 4.2n {vdd} 4.3n 0)
XD vdd sl_en rsl rsl_b vdd 0 sl_driver
XR rsl rml pre_n ml_done vdd 0 ml_replica

* the drawn array's extracted wiring beyond the schematic's estimates (rsl 27 fF against 14,
* rml 14.4 against 8, miss 4.2 and high 3.3 where the schematic has none), and ml_done's
* 100 um route and the sequencer's gates
CSL rsl 0 13f
CRML rml 0 6.4f
CMISS xr.miss 0 4.2f
CHIGH xr.high 0 3.3f
CDONE ml_done 0 30f

.tran 5p 7n

.control
run
meas tran vdd_v find v(vdd) at=1n
let half = vdd_v / 2
let top = 0.9 * vdd_v
meas tran t_up trig v(sl_en) val=$&half rise=1 targ v(ml_done) val=$&half rise=1
meas tran t_down trig v(pre_n) val=$&half fall=1 targ v(ml_done) val=$&half fall=1
meas tran t_rml trig v(pre_n) val=$&half fall=1 targ v(rml) val=$&top rise=1
meas tran t_miss trig v(pre_n) val=$&half fall=1 targ v(xr.miss) val=$&half fall=1
meas tran t_high trig v(pre_n) val=$&half fall=1 targ v(xr.high) val=$&half rise=1
meas tran rml_at_miss find v(rml) when v(xr.miss)=$&half fall=1
let ml_done_rise_ns = t_up * 1e9
let ml_done_fall_ns = t_down * 1e9
let rml_precharged_ns = t_rml * 1e9
let miss_fall_ns = t_miss * 1e9
let high_rise_ns = t_high * 1e9
let trip_fraction = rml_at_miss / vdd_v
echo "ml_done_rise_ns = $&ml_done_rise_ns"
echo "ml_done_fall_ns = $&ml_done_fall_ns"
echo "rml_precharged_ns = $&rml_precharged_ns"
echo "miss_fall_ns = $&miss_fall_ns"
echo "high_rise_ns = $&high_rise_ns"
echo "trip_fraction = $&trip_fraction"
.endc
.end
