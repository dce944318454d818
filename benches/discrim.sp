* Detector discrimination, 0 1 2 and 16 matches, with match drivers and the V_RES block

.include "$ROOT/spice/match_gate.spice"
.include "$ROOT/spice/out_latch.spice"
.include "$ROOT/spice/mmd_core.spice"
.include "$ROOT/spice/mmd_latch.spice"
.include "$ROOT/spice/mmd.spice"
.include "$ROOT/spice/vres_divider.spice"
.include "$ROOT/spice/vres_bias.spice"
.include "$ROOT/spice/vres_amp.spice"
.include "$ROOT/spice/vres_block.spice"

* supplies and reference
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 100
Vbias bias_en_src 0 {vdd}
Rbias bias_en_src bias_en 1k

* one race a cycle from 2 ns: none, word 15, words 0 and 15, all 16
* misses rise at the cycle start, match_en at +0.5 ns, mmrst falls at +0.6 ns
* and the race ends at +3.0 ns, when mmrst rises again; misses fall at +3.4 ns
Vmiss0 miss0_src 0 pwl(0 0 2n 0 2.05n {vdd} 5.4n {vdd} 5.45n 0 7n 0 7.05n {vdd} 10.4n {vdd} 10.45n 0)
Vmiss1 miss1_src 0 pwl(0 0 2n 0 2.05n {vdd} 5.4n {vdd} 5.45n 0 7n 0 7.05n {vdd} 10.4n {vdd} 10.45n 0 12n 0 12.05n {vdd} 15.4n {vdd} 15.45n 0)
Vmiss15 miss15_src 0 pwl(0 0 2n 0 2.05n {vdd} 5.4n {vdd} 5.45n 0)
Ven match_en_src 0 pwl(0 0 2.5n 0 2.55n {vdd} 4.9n {vdd} 4.95n 0 7.5n 0 7.55n {vdd} 9.9n {vdd} 9.95n 0 12.5n 0 12.55n {vdd} 14.9n {vdd} 14.95n 0 17.5n 0 17.55n {vdd} 19.9n {vdd} 19.95n 0)
Vrst mmrst_src 0 pwl(0 {vdd} 2.6n {vdd} 2.65n 0 5n 0 5.05n {vdd} 7.6n {vdd} 7.65n 0 10n 0 10.05n {vdd} 12.6n {vdd} 12.65n 0 15n 0 15.05n {vdd} 17.6n {vdd} 17.65n 0 20n 0 20.05n {vdd})
Vpe pe_done_src 0 pwl(0 0 2.9n 0 2.95n {vdd} 5n {vdd} 5.05n 0 7.9n 0 7.95n {vdd} 10n {vdd} 10.05n 0 12.9n 0 12.95n {vdd} 15n {vdd} 15.05n 0 17.9n 0 17.95n {vdd} 20n {vdd} 20.05n 0)
Vrstn rst_n_src 0 pwl(0 0 1n 0 1.05n {vdd})

* sequencer outputs through the drive of a small logic gate
Ren match_en_src match_en 1k
Rrst mmrst_src mmrst 1k
Rpe pe_done_src pe_done 1k
Rrstn rst_n_src rst_n 1k

* miss inputs, each through its own source impedance
Rmiss0 miss0_src miss0 1k
Rmiss1 miss1_src miss1 1k
Rmiss2 miss1_src miss2 1k
Rmiss3 miss1_src miss3 1k
Rmiss4 miss1_src miss4 1k
Rmiss5 miss1_src miss5 1k
Rmiss6 miss1_src miss6 1k
Rmiss7 miss1_src miss7 1k
Rmiss8 miss1_src miss8 1k
Rmiss9 miss1_src miss9 1k
Rmiss10 miss1_src miss10 1k
Rmiss11 miss1_src miss11 1k
Rmiss12 miss1_src miss12 1k
Rmiss13 miss1_src miss13 1k
Rmiss14 miss1_src miss14 1k
Rmiss15 miss15_src miss15 1k

* array-side match_en inverter, sized for 16 match gates
XPEB en_b match_en vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14 ps=14
XNEB en_b match_en 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3

* match gates with their wires, 124 um (24.8 fF) each as routed to equal length, and 3 fF for the encoder's gates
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
Cm0 match0 0 27.8f
Cm1 match1 0 27.8f
Cm2 match2 0 27.8f
Cm3 match3 0 27.8f
Cm4 match4 0 27.8f
Cm5 match5 0 27.8f
Cm6 match6 0 27.8f
Cm7 match7 0 27.8f
Cm8 match8 0 27.8f
Cm9 match9 0 27.8f
Cm10 match10 0 27.8f
Cm11 match11 0 27.8f
Cm12 match12 0 27.8f
Cm13 match13 0 27.8f
Cm14 match14 0 27.8f
Cm15 match15 0 27.8f

* V_RES block as transistors, awake from the start
Xvres vref bias_en vres nbias vdd 0 vres_block

Xmmd match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 en_b mmrst sclk rst_n vres nbias bias_en race_done multi vdd 0 mmd

* sequencer's sclk gate, race_done AND pe_done
XPS1 sclk_b race_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPS2 sclk_b pe_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNS1 sclk_b race_done ns 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XNS2 ns pe_done 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.13 ps=2.26
XPS3 sclk sclk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNS3 sclk sclk_b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* output pin load
Cmulti multi 0 10f

.save v(vdd) v(mmrst) v(race_done) v(multi) v(vres) v(xmmd.xcore.mmsp) v(xmmd.xcore.rmmsp)
.tran 5p 22.5n

.control
run
meas tran vdd_v find v(vdd) at=1n
meas tran v0 find v(vres) at=2.5n
meas tran vmax max v(vres) from=2.5n to=21n
meas tran vmin min v(vres) from=2.5n to=21n
let half = vdd_v / 2

* crossings, each cut off at the race end by adding mmrst (low during the race)
let done = v(race_done) + v(mmrst)
let mcross = v(xmmd.xcore.mmsp) + v(mmrst)
let rcross = v(xmmd.xcore.rmmsp) + v(mmrst)

let wrong = 0
let worst_ns = 0
let margin = 1
let expect = vector(4)
let expect[0] = 0
let expect[1] = 0
let expect[2] = 1
let expect[3] = 1
let k = 0
while k < 4
  let start = 2.6e-9 + 5e-9 * k
  let read = 4.95e-9 + 5e-9 * k
  let stop = 5e-9 + 5e-9 * k
  meas tran tfall when v(mmrst) = half fall = 1 from = $&start
  let from = tfall + 10e-12
  meas tran tdone when done = half rise = 1 from = $&from
  meas tran tm when mcross = half rise = 1 from = $&from
  meas tran tr when rcross = half rise = 1 from = $&from
  meas tran q find v(multi) at = $&read
  let decided = q gt half
  if tdone ge stop - 20e-12
    let wrong = wrong + 1
  else
    if decided ne expect[k]
      let wrong = wrong + 1
    end
  end
  let delay = tdone - tfall
  if delay gt worst_ns
    let worst_ns = delay
  end
  if expect[k] eq 0
    let gap = tr - tm
  else
    let gap = tm - tr
  end
  if gap lt margin
    let margin = gap
  end
  echo "race $&k: q = $&q, race_done after $&delay s, mmsp at $&tm s, rmmsp at $&tr s"
  let k = k + 1
end

let decision_ns = worst_ns * 1e9
let margin_ns = margin * 1e9
let up = vmax - v0
let down = v0 - vmin
let vres_disturb_mv = 1e3 * (up gt down ? up : down)
echo "wrong_decisions = $&wrong"
echo "decision_ns = $&decision_ns"
echo "margin_ns = $&margin_ns"
echo "vres_disturb_mv = $&vres_disturb_mv"
.endc
.end
