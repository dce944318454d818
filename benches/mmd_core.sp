* Detector core alone, 0 1 2 and 16 matches, drawn and extracted

* supplies, V_RES from the bank's level through the buffer's output resistance
Vdd vdd 0 {vdd}
Vres vres_src 0 1.1
Rres vres_src vres 1k
Vbias bias_en_src 0 {vdd}
Rbias bias_en_src bias_en 1k

* one race a cycle from 2 ns: none, word 15, words 0 and 15, all 16
* matches and ref_en rise 0.5 ns into a cycle, race_rst falls at 0.65 ns and rises at 3.0 ns
Vm0 m0_src 0 pwl(0 0 12.5n 0 12.55n {vdd} 15.4n {vdd} 15.45n 0 17.5n 0 17.55n {vdd} 20.4n {vdd} 20.45n 0)
Vm1 m1_src 0 pwl(0 0 17.5n 0 17.55n {vdd} 20.4n {vdd} 20.45n 0)
Vm15 m15_src 0 pwl(0 0 7.5n 0 7.55n {vdd} 10.4n {vdd} 10.45n 0 12.5n 0 12.55n {vdd} 15.4n {vdd} 15.45n 0 17.5n 0 17.55n {vdd} 20.4n {vdd} 20.45n 0)
Vref ref_src 0 pwl(0 0 2.5n 0 2.55n {vdd} 5.4n {vdd} 5.45n 0 7.5n 0 7.55n {vdd} 10.4n {vdd} 10.45n 0 12.5n 0 12.55n {vdd} 15.4n {vdd} 15.45n 0 17.5n 0 17.55n {vdd} 20.4n {vdd} 20.45n 0)
Vrst rst_src 0 pwl(0 {vdd} 2.65n {vdd} 2.7n 0 5n 0 5.05n {vdd} 7.65n {vdd} 7.7n 0 10n 0 10.05n {vdd} 12.65n {vdd} 12.7n 0 15n 0 15.05n {vdd} 17.65n {vdd} 17.7n 0 20n 0 20.05n {vdd})

* match and ref_en through the drive of a match gate and 60 um of wire each
Rm0 m0_src match0 1k
Rm1 m1_src match1 1k
Rm2 m1_src match2 1k
Rm3 m1_src match3 1k
Rm4 m1_src match4 1k
Rm5 m1_src match5 1k
Rm6 m1_src match6 1k
Rm7 m1_src match7 1k
Rm8 m1_src match8 1k
Rm9 m1_src match9 1k
Rm10 m1_src match10 1k
Rm11 m1_src match11 1k
Rm12 m1_src match12 1k
Rm13 m1_src match13 1k
Rm14 m1_src match14 1k
Rm15 m15_src match15 1k
Rref ref_src ref_en 1k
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
Cref ref_en 0 12f
* race_rst from the latch's NAND
Rrst rst_src race_rst 300

Xcore match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 ref_en race_rst bias_en vres mm_b rm_b vdd 0 mmd_core

* the first-arrival latch's gates on each output
Cmm mm_b 0 6f
Crm rm_b 0 6f

.save v(vdd) v(race_rst) v(mm_b) v(rm_b)
.tran 2p 22.5n

.control
run
meas tran vdd_v find v(vdd) at=1n
let half = vdd_v / 2

* each output cut off at the race end by taking race_rst (low during the race) from it
let mfall = v(mm_b) - v(race_rst)
let rfall = v(rm_b) - v(race_rst)

let wrong = 0
let worst = 0
let margin = 1
let expect = vector(4)
let expect[0] = 0
let expect[1] = 0
let expect[2] = 1
let expect[3] = 1
let k = 0
while k < 4
  let start = 2.6e-9 + 5e-9 * k
  let stop = 5e-9 + 5e-9 * k
  meas tran tfall when v(race_rst) = half fall = 1 from = $&start
  let from = tfall + 10e-12
  meas tran tm when mfall = half fall = 1 from = $&from
  meas tran tr when rfall = half fall = 1 from = $&from
  if expect[k] eq 0
    let first = tm
    let gap = tr - tm
  else
    let first = tr
    let gap = tm - tr
  end
  if gap le 0
    let wrong = wrong + 1
  end
  if first ge stop - 20e-12
    let wrong = wrong + 1
  end
  let delay = first - tfall
  if delay gt worst
    let worst = delay
  end
  if gap lt margin
    let margin = gap
  end
  echo "race $&k: mm_b at $&tm s, rm_b at $&tr s, race_rst fell at $&tfall s"
  let k = k + 1
end
let decision_ns = worst * 1e9
let margin_ns = margin * 1e9
echo "wrong_decisions = $&wrong"
echo "decision_ns = $&decision_ns"
echo "margin_ns = $&margin_ns"
.endc
.end
