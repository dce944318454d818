* Key and search latches, setup and hold against the rising clk edge

.include "$ROOT/build/flow/tcam_seq.spice"
.include "$ROOT/spice/sl_driver.spice"

.param tp={period_ns*1e-9}
.param t1=20n
* ready rises on edge WakeCycles + 3; the sweeps start well after it
.param n0=34
.param count=100
.param step=10p
.param lead=0.5n
* a search taken late delays sl_en by as much at slow, so its sweep starts earlier
.param search_step=20p
.param search_lead=1.5n
.param key_start={t1+(n0-1)*tp-lead}
.param search_start={t1+(n0+count+1)*tp-search_lead}
.param t_stop={t1+(n0+2*count+2)*tp}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* the schedule, read back by the measurement script
Vper per_ns 0 {tp*1e9}
Vt1 t1_ns 0 {t1*1e9}
Vn0 n0_at 0 {n0}
Vcount count_at 0 {count}
Vstep step_ps 0 {step*1e12}
Vlead lead_ns 0 {lead*1e9}
Vsstep search_step_ps 0 {search_step*1e12}
Vslead search_lead_ns 0 {search_lead*1e9}

* clk from a gate of the bank's clock tree
Vclk clk_src 0 pulse(0 {vdd} {t1} 50p 50p {tp/2-50p} {tp})
Xclk clk_src vdd vss vss vdd vdd clk sky130_fd_sc_hd__and2_4
Cclk clk 0 10f

Vpd pd_src 0 pwl(0 {vdd} 12n {vdd} 12.05n 0)
Rpd pd_src pd 100
Vrst rst_src 0 pwl(0 0 2n 0 2.05n {vdd})
Rrst rst_src rst_n 100

* Vernier sweeps: key bit 0, then search, toggle once a period of tp + step, so each edge
* sees the change a step later than the edge before, from lead ahead of it onwards.
Vkey key_src 0 pulse(0 {vdd} {key_start} 50p 50p {tp+step-50p} {2*(tp+step)})
Rkey key_src key 100
Vsrch search_src 0 pulse({vdd} 0 {search_start} 50p 50p {tp+search_step-50p} {2*(tp+search_step)})
Rsrch search_src search 100
Ckey key 0 5f
Csearch search 0 5f

* search lines: eight SL drivers with their lines and the replica's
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
XPRE vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 m=17
Csl_en sl_en 0 29f
Cpre_n pre_n 0 33f

* match_en into the array's en_b inverter
XPEN en_b match_en vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
XNEN en_b match_en vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74
Cen_b en_b 0 80f
Cmatch_en match_en 0 20f

* reply stand-ins as in the seq bench: ml_done about 0.7 ns after sl_en, race_done about
* 0.5 ns after mmrst falls, pe_done about 0.4 ns after pe_strobe
Rml sl_en mld 2.5k
Cml mld 0 120f
Rmp pre_n mlp 2.5k
Cmp mlp 0 100f
Xml mld mlp vss vss vdd vdd ml_done sky130_fd_sc_hd__and2_2
Cml_done ml_done 0 20f
Rrace mmrst mmrst_rc 500
Crace mmrst_rc 0 40f
Xrace vss mmrst_rc mmrst vss vss vdd vdd race_raw sky130_fd_sc_hd__nor3_2
Xrace_buf race_raw vss vss vdd vdd race_done sky130_fd_sc_hd__buf_4
Crace_done race_done 0 20f
Cmmrst mmrst 0 30f
Rpe pe_strobe strobe_rc 1k
Cpe strobe_rc 0 30f
Xpe pe_strobe strobe_rc vss vss vdd vdd pe_done sky130_fd_sc_hd__and2_4
Cpe_done pe_done 0 20f
Cpe_strobe pe_strobe 0 70f
Csclk sclk 0 20f
Cbias bias_en 0 20f
Cready ready 0 20f

XSEQ clk search key vss vss vss vss vss vss vss pd rst_n ml_done race_done pe_done
+ key_q0 key_q1 key_q2 key_q3 key_q4 key_q5 key_q6 key_q7 sl_en pre_n match_en mmrst pe_strobe
+ sclk bias_en ready vdd vss tcam_seq

.save v(vdd) v(per_ns) v(t1_ns) v(n0_at) v(count_at) v(step_ps) v(lead_ns) v(search_step_ps)
+ v(search_lead_ns) v(clk) v(key) v(search) v(ready)
+ v(sl_en) v(sl0) v(slb0)
.tran 50p {t_stop}

.control
run
set wr_singlescale
set wr_vecnames
let vdd = v(vdd)
let per_ns = v(per_ns)
let t1_ns = v(t1_ns)
let n0 = v(n0_at)
let count = v(count_at)
let step_ps = v(step_ps)
let lead_ns = v(lead_ns)
let search_step_ps = v(search_step_ps)
let search_lead_ns = v(search_lead_ns)
let clk = v(clk)
let key = v(key)
let search = v(search)
let ready = v(ready)
let sl_en = v(sl_en)
let sl0 = v(sl0)
let slb0 = v(slb0)
wrdata latch.txt vdd per_ns t1_ns n0 count step_ps lead_ns search_step_ps search_lead_ns clk key search ready sl_en sl0 slb0
.endc
.end
