* PE testbench, 14 searches through the array's match gates

.include "$ROOT/spice/pe_cell.spice"
.include "$ROOT/spice/pe_encoder.spice"
.include "$ROOT/spice/pe.spice"
.include "$ROOT/spice/match_gate.spice"
.include "$ROOT/spice/out_latch.spice"

.param tp={period_ns*1e-9}
* output pin load, one flop input and about 100 um of route each
.param out_load_ff=20
.csparam period={period_ns*1e-9}
.csparam vsup={vdd}

* supplies, the PE on its own
Vdd vdd 0 {vdd}
Vpe vpe 0 {vdd}

* Searches start at k*tp, with cycle 0 under reset. Matching words and the expected address:
*   1: 15 -> 15        2: 0 15 -> 0       3: 13 -> 13        4: 12 13 -> 12
*   5: all -> 0        6: none            7: 4-7 -> 4        8: 10 -> 10
*   9: 1 6 11 12 -> 1  10: none           11: 7 -> 7         12: 11 14 -> 11
*  13: 3 -> 3          14: 15 -> 15
* miss inputs, as the matchline sense inverters give them
Vmiss0 miss_src0 0 pwl(0 {vdd} {2*tp+0.2e-9} {vdd} {2*tp+0.3e-9} 0 {3*tp+0.2e-9} 0 {3*tp+0.3e-9} {vdd} {5*tp+0.2e-9} {vdd} {5*tp+0.3e-9} 0 {6*tp+0.2e-9} 0 {6*tp+0.3e-9} {vdd})
Vmiss1 miss_src1 0 pwl(0 {vdd} {5*tp+0.2e-9} {vdd} {5*tp+0.3e-9} 0 {6*tp+0.2e-9} 0 {6*tp+0.3e-9} {vdd} {9*tp+0.2e-9} {vdd} {9*tp+0.3e-9} 0 {10*tp+0.2e-9} 0 {10*tp+0.3e-9} {vdd})
Vmiss2 miss_src2 0 pwl(0 {vdd} {5*tp+0.2e-9} {vdd} {5*tp+0.3e-9} 0 {6*tp+0.2e-9} 0 {6*tp+0.3e-9} {vdd})
Vmiss3 miss_src3 0 pwl(0 {vdd} {5*tp+0.2e-9} {vdd} {5*tp+0.3e-9} 0 {6*tp+0.2e-9} 0 {6*tp+0.3e-9} {vdd} {13*tp+0.2e-9} {vdd} {13*tp+0.3e-9} 0 {14*tp+0.2e-9} 0 {14*tp+0.3e-9} {vdd})
Vmiss4 miss_src4 0 pwl(0 {vdd} {5*tp+0.2e-9} {vdd} {5*tp+0.3e-9} 0 {6*tp+0.2e-9} 0 {6*tp+0.3e-9} {vdd} {7*tp+0.2e-9} {vdd} {7*tp+0.3e-9} 0 {8*tp+0.2e-9} 0 {8*tp+0.3e-9} {vdd})
Vmiss5 miss_src5 0 pwl(0 {vdd} {5*tp+0.2e-9} {vdd} {5*tp+0.3e-9} 0 {6*tp+0.2e-9} 0 {6*tp+0.3e-9} {vdd} {7*tp+0.2e-9} {vdd} {7*tp+0.3e-9} 0 {8*tp+0.2e-9} 0 {8*tp+0.3e-9} {vdd})
Vmiss6 miss_src6 0 pwl(0 {vdd} {5*tp+0.2e-9} {vdd} {5*tp+0.3e-9} 0 {6*tp+0.2e-9} 0 {6*tp+0.3e-9} {vdd} {7*tp+0.2e-9} {vdd} {7*tp+0.3e-9} 0 {8*tp+0.2e-9} 0 {8*tp+0.3e-9} {vdd} {9*tp+0.2e-9} {vdd} {9*tp+0.3e-9} 0 {10*tp+0.2e-9} 0 {10*tp+0.3e-9} {vdd})
Vmiss7 miss_src7 0 pwl(0 {vdd} {5*tp+0.2e-9} {vdd} {5*tp+0.3e-9} 0 {6*tp+0.2e-9} 0 {6*tp+0.3e-9} {vdd} {7*tp+0.2e-9} {vdd} {7*tp+0.3e-9} 0 {8*tp+0.2e-9} 0 {8*tp+0.3e-9} {vdd} {11*tp+0.2e-9} {vdd} {11*tp+0.3e-9} 0 {12*tp+0.2e-9} 0 {12*tp+0.3e-9} {vdd})
Vmiss8 miss_src8 0 pwl(0 {vdd} {5*tp+0.2e-9} {vdd} {5*tp+0.3e-9} 0 {6*tp+0.2e-9} 0 {6*tp+0.3e-9} {vdd})
Vmiss9 miss_src9 0 pwl(0 {vdd} {5*tp+0.2e-9} {vdd} {5*tp+0.3e-9} 0 {6*tp+0.2e-9} 0 {6*tp+0.3e-9} {vdd})
Vmiss10 miss_src10 0 pwl(0 {vdd} {5*tp+0.2e-9} {vdd} {5*tp+0.3e-9} 0 {6*tp+0.2e-9} 0 {6*tp+0.3e-9} {vdd} {8*tp+0.2e-9} {vdd} {8*tp+0.3e-9} 0 {9*tp+0.2e-9} 0 {9*tp+0.3e-9} {vdd})
Vmiss11 miss_src11 0 pwl(0 {vdd} {5*tp+0.2e-9} {vdd} {5*tp+0.3e-9} 0 {6*tp+0.2e-9} 0 {6*tp+0.3e-9} {vdd} {9*tp+0.2e-9} {vdd} {9*tp+0.3e-9} 0 {10*tp+0.2e-9} 0 {10*tp+0.3e-9} {vdd} {12*tp+0.2e-9} {vdd} {12*tp+0.3e-9} 0 {13*tp+0.2e-9} 0 {13*tp+0.3e-9} {vdd})
Vmiss12 miss_src12 0 pwl(0 {vdd} {4*tp+0.2e-9} {vdd} {4*tp+0.3e-9} 0 {6*tp+0.2e-9} 0 {6*tp+0.3e-9} {vdd} {9*tp+0.2e-9} {vdd} {9*tp+0.3e-9} 0 {10*tp+0.2e-9} 0 {10*tp+0.3e-9} {vdd})
Vmiss13 miss_src13 0 pwl(0 {vdd} {3*tp+0.2e-9} {vdd} {3*tp+0.3e-9} 0 {6*tp+0.2e-9} 0 {6*tp+0.3e-9} {vdd})
Vmiss14 miss_src14 0 pwl(0 {vdd} {5*tp+0.2e-9} {vdd} {5*tp+0.3e-9} 0 {6*tp+0.2e-9} 0 {6*tp+0.3e-9} {vdd} {12*tp+0.2e-9} {vdd} {12*tp+0.3e-9} 0 {13*tp+0.2e-9} 0 {13*tp+0.3e-9} {vdd})
Vmiss15 miss_src15 0 pwl(0 {vdd} {1*tp+0.2e-9} {vdd} {1*tp+0.3e-9} 0 {3*tp+0.2e-9} 0 {3*tp+0.3e-9} {vdd} {5*tp+0.2e-9} {vdd} {5*tp+0.3e-9} 0 {6*tp+0.2e-9} 0 {6*tp+0.3e-9} {vdd} {14*tp+0.2e-9} {vdd} {14*tp+0.3e-9} 0)
Rmiss0 miss_src0 miss0 2k
Rmiss1 miss_src1 miss1 2k
Rmiss2 miss_src2 miss2 2k
Rmiss3 miss_src3 miss3 2k
Rmiss4 miss_src4 miss4 2k
Rmiss5 miss_src5 miss5 2k
Rmiss6 miss_src6 miss6 2k
Rmiss7 miss_src7 miss7 2k
Rmiss8 miss_src8 miss8 2k
Rmiss9 miss_src9 miss9 2k
Rmiss10 miss_src10 miss10 2k
Rmiss11 miss_src11 miss11 2k
Rmiss12 miss_src12 miss12 2k
Rmiss13 miss_src13 miss13 2k
Rmiss14 miss_src14 miss14 2k
Rmiss15 miss_src15 miss15 2k

* match_en rises 1 ns into each search and falls at 3 ns (step 5)
Ven en_src 0 pulse(0 {vdd} {tp+1e-9} 100p 100p 1.9n {tp})
Ren en_src match_en 200
XPen en_b match_en vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14 ps=14
XNen en_b match_en 0 0 sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74
* estimated wire load, en_b across the match gates
Cen en_b 0 13f

* match gates, one a word
Xmg0 miss0 en_b match0 vdd 0 match_gate
Xmg1 miss1 en_b match1 vdd 0 match_gate
Xmg2 miss2 en_b match2 vdd 0 match_gate
Xmg3 miss3 en_b match3 vdd 0 match_gate
Xmg4 miss4 en_b match4 vdd 0 match_gate
Xmg5 miss5 en_b match5 vdd 0 match_gate
Xmg6 miss6 en_b match6 vdd 0 match_gate
Xmg7 miss7 en_b match7 vdd 0 match_gate
Xmg8 miss8 en_b match8 vdd 0 match_gate
Xmg9 miss9 en_b match9 vdd 0 match_gate
Xmg10 miss10 en_b match10 vdd 0 match_gate
Xmg11 miss11 en_b match11 vdd 0 match_gate
Xmg12 miss12 en_b match12 vdd 0 match_gate
Xmg13 miss13 en_b match13 vdd 0 match_gate
Xmg14 miss14 en_b match14 vdd 0 match_gate
Xmg15 miss15 en_b match15 vdd 0 match_gate
* estimated wire load, 60 um of match wire each
Cm0 match0 0 12f
Cm1 match1 0 12f
Cm2 match2 0 12f
Cm3 match3 0 12f
Cm4 match4 0 12f
Cm5 match5 0 12f
Cm6 match6 0 12f
Cm7 match7 0 12f
Cm8 match8 0 12f
Cm9 match9 0 12f
Cm10 match10 0 12f
Cm11 match11 0 12f
Cm12 match12 0 12f
Cm13 match13 0 12f
Cm14 match14 0 12f
Cm15 match15 0 12f

* pe_strobe leaves the sequencer beside match_en, from its own gate
Rstrobe en_src pe_strobe 200
* estimated wire load, along the PE column
Cstrobe pe_strobe 0 13f

Vrst rst_src 0 pwl(0 0 1n 0 1.1n {vdd})
Rrst rst_src rst_n 1k

Xpe match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11
+ match12 match13 match14 match15 pe_strobe sclk rst_n addr0 addr1 addr2 addr3 hit pe_done
+ vpe 0 pe

* sclk = race_done AND pe_done, with race_done held high here
XPa1 sclk_b pe_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPa2 sclk_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNa1 sclk_b pe_done na 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNa2 na vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPa3 sclk sclk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNa3 sclk sclk_b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* estimated wire load, sclk along the output latches
Csclk sclk 0 13f

* output pin loads
Ca0 addr0 0 {out_load_ff*1e-15}
Ca1 addr1 0 {out_load_ff*1e-15}
Ca2 addr2 0 {out_load_ff*1e-15}
Ca3 addr3 0 {out_load_ff*1e-15}
Chit hit 0 {out_load_ff*1e-15}

.save v(pe_strobe) v(pe_done) v(sclk) v(addr0) v(addr1) v(addr2) v(addr3) v(hit)
.save v(xpe.code0) v(xpe.code1) v(xpe.code2) v(xpe.code3) i(vpe)
.save v(xpe.sel_b0) v(xpe.sel_b3) v(xpe.sel_b12) v(xpe.sel_b15)
.tran 10p {15*tp}

.control
run
let half = vsup/2
let high = 0.9*vsup

* word 15 alone, search 1
let t0 = period
meas tran t_strobe when v(pe_strobe)=$&half rise=1 td=$&t0
meas tran t_done when v(pe_done)=$&half rise=1 td=$&t0
meas tran t_code0 when v(xpe.code0)=$&high rise=1 td=$&t0
meas tran t_code1 when v(xpe.code1)=$&high rise=1 td=$&t0
meas tran t_code2 when v(xpe.code2)=$&high rise=1 td=$&t0
meas tran t_code3 when v(xpe.code3)=$&high rise=1 td=$&t0
let settled = max(max(t_code0, t_code1), max(t_code2, t_code3))
let pe_done_ns = (t_done - t_strobe)*1e9
let addr_margin_ns = (t_done - settled)*1e9

* sclk to the latched outputs, every one rising from reset
meas tran t_sclk when v(sclk)=$&half rise=1 td=$&t0
meas tran t_q0 when v(addr0)=$&half rise=1 td=$&t0
meas tran t_q1 when v(addr1)=$&half rise=1 td=$&t0
meas tran t_q2 when v(addr2)=$&half rise=1 td=$&t0
meas tran t_q3 when v(addr3)=$&half rise=1 td=$&t0
meas tran t_qh when v(hit)=$&half rise=1 td=$&t0
let latched = max(max(max(t_q0, t_q1), max(t_q2, t_q3)), t_qh)
let out_ns = (latched - t_sclk)*1e9

* Address time of the lowest match, for words 15, 0, 12 and 3 (searches 1, 2, 4 and 13):
* pe_strobe to the word's select, plus the encoder lines' own time, taken on word 15 alone
meas tran t_sel15 when v(xpe.sel_b15)=$&half fall=1 td=$&t0
let t_line = settled - t_sel15
let addr_15_ns = (t_sel15 - t_strobe + t_line)*1e9
let t2 = 2*period
meas tran t_strobe2 when v(pe_strobe)=$&half rise=1 td=$&t2
meas tran t_sel0 when v(xpe.sel_b0)=$&half fall=1 td=$&t2
let addr_0_ns = (t_sel0 - t_strobe2 + t_line)*1e9
let t4 = 4*period
meas tran t_strobe4 when v(pe_strobe)=$&half rise=1 td=$&t4
meas tran t_sel12 when v(xpe.sel_b12)=$&half fall=1 td=$&t4
let addr_12_ns = (t_sel12 - t_strobe4 + t_line)*1e9
let t13 = 13*period
meas tran t_strobe13 when v(pe_strobe)=$&half rise=1 td=$&t13
meas tran t_sel3 when v(xpe.sel_b3)=$&half fall=1 td=$&t13
let addr_3_ns = (t_sel3 - t_strobe13 + t_line)*1e9

let t1 = 15*period
meas tran i_avg avg i(vpe) from=$&t0 to=$&t1
let pe_avg_ua = -i_avg*1e6
echo "pe_done_ns = $&pe_done_ns"
echo "addr_margin_ns = $&addr_margin_ns"
echo "out_ns = $&out_ns"
echo "addr_0_ns = $&addr_0_ns"
echo "addr_3_ns = $&addr_3_ns"
echo "addr_12_ns = $&addr_12_ns"
echo "addr_15_ns = $&addr_15_ns"
echo "pe_avg_ua = $&pe_avg_ua"

* latched outputs, read late in each cycle
* linearize steps at the 10 ps of .tran and opens a plot of its own
let points = period/10e-12
set threshold = "$&half"
set points = "$&points"
linearize v(addr0) v(addr1) v(addr2) v(addr3) v(hit)
let half = $threshold
compose want_addr values 0 15 0 13 12 0 0 4 10 1 0 7 11 3 15
compose want_hit values 0 1 1 1 1 1 0 1 1 1 0 1 1 1 1
let errors = 0
let hit_errors = 0
let k = 0
while k < 15
  let idx = floor((k + 0.9)*$points + 0.5)
  let want = want_addr[k]
  let bit0 = want - 2*floor(want/2)
  let bit1 = floor(want/2) - 2*floor(want/4)
  let bit2 = floor(want/4) - 2*floor(want/8)
  let bit3 = floor(want/8)
  let errors = errors + abs((v(addr0)[idx] gt half) - bit0) + abs((v(addr1)[idx] gt half) - bit1)
  let errors = errors + abs((v(addr2)[idx] gt half) - bit2) + abs((v(addr3)[idx] gt half) - bit3)
  let hit_errors = hit_errors + abs((v(hit)[idx] gt half) - want_hit[k])
  let k = k + 1
end
let errors = errors + hit_errors
let hit_ok = hit_errors eq 0

echo "errors = $&errors"
echo "hit_ok = $&hit_ok"
.endc
.end
