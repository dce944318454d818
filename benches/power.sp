* Whole macro, average power over 64 random keys at the clock period
.include "$ROOT/build/flow/tcam_seq.spice"
.include "$ROOT/spice/ml_sense.spice"
.include "$ROOT/spice/tcam_array.spice"
.include "$ROOT/spice/mmd.spice"
.include "$ROOT/spice/pe.spice"
.include "$ROOT/spice/vres_block.spice"
.include "$ROOT/spice/tcam16x8.spice"

.param per={period_ns*1e-9}
.include "$ROOT/build/cases/power.spice"

* supplies and the bank's reference
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 1k

Xdut clk search key0 key1 key2 key3 key4 key5 key6 key7 pd rst_n
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx_b0 blx_b1 blx_b2 blx_b3 blx_b4 blx_b5 blx_b6 blx_b7
+ bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly_b0 bly_b1 bly_b2 bly_b3 bly_b4 bly_b5 bly_b6 bly_b7
+ vref addr0 addr1 addr2 addr3 hit multi ready vdd 0 tcam16x8

* output loads, one flop input and about 100 um of route each
Ca0 addr0 0 20f
Ca1 addr1 0 20f
Ca2 addr2 0 20f
Ca3 addr3 0 20f
Chit hit 0 20f
Cmulti multi 0 20f
Cready ready 0 20f

.save i(Vdd) i(Vref) v(vdd) v(vref_src)
* Bypass and the looser tolerances move no printed figure beyond the rule for a
* simulator option. The 1 ns step limit lets the reset, write and wake-up phases take
* long steps, while the edges and the truncation error still set the steps of a search.
.option bypass=1 itl4=30 abstol=1e-10 vntol=1e-5
.tran 0.1n {t_stop} 0 1n
.csparam t_keys={t_keys}
.csparam t_keys_end={t_keys_end}

.control
run
meas tran idd_avg avg i(Vdd) from=$&t_keys to=$&t_keys_end
meas tran iref_avg avg i(Vref) from=$&t_keys to=$&t_keys_end
meas tran vdd_v avg v(vdd) from=$&t_keys to=$&t_keys_end
meas tran vref_v avg v(vref_src) from=$&t_keys to=$&t_keys_end
let avg_mw = -(idd_avg*vdd_v + iref_avg*vref_v)*1e3
let idd_ma = -idd_avg*1e3
echo "avg_mw = $&avg_mw"
echo "idd_ma = $&idd_ma"
.endc
.end
