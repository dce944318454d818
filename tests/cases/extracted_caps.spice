* two matchlines and a match wire, extracted by hand to a known answer
.subckt demo ml0 ml1 match0 vss
X0 ml0 a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 ml0 vss 10f
C1 ml0 ml1 2e-15
C2 ml1 vss 1.5f
C3 match0 vss 800a
C4 match0 ml1 0.25fF
.ends
