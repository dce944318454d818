* Whole macro, sleep current with clk low and read-back after wake-up
.include "$ROOT/build/flow/tcam_seq.spice"
.include "$ROOT/spice/ml_sense.spice"
.include "$ROOT/spice/tcam_array.spice"
.include "$ROOT/spice/mmd.spice"
.include "$ROOT/spice/pe.spice"
.include "$ROOT/spice/vres_block.spice"
.include "$ROOT/spice/tcam16x8.spice"

.param per={period_ns*1e-9}
.include "$ROOT/build/cases/sleep.spice"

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

.save v(clk) v(pd) v(ready) v(addr0) v(addr1) v(addr2) v(addr3) v(hit) v(multi) i(Vdd)
* Bypass and the looser tolerances move no printed figure beyond the rule for a
* simulator option. The 1 ns step limit lets the reset, write and wake-up phases take
* long steps, while the edges and the truncation error still set the steps of a search.
.option bypass=1 itl4=30 abstol=1e-10 vntol=1e-5
.tran 0.1n {t_stop} 0 1n
.csparam t_idd_from={t_idd_from}
.csparam t_idd_to={t_idd_to}

.control
run
meas tran idd_sleep avg i(Vdd) from=$&t_idd_from to=$&t_idd_to
let idd_ua = -idd_sleep*1e6
echo "idd_ua = $&idd_ua"
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let pd = v(pd)
let ready = v(ready)
let addr0 = v(addr0)
let addr1 = v(addr1)
let addr2 = v(addr2)
let addr3 = v(addr3)
let hit = v(hit)
let multi = v(multi)
wrdata sleep.txt clk pd ready addr0 addr1 addr2 addr3 hit multi

* stored halves at the end, for the read-back script
let last = length(time) - 1
foreach w 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach b 0 1 2 3 4 5 6 7
    set half_x = "xdut.xarray.xc{$w}_{$b}.x"
    set half_y = "xdut.xarray.xc{$w}_{$b}.y"
    let stored_x = v($half_x)[last]
    let stored_y = v($half_y)[last]
    echo "stored $w $b $&stored_x $&stored_y"
  end
end
.endc
.end
