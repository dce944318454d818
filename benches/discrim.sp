* Detector discrimination, every word and pair that can misjudge a die, with match drivers and the V_RES block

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

* Each race is its own transient from rest, with the misses set beforehand by alter.
* The outputs are cleared, pe_done is up, then match_en rises at 0.3 ns and falls at
* 2.3 ns, which ends a race that has not resolved. multi is read at 2.95 ns, because the
* output latch takes about 0.3 ns into its 20 fF at slow after a late race.
Vrstn rst_n_src 0 pwl(0 0 0.1n 0 0.15n {vdd})
Vpe pe_done_src 0 pwl(0 0 0.15n 0 0.2n {vdd})
Ven enable_n_src 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0 2.3n 0 2.35n {vdd})
Rrstn rst_n_src rst_n 1k
Rpe pe_done_src pe_done 1k
Ren enable_n_src enable_n 1k

* the sequencer's own cells: its match_en driver and the inverter that makes mmrst
Xseqen enable_n 0 0 vdd vdd match_en sky130_fd_sc_hd__inv_8
Xseqrst match_en 0 0 vdd vdd mmrst sky130_fd_sc_hd__inv_4
Cen match_en 0 20f
Crst mmrst 0 20f

* miss inputs from the sense inverters, high until a race sets them
Vmiss0 miss0_src 0 {vdd}
Vmiss1 miss1_src 0 {vdd}
Vmiss2 miss2_src 0 {vdd}
Vmiss3 miss3_src 0 {vdd}
Vmiss4 miss4_src 0 {vdd}
Vmiss5 miss5_src 0 {vdd}
Vmiss6 miss6_src 0 {vdd}
Vmiss7 miss7_src 0 {vdd}
Vmiss8 miss8_src 0 {vdd}
Vmiss9 miss9_src 0 {vdd}
Vmiss10 miss10_src 0 {vdd}
Vmiss11 miss11_src 0 {vdd}
Vmiss12 miss12_src 0 {vdd}
Vmiss13 miss13_src 0 {vdd}
Vmiss14 miss14_src 0 {vdd}
Vmiss15 miss15_src 0 {vdd}
Rmiss0 miss0_src miss0 1k
Rmiss1 miss1_src miss1 1k
Rmiss2 miss2_src miss2 1k
Rmiss3 miss3_src miss3 1k
Rmiss4 miss4_src miss4 1k
Rmiss5 miss5_src miss5 1k
Rmiss6 miss6_src miss6 1k
Rmiss7 miss7_src miss7 1k
Rmiss8 miss8_src miss8 1k
Rmiss9 miss9_src miss9 1k
Rmiss10 miss10_src miss10 1k
Rmiss11 miss11_src miss11 1k
Rmiss12 miss12_src miss12 1k
Rmiss13 miss13_src miss13 1k
Rmiss14 miss14_src miss14 1k
Rmiss15 miss15_src miss15 1k

* array-side match_en inverter, sized for the match gates, and its column wire
XPEB en_b match_en vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14 ps=14
XNEB en_b match_en 0 0 sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74
Cenb en_b 0 12.8f

* match gates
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

* match wires at 0.2 fF/um and 3 fF of encoder gates
* Word i's gate sits in row i of the array (4.0 um a row) and the reference's in the
* replica row below row 15. With equal_wires = 1 (the default) every match wire is routed
* to the length of the longest run, 60 um across to the core and 64 um along the array
* (124 um, 27.8 fF). With equal_wires = 0 each wire takes its own run, 60 um plus 4.0 um
* a row (15.0 fF for word 0 up to 27.0 fF for word 15), the plan of the record before.
.param equal_wires = 1
Cm0 match0 0 {equal_wires ? 27.8e-15 : 15.0e-15}
Cm1 match1 0 {equal_wires ? 27.8e-15 : 15.8e-15}
Cm2 match2 0 {equal_wires ? 27.8e-15 : 16.6e-15}
Cm3 match3 0 {equal_wires ? 27.8e-15 : 17.4e-15}
Cm4 match4 0 {equal_wires ? 27.8e-15 : 18.2e-15}
Cm5 match5 0 {equal_wires ? 27.8e-15 : 19.0e-15}
Cm6 match6 0 {equal_wires ? 27.8e-15 : 19.8e-15}
Cm7 match7 0 {equal_wires ? 27.8e-15 : 20.6e-15}
Cm8 match8 0 {equal_wires ? 27.8e-15 : 21.4e-15}
Cm9 match9 0 {equal_wires ? 27.8e-15 : 22.2e-15}
Cm10 match10 0 {equal_wires ? 27.8e-15 : 23.0e-15}
Cm11 match11 0 {equal_wires ? 27.8e-15 : 23.8e-15}
Cm12 match12 0 {equal_wires ? 27.8e-15 : 24.6e-15}
Cm13 match13 0 {equal_wires ? 27.8e-15 : 25.4e-15}
Cm14 match14 0 {equal_wires ? 27.8e-15 : 26.2e-15}
Cm15 match15 0 {equal_wires ? 27.8e-15 : 27.0e-15}

* V_RES block as transistors, awake from the start
Xvres vref bias_en vres nbias vdd 0 vres_block
* V_RES's route to the detector core, 100 um, as in the macro's top level
Cvres vres 0 20f

Xmmd match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 en_b mmrst sclk rst_n vres nbias bias_en race_done multi vdd 0 mmd

* sequencer's sclk gate, race_done AND pe_done
XPS1 sclk_b race_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPS2 sclk_b pe_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNS1 sclk_b race_done ns 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.13
XNS2 ns pe_done 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.13 ps=2.26
XPS3 sclk sclk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNS3 sclk sclk_b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output pin, one flop input and 100 um of route
Cmulti multi 0 20f

.save v(vdd) v(match_en) v(mmrst) v(race_done) v(multi) v(vres) v(xmmd.xcore.mmsp) v(xmmd.xcore.rmmsp)

.param races = 38
.csparam races = {races}

.control
* Races, as masks of matching words: none, word 15, words 0 and 15, all 16, then each
* other word alone, every adjacent pair, and the two end pairs of each drawn column (even
* words on the left, odd on the right); the end pairs across the columns, 0+1 and 14+15,
* are adjacent pairs. The model reads the first four, and its block run sets races = 4 to
* stop after them; a sign-off run races all 38.
let masks = vector(38)
let masks[0] = 0
let masks[1] = 32768
let masks[2] = 32769
let masks[3] = 65535
let n = 4
let i = 0
while i < 15
  let masks[n] = 2^i
  let masks[n + 15] = 3 * 2^i
  let n = n + 1
  let i = i + 1
end
let masks[34] = 5
let masks[35] = 10
let masks[36] = 20480
let masks[37] = 40960

* Each analysis makes a plot of its own, so the totals are kept in the const plot and
* every result is copied there before its plot is destroyed.
op
let supply = v(vdd)
set run = $curplot
setplot const
let vdd_v = {$run}.supply
destroy $run

let wrong = 0
let worst_ns = 0
let worst_race_ns = 0
let margin = 1
let disturb = 0
let k = 0
while k < races
  let mask = masks[k]
  set words = ""
  set sep = ""
  let count = 0
  let i = 0
  while i < 16
    let bit = floor(mask / 2^i) - 2 * floor(mask / 2^(i + 1))
    if bit > 0.5
      alter vmiss{$&i} dc = 0
      set words = "$words{$sep}{$&i}"
      set sep = "+"
      let count = count + 1
    else
      alter vmiss{$&i} dc = $&vdd_v
    end
    let i = i + 1
  end
  if count = 0
    set words = "none"
  end
  if count = 16
    set words = "all"
  end

  * a 20 ps longest step: against 2 ps it moved no race's delay by more than 4.2 ps and
  * no gap by more than 1.8 ps at slow, for 61% of the CPU time of a 10 ps step
  * (runs/discrim_step.txt)
  tran 10p 3n 0 20p

  * preset past the run's end, because a failed meas leaves its vector as it was
  let half = vdd_v / 2
  let ten = 1
  let tfall = 1
  let trise = 1
  let tdone = 1
  let tm = 1
  let tr = 1
  let q = 0
  meas tran ten when v(match_en) = half rise = 1
  meas tran tfall when v(mmrst) = half fall = 1
  meas tran trise when v(mmrst) = half rise = 1
  let from = tfall + 10e-12

  * each crossing cut off at the race end by adding mmrst, low during the race
  let done = v(race_done) + v(mmrst)
  let mcross = v(xmmd.xcore.mmsp) + v(mmrst)
  let rcross = v(xmmd.xcore.rmmsp) + v(mmrst)
  meas tran tdone when done = half rise = 1 from = $&from
  meas tran tm when mcross = half rise = 1 from = $&from
  meas tran tr when rcross = half rise = 1 from = $&from
  meas tran q find v(multi) at = 2.95e-9
  meas tran v0 find v(vres) at = 0.3e-9
  meas tran vmax max v(vres) from = 0.3e-9 to = 3e-9
  meas tran vmin min v(vres) from = 0.3e-9 to = 3e-9

  let expect = count gt 1
  let decided = q gt half
  let failed = ((tdone ge trise) + (decided ne expect)) gt 0
  let delay = tdone - tfall
  let race = tdone - ten
  let gap = expect ? tm - tr : tr - tm
  let up = vmax - v0
  let down = v0 - vmin
  let dip = up gt down ? up : down
  echo "race $&k words $words: multi $&decided, race_done after $&delay s, gap $&gap s, race_done at $&tdone s, match_en to race_done $&race s"

  set run = $curplot
  setplot const
  let wrong = wrong + {$run}.failed
  let worst_ns = {$run}.delay gt worst_ns ? {$run}.delay : worst_ns
  let worst_race_ns = {$run}.race gt worst_race_ns ? {$run}.race : worst_race_ns
  let margin = {$run}.gap lt margin ? {$run}.gap : margin
  let disturb = {$run}.dip gt disturb ? {$run}.dip : disturb
  destroy $run
  let k = k + 1
end

let decision_ns = worst_ns * 1e9
let race_ns = worst_race_ns * 1e9
let margin_ns = margin * 1e9
let vres_disturb_mv = disturb * 1e3
echo "wrong_decisions = $&wrong"
echo "decision_ns = $&decision_ns"
echo "race_ns = $&race_ns"
echo "margin_ns = $&margin_ns"
echo "vres_disturb_mv = $&vres_disturb_mv"
rusage time
.endc
.end
