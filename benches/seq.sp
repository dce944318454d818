* Sequencer alone, with the real gate loads of its outputs and gate stand-ins for the replies
.include "$ROOT/build/flow/tcam_seq.spice"
.include "$ROOT/spice/sl_driver.spice"
.include "$ROOT/spice/out_latch.spice"

.param tp={period_ns*1e-9}
.param t1=20n
* edges 35 and 38 must come after ready, which rises on edge WakeCycles + 3
.param stall_edge=35
.param pd_edge=38
.param t_stop={t1+(pd_edge+2)*tp}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* the schedule, read back in the control section
Vper per_ns 0 {tp*1e9}
Vt1 t1_ns 0 {t1*1e9}
Vstall stall_at 0 {stall_edge}
Vpdat pd_at 0 {pd_edge}

* clk from a gate of the bank's clock tree, stopped low once pd is high
Vclk clk_src 0 pulse(0 {vdd} {t1} 50p 50p {tp/2-50p} {tp})
Von clk_on_src 0 pwl(0 {vdd} {t1+(pd_edge-1)*tp+0.7*tp} {vdd} {t1+(pd_edge-1)*tp+0.7*tp+50p} 0)
Ron clk_on_src clk_on 100
Xclk clk_src clk_on vss vss vdd vdd clk sky130_fd_sc_hd__and2_4
Cclk clk 0 10f

* pd and rst_n, then pd once more in the middle of a search
Vpd pd_src 0 pwl(0 {vdd} 12n {vdd} 12.05n 0 {t1+(pd_edge-1)*tp+1.0n} 0 {t1+(pd_edge-1)*tp+1.05n} {vdd})
Rpd pd_src pd 100
Vrst rst_src 0 pwl(0 0 2n 0 2.05n {vdd})
Rrst rst_src rst_n 100
Vsrch search_src 0 {vdd}
Rsrch search_src search 100

* key bit 0 changes 0.5 ns after every rising edge, and its latch must pass it between the
* fall of sl_en and the next edge
Vkey key_src 0 pulse(0 {vdd} {t1+0.5n} 50p 50p {tp-50p} {2*tp})
Rkey key_src key 100

* search lines and precharge: nine SL drivers with their lines, 17 precharge pfets
XS0 key_q0 sl_en sl0 slb0 vdd vss sl_driver
XS1 key_q1 sl_en sl1 slb1 vdd vss sl_driver
XS2 key_q2 sl_en sl2 slb2 vdd vss sl_driver
XS3 key_q3 sl_en sl3 slb3 vdd vss sl_driver
XS4 key_q4 sl_en sl4 slb4 vdd vss sl_driver
XS5 key_q5 sl_en sl5 slb5 vdd vss sl_driver
XS6 key_q6 sl_en sl6 slb6 vdd vss sl_driver
XS7 key_q7 sl_en sl7 slb7 vdd vss sl_driver
XSR vdd sl_en rsl rslb vdd vss sl_driver
Csl0 sl0 0 45f
Cslb0 slb0 0 45f
Csl7 sl7 0 45f
Cslb7 slb7 0 45f
Crsl rsl 0 45f
XPRE vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 m=17
* wire in the array and to it
Csl_en sl_en 0 29f
Cpre_n pre_n 0 33f

* match_en into the array's en_b inverter and the detector's reference inverter
XPEN en_b match_en vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
XNEN en_b match_en vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74
Cen_b en_b 0 80f
XPRF ref_en_b match_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNRF ref_en_b match_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cmatch_en match_en 0 20f

* replica word stand-in: ml_done rises about 0.7 ns after sl_en and falls about 0.5 ns
* after pre_n
Rml sl_en mld 2.5k
Cml mld 0 120f
Rmp pre_n mlp 2.5k
Cmp mlp 0 100f
Xml mld mlp vss vss vdd vdd ml_done sky130_fd_sc_hd__and2_2
Cml_done ml_done 0 20f

* race stand-in: race_done rises about 0.5 ns after mmrst falls and drops with mmrst.
* blk holds it low for the search at stall_edge, a race that never resolves.
Vblk blk_src 0 pwl(0 0 {t1+(stall_edge-1)*tp} 0 {t1+(stall_edge-1)*tp+50p} {vdd} {t1+stall_edge*tp+2n} {vdd} {t1+stall_edge*tp+2.05n} 0)
Rblk blk_src blk 100
Rrace mmrst mmrst_rc 500
Crace mmrst_rc 0 40f
Xrace blk mmrst_rc mmrst vss vss vdd vdd race_raw sky130_fd_sc_hd__nor3_2
Xrace_buf race_raw vss vss vdd vdd race_done sky130_fd_sc_hd__buf_4
Crace_done race_done 0 20f
Cmmrst mmrst 0 30f

* encoder replica stand-in: pe_done rises about 0.4 ns after pe_strobe and drops with it
Rpe pe_strobe strobe_rc 1k
Cpe strobe_rc 0 30f
Xpe pe_strobe strobe_rc vss vss vdd vdd pe_done sky130_fd_sc_hd__and2_4
Cpe_done pe_done 0 20f
* 30 um of encoder gates and the route
Cpe_strobe pe_strobe 0 70f

* sclk into the six output latches and its route
XQ0 hit_d sclk rst_n q0 vdd vss out_latch
XQ1 hit_d sclk rst_n q1 vdd vss out_latch
XQ2 hit_d sclk rst_n q2 vdd vss out_latch
XQ3 hit_d sclk rst_n q3 vdd vss out_latch
XQ4 hit_d sclk rst_n q4 vdd vss out_latch
XQ5 hit_d sclk rst_n q5 vdd vss out_latch
Vhit hit_d 0 {vdd}
Csclk sclk 0 20f
Cbias bias_en 0 20f
Cready ready 0 20f

XSEQ clk search key vss vss vss vss vss vss vss pd rst_n ml_done race_done pe_done
+ key_q0 key_q1 key_q2 key_q3 key_q4 key_q5 key_q6 key_q7 sl_en pre_n match_en mmrst pe_strobe
+ sclk bias_en ready vdd vss tcam_seq

.save v(vdd) v(per_ns) v(t1_ns) v(stall_at) v(pd_at) v(clk) v(pd) v(ready) v(sl_en) v(pre_n) v(match_en) v(pe_strobe) v(mmrst) v(ml_done)
+ v(race_done) v(pe_done) v(sclk) v(xseq.fin) v(key_q0) v(sl0) v(rsl)
.tran 50p {t_stop}

.control
run
let half = 0.5*v(vdd)[0]
let per = v(per_ns)[0]*1e-9
let first = v(t1_ns)[0]*1e-9
let n_stall = v(stall_at)[0]
let n_pd = v(pd_at)[0]
let t_end = time[length(time)-1] - 1e-12
meas tran t_ready when v(ready)=$&half rise=1
let ready_ns = t_ready*1e9

* first edge after the one that raised ready
let n0 = floor((t_ready - first)/per) + 2

let clk_to_sl_en_ns = 0
let clk_to_pre_n_ns = 0
let ml_done_to_match_en_ns = 0
let ml_done_to_pe_strobe_ns = 0
let done_to_sclk_ns = 0
let sclk_to_sl_en_low_ns = 0
let sclk_to_pre_n_low_ns = 0
let sl_en_low_to_pre_n_low_ns = 10
let match_en_to_mmrst_ns = 0
let sclk_to_strobe_low_ns = 0
let ml_done_low_to_fin_low_ns = 0
let clk_to_fin_low_ns = 0
let searches = 0
let missed = 0
let key_errors = 0

* ordinary searches, each judged within its own period
let n = n0
while n lt n_pd
  if (n ne n_stall) & (n ne n_stall + 1)
    let tg = first + (n - 1.1)*per
    meas tran te when v(clk)=$&half rise=1 td=$&tg
    let tn = te + per
    meas tran a1 when v(sl_en)=$&half rise=1 td=$&te
    meas tran a2 when v(pre_n)=$&half rise=1 td=$&te
    meas tran a3 when v(ml_done)=$&half rise=1 td=$&te
    meas tran a4 when v(match_en)=$&half rise=1 td=$&te
    meas tran a5 when v(pe_strobe)=$&half rise=1 td=$&te
    meas tran a6 when v(race_done)=$&half rise=1 td=$&te
    meas tran a7 when v(pe_done)=$&half rise=1 td=$&te
    meas tran a8 when v(sclk)=$&half rise=1 td=$&te
    * close_n falls with the done signals, beside sclk, so sl_en may fall before sclk
    * is half up: its fall is looked for from the later done signal
    let t_done = max(a6, a7)
    meas tran b1 when v(sl_en)=$&half fall=1 td=$&t_done
    meas tran b2 when v(pre_n)=$&half fall=1 td=$&a8
    meas tran b3 when v(ml_done)=$&half fall=1 td=$&b2
    meas tran b4 when v(xseq.fin)=$&half fall=1 td=$&a8
    meas tran b5 when v(key_q0)=$&half cross=1 td=$&te
    meas tran a9 when v(mmrst)=$&half fall=1 td=$&a4
    meas tran b6 when v(pe_strobe)=$&half fall=1 td=$&a8
    meas tran b7 when v(match_en)=$&half fall=1 td=$&a8
    if (a8 gt te) & (a8 lt tn) & (b4 gt a8) & (b4 lt tn)
      let searches = searches + 1
      let clk_to_sl_en_ns = max(clk_to_sl_en_ns, (a1 - te)*1e9)
      let clk_to_pre_n_ns = max(clk_to_pre_n_ns, (a2 - te)*1e9)
      let ml_done_to_match_en_ns = max(ml_done_to_match_en_ns, (a4 - a3)*1e9)
      let ml_done_to_pe_strobe_ns = max(ml_done_to_pe_strobe_ns, (a5 - a3)*1e9)
      let done_to_sclk_ns = max(done_to_sclk_ns, (a8 - max(a6, a7))*1e9)
      let match_en_to_mmrst_ns = max(match_en_to_mmrst_ns, (a9 - a4)*1e9)
      let sclk_to_strobe_low_ns = max(sclk_to_strobe_low_ns, (max(b6, b7) - a8)*1e9)
      let sclk_to_sl_en_low_ns = max(sclk_to_sl_en_low_ns, (b1 - a8)*1e9)
      let sclk_to_pre_n_low_ns = max(sclk_to_pre_n_low_ns, (b2 - a8)*1e9)
      let sl_en_low_to_pre_n_low_ns = min(sl_en_low_to_pre_n_low_ns, (b2 - b1)*1e9)
      let ml_done_low_to_fin_low_ns = max(ml_done_low_to_fin_low_ns, (b4 - max(b3, te + per/2))*1e9)
      let clk_to_fin_low_ns = max(clk_to_fin_low_ns, (b4 - te)*1e9)
      if (b5 lt b1) | (b5 gt tn)
        let key_errors = key_errors + 1
      end
    else
      let missed = missed + 1
    end
  end
  let n = n + 1
end

* the search at n_stall never sees race_done, so the next edge closes it and starts nothing
let tg = first + (n_stall - 1.1)*per
meas tran ts when v(clk)=$&half rise=1 td=$&tg
meas tran s1 when v(sclk)=$&half rise=1 td=$&ts
meas tran s2 when v(sl_en)=$&half fall=1 td=$&ts
meas tran s3 when v(sl_en)=$&half rise=1 td=$&s2
let stall_closed = (s1 gt ts + per) & (s1 lt ts + per + 1.5e-9)
let stall_restarts = (s3 lt ts + 2*per)
let stall_to_sclk_ns = (s1 - ts - per)*1e9

* pd in the middle of a search returns every step to idle
meas tran p1 when v(pd)=$&half rise=1 td=$&first
meas tran p2 when v(sl_en)=$&half fall=1 td=$&p1
meas tran p3 when v(pre_n)=$&half fall=1 td=$&p1
let pd_to_idle_ns = (p3 - p1)*1e9
meas tran p4 max v(sclk) from=$&p1 to=$&t_end
let pd_sclk = p4 gt half
* match_en may still be falling from a search that pd cut short, so it is judged from
* 0.3 ns after pre_n is low
let p_idle = p3 + 0.3e-9
meas tran p7 max v(match_en) from=$&p_idle to=$&t_end
let pd_match_en = p7 gt half
meas tran p5 find v(sl_en) at=$&t_end
meas tran p6 find v(pre_n) at=$&t_end
let pd_idle = (p5 lt half) & (p6 lt half)

echo "ready_ns = $&ready_ns"
echo "searches = $&searches"
echo "missed_searches = $&missed"
echo "clk_to_sl_en_ns = $&clk_to_sl_en_ns"
echo "clk_to_pre_n_ns = $&clk_to_pre_n_ns"
echo "ml_done_to_match_en_ns = $&ml_done_to_match_en_ns"
echo "ml_done_to_pe_strobe_ns = $&ml_done_to_pe_strobe_ns"
echo "done_to_sclk_ns = $&done_to_sclk_ns"
echo "match_en_to_mmrst_ns = $&match_en_to_mmrst_ns"
echo "sclk_to_strobe_low_ns = $&sclk_to_strobe_low_ns"
echo "stall_to_sclk_ns = $&stall_to_sclk_ns"
echo "sclk_to_sl_en_low_ns = $&sclk_to_sl_en_low_ns"
echo "sclk_to_pre_n_low_ns = $&sclk_to_pre_n_low_ns"
echo "sl_en_low_to_pre_n_low_ns = $&sl_en_low_to_pre_n_low_ns"
echo "ml_done_low_to_fin_low_ns = $&ml_done_low_to_fin_low_ns"
echo "clk_to_fin_low_ns = $&clk_to_fin_low_ns"
echo "key_errors = $&key_errors"
echo "stall_closed = $&stall_closed"
echo "stall_restarts = $&stall_restarts"
echo "pd_to_idle_ns = $&pd_to_idle_ns"
echo "pd_sclk = $&pd_sclk"
echo "pd_match_en = $&pd_match_en"
echo "pd_idle = $&pd_idle"
.endc
.end
