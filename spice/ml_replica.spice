* Replica word: miss stack, ML load, sense chain and ml_done gate
.subckt ml_replica rsl rml pre_n ml_done vdd vss

* miss stack, 1.6 of a real stack's width
* Drawn and extracted, this ML is sensed 0.09 to 0.20 ns before the slowest real one-bit
* miss, so ml_done follows that miss only by its last two gates (0.08 ns at fast).
XMT rml vdd rm vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMB rm rsl vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* ML load of the seven matching bits of the slowest word, one stack in each bit slot
* Each holds one stored 1 on top with its SL low, so its middle node rides on the ML.
XLT0 rml vdd lm0 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLB0 lm0 vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLT1 rml vdd lm1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLB1 lm1 vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLT2 rml vdd lm2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLB2 lm2 vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLT3 rml vdd lm3 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLB3 lm3 vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLT4 rml vdd lm4 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLB4 lm4 vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLT5 rml vdd lm5 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLB5 lm5 vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLT6 rml vdd lm6 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLB6 lm6 vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ML load of the other eight stacks, stored bit 0
XOT0 rml vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOT1 rml vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOT2 rml vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOT3 rml vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOT4 rml vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOT5 rml vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOT6 rml vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOT7 rml vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SL gate load of the other 15 words, drawn along the replica's search line
XSL0 vss rsl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL1 vss rsl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL2 vss rsl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL3 vss rsl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL4 vss rsl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL5 vss rsl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL6 vss rsl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL7 vss rsl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL8 vss rsl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL9 vss rsl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL10 vss rsl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL11 vss rsl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL12 vss rsl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL13 vss rsl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL14 vss rsl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge and match gate, copies of every word's, and the sense inverter with its
* word's pfet but a stronger pull-down
XPP rml pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XPS miss rml vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.731 as=0.731 pd=5.62 ps=5.62
* 0.84/0.15 in place of a word's 0.42/0.35, so miss falls soon after rml is back up: at 85
* to 93% of the supply over the corners, where a word's inverter waits for 97 to 99%
XNS miss rml vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG1 gm miss vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.974 as=0.974 pd=7.3 ps=7.3
XG2 rmatch vss gm vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.974 as=0.974 pd=7.3 ps=7.3
XG3 rmatch miss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG4 rmatch vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* stand-in for one match line's loads: a detector unit of two fingers and an encoder inverter
XFD0 vss rmatch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFD1 vss rmatch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPD dl rmatch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XND dl rmatch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wires, 40 um of ML and 60 um of match at 0.2 fF/um
CML rml vss 8f
CMATCH rmatch vss 12f

* ml_done = miss AND NOT rmatch
* It rises with rmatch as the search path needs, and falls once the sense inverter sees the
* ML precharged, without waiting for the match gate's series pfets to lift rmatch.
* high drives 14 um of gate and its wire. The pfet at 2.1 lifts it soon after miss falls,
* and the cycle's close waits on that edge: with the nfet above, ml_done falls 0.48 ns after
* pre_n at slow, where it took 0.78 with a word's inverter and a 0.84/0.42 one here
* (benches/replica.sp). The nfet at 0.55 brings ml_done's rise in a search 0.03 ns sooner.
XPH high miss vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNH high miss vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
* series pfets for 35 fF of route and sequencer gates in about 0.15 ns at ss
* l=0.15, because in power-down both are off and their stack leaks little
XPB1 dp high vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.92 as=2.92 pd=20.74 ps=20.74
XPB2 ml_done rmatch dp vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.92 as=2.92 pd=20.74 ps=20.74
XNB1 ml_done rmatch vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
* wide, to end the search's ml_done quickly while the series pfets are still turning off
XNB2 ml_done high vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
.ends
