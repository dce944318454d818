* Replica word, search line load, weak miss stack and ml_done buffer
.subckt ml_replica rsl rml rmatch ml_done vdd vss

* miss stack, 0.7 of a real stack's width
XMT rml vdd rm vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMB rm rsl vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* ML load of the seven matching bits of the slowest word
* Each holds one stored 1 on top with its SL low, so its middle node rides on the ML.
XLT rml vdd lm vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
XLB lm vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7

* ML load of the other eight stacks, stored bit 0
XOT rml vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8

* SL gate load of the other 15 words
XSL vss rsl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15

* stand-in for one match line's loads: a detector unit of two fingers and an encoder inverter
XFD vss rmatch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
XPD dl rmatch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XND dl rmatch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ml_done buffer
* drives the 20 fF route to the sequencer in about 0.15 ns at ss
XPB ml_done rmatch vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNB ml_done rmatch vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends
