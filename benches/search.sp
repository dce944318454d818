* Whole macro, wake-up and the 64-key search pattern
.include "$ROOT/build/flow/tcam_seq.spice"
.include "$ROOT/spice/ml_sense.spice"
.include "$ROOT/spice/tcam_array.spice"
.include "$ROOT/spice/mmd.spice"
.include "$ROOT/spice/pe.spice"
.include "$ROOT/spice/vres_block.spice"
.include "$ROOT/spice/tcam16x8.spice"

.param per={period_ns*1e-9}
.include "$ROOT/build/cases/search.spice"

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
.param out_load_ff=20
Ca0 addr0 0 {out_load_ff*1e-15}
Ca1 addr1 0 {out_load_ff*1e-15}
Ca2 addr2 0 {out_load_ff*1e-15}
Ca3 addr3 0 {out_load_ff*1e-15}
Chit hit 0 {out_load_ff*1e-15}
Cmulti multi 0 {out_load_ff*1e-15}
Cready ready 0 {out_load_ff*1e-15}

* probes, with the matchlines, sense outputs and encoder lines for the margins and fin
* for the closure
.save v(clk) v(pd) v(rst_n) v(ready) v(addr0) v(addr1) v(addr2) v(addr3) v(hit) v(multi)
+ v(xdut.vres) v(xdut.sl_en) v(xdut.pre_n) v(xdut.match_en) v(xdut.ml_done)
+ v(xdut.race_done) v(xdut.pe_done) v(xdut.sclk) v(xdut.xseq.fin)
+ v(xdut.xarray.ml0) v(xdut.xarray.ml1) v(xdut.xarray.ml2) v(xdut.xarray.ml3)
+ v(xdut.xarray.ml4) v(xdut.xarray.ml5) v(xdut.xarray.ml6) v(xdut.xarray.ml7)
+ v(xdut.xarray.ml8) v(xdut.xarray.ml9) v(xdut.xarray.ml10) v(xdut.xarray.ml11)
+ v(xdut.xarray.ml12) v(xdut.xarray.ml13) v(xdut.xarray.ml14) v(xdut.xarray.ml15)
+ v(xdut.xarray.xsense0.miss) v(xdut.xarray.xsense1.miss) v(xdut.xarray.xsense2.miss)
+ v(xdut.xarray.xsense3.miss) v(xdut.xarray.xsense4.miss) v(xdut.xarray.xsense5.miss)
+ v(xdut.xarray.xsense6.miss) v(xdut.xarray.xsense7.miss) v(xdut.xarray.xsense8.miss)
+ v(xdut.xarray.xsense9.miss) v(xdut.xarray.xsense10.miss) v(xdut.xarray.xsense11.miss)
+ v(xdut.xarray.xsense12.miss) v(xdut.xarray.xsense13.miss) v(xdut.xarray.xsense14.miss)
+ v(xdut.xarray.xsense15.miss) v(xdut.xpe.code0) v(xdut.xpe.code1) v(xdut.xpe.code2)
+ v(xdut.xpe.code3)
* Bypass and the looser tolerances move no printed figure beyond the rule for a
* simulator option. The 1 ns step limit lets the reset, write and wake-up phases take
* long steps, while the edges and the truncation error still set the steps of a search.
.option bypass=1 itl4=30 abstol=1e-10 vntol=1e-5
.tran 0.1n {t_stop} 0 1n

.control
run
set wr_singlescale
set wr_vecnames
let vres = v(xdut.vres)
let sl_en = v(xdut.sl_en)
let pre_n = v(xdut.pre_n)
let match_en = v(xdut.match_en)
let ml_done = v(xdut.ml_done)
let race_done = v(xdut.race_done)
let pe_done = v(xdut.pe_done)
let sclk = v(xdut.sclk)
let fin = v(xdut.xseq.fin)
let clk = v(clk)
let pd = v(pd)
let rst_n = v(rst_n)
let ready = v(ready)
let addr0 = v(addr0)
let addr1 = v(addr1)
let addr2 = v(addr2)
let addr3 = v(addr3)
let hit = v(hit)
let multi = v(multi)
let ml0 = v(xdut.xarray.ml0)
let ml1 = v(xdut.xarray.ml1)
let ml2 = v(xdut.xarray.ml2)
let ml3 = v(xdut.xarray.ml3)
let ml4 = v(xdut.xarray.ml4)
let ml5 = v(xdut.xarray.ml5)
let ml6 = v(xdut.xarray.ml6)
let ml7 = v(xdut.xarray.ml7)
let ml8 = v(xdut.xarray.ml8)
let ml9 = v(xdut.xarray.ml9)
let ml10 = v(xdut.xarray.ml10)
let ml11 = v(xdut.xarray.ml11)
let ml12 = v(xdut.xarray.ml12)
let ml13 = v(xdut.xarray.ml13)
let ml14 = v(xdut.xarray.ml14)
let ml15 = v(xdut.xarray.ml15)
let miss0 = v(xdut.xarray.xsense0.miss)
let miss1 = v(xdut.xarray.xsense1.miss)
let miss2 = v(xdut.xarray.xsense2.miss)
let miss3 = v(xdut.xarray.xsense3.miss)
let miss4 = v(xdut.xarray.xsense4.miss)
let miss5 = v(xdut.xarray.xsense5.miss)
let miss6 = v(xdut.xarray.xsense6.miss)
let miss7 = v(xdut.xarray.xsense7.miss)
let miss8 = v(xdut.xarray.xsense8.miss)
let miss9 = v(xdut.xarray.xsense9.miss)
let miss10 = v(xdut.xarray.xsense10.miss)
let miss11 = v(xdut.xarray.xsense11.miss)
let miss12 = v(xdut.xarray.xsense12.miss)
let miss13 = v(xdut.xarray.xsense13.miss)
let miss14 = v(xdut.xarray.xsense14.miss)
let miss15 = v(xdut.xarray.xsense15.miss)
let code0 = v(xdut.xpe.code0)
let code1 = v(xdut.xpe.code1)
let code2 = v(xdut.xpe.code2)
let code3 = v(xdut.xpe.code3)
wrdata search.txt clk pd rst_n ready addr0 addr1 addr2 addr3 hit multi vres sl_en pre_n match_en ml_done race_done pe_done sclk fin ml0 ml1 ml2 ml3 ml4 ml5 ml6 ml7 ml8 ml9 ml10 ml11 ml12 ml13 ml14 ml15 miss0 miss1 miss2 miss3 miss4 miss5 miss6 miss7 miss8 miss9 miss10 miss11 miss12 miss13 miss14 miss15 code0 code1 code2 code3
.endc
.end
