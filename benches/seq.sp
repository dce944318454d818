* Sequencer alone, analog replies from delay stand-ins
.include "$ROOT/build/logic/tcam_seq.spice"

Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 20n 50p 50p {period_ns*0.5e-9-50p} {period_ns*1e-9})
Rclk clk_src clk 100
Vpd pd_src 0 pwl(0 {vdd} 12n {vdd} 12.05n 0)
Rpd pd_src pd 100
Vrst rst_src 0 pwl(0 0 2n 0 2.05n {vdd})
Rrst rst_src rst_n 100
Vsrch search_src 0 {vdd}
Rsrch search_src search 100
Vkey key_src 0 0
Rkey key_src key 100

* stand-ins for the replica, the race and the encoder replica
Rml sl_en mld 3k
Cml mld 0 100f
Xml mld vss vss vdd vdd ml_done sky130_fd_sc_hd__buf_1
Rrace mmrst_b rd 3k
Crace rd 0 100f
Xinv mmrst vss vss vdd vdd mmrst_b sky130_fd_sc_hd__inv_1
Xrd rd vss vss vdd vdd race_done sky130_fd_sc_hd__buf_1
Rpe pe_strobe pd1 3k
Cpe pd1 0 80f
Xpd pd1 vss vss vdd vdd pe_done sky130_fd_sc_hd__buf_1
Vss vss 0 0

XS clk search key key key key key key key key pd rst_n ml_done race_done pe_done
+ q0 q1 q2 q3 q4 q5 q6 q7 sl_en pre_n match_en mmrst pe_strobe sclk bias_en ready vdd vss tcam_seq
Cl1 sl_en 0 40f
Cl2 pre_n 0 40f
Cl3 match_en 0 20f
Cl4 sclk 0 30f

.save v(clk) v(sl_en) v(pre_n) v(match_en) v(sclk) v(ready) v(mmrst) v(pe_strobe) v(ml_done)
.tran 0.1n 340n
.control
run
meas tran t_ready when v(ready)=0.9 rise=1
meas tran n_sclk_end find v(sclk) at=339n
let nsearch = 0
meas tran t_last_clk when v(clk)=0.9 rise=60
meas tran t_last_sclk when v(sclk)=0.9 rise=1 from=t_last_clk
let lat = (t_last_sclk - t_last_clk)*1e9
echo "ready_ns = $&t_ready"
echo "clk_to_sclk_ns = $&lat"
.endc
.end
