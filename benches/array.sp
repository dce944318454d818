* Cell array, writes then searches at period_ns
* Written by sizing/array_decks.py

.param period_ns=5
.param tp={period_ns*1e-9}

* supplies, the array's own so its current is read alone
Vdda vdda 0 {vdd}
Vdd vdd 0 {vdd}

* array
.include "$ROOT/spice/tcam_cell.spice"
.include "$ROOT/spice/sl_driver.spice"
.include "$ROOT/spice/match_gate.spice"
.include "$ROOT/spice/ml_sense.spice"
.include "$ROOT/spice/ml_replica.spice"
.include "$ROOT/spice/tcam_array.spice"
XARR wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blx0 blx1 blx2 blx3
+ blx4 blx5 blx6 blx7 blx_b0 blx_b1 blx_b2 blx_b3 blx_b4 blx_b5 blx_b6 blx_b7 bly0 bly1 bly2
+ bly3 bly4 bly5 bly6 bly7 bly_b0 bly_b1 bly_b2 bly_b3 bly_b4 bly_b5 bly_b6 bly_b7 key_q0 key_q1
+ key_q2 key_q3 key_q4 key_q5 key_q6 key_q7 sl_en pre_n match_en match0 match1 match2 match3
+ match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15
+ ml_done vdda 0 tcam_array

* write path, 200 ohm word line and 200 ohm bit line drivers
VWL0 wl0_s 0 pwl({0} {0*vdd} {0.8e-9} {0*vdd} {0.9e-9} {1*vdd} {2.2e-9} {1*vdd} {2.3e-9} {0*vdd} {32.8e-9} {0*vdd} {32.9e-9} {1*vdd} {34.2e-9} {1*vdd} {34.3e-9} {0*vdd})
RWL0 wl0_s wl0 200
VWL1 wl1_s 0 pwl({0} {0*vdd} {2.8e-9} {0*vdd} {2.9e-9} {1*vdd} {4.2e-9} {1*vdd} {4.3e-9} {0*vdd})
RWL1 wl1_s wl1 200
VWL2 wl2_s 0 pwl({0} {0*vdd} {4.8e-9} {0*vdd} {4.9e-9} {1*vdd} {6.2e-9} {1*vdd} {6.3e-9} {0*vdd})
RWL2 wl2_s wl2 200
VWL3 wl3_s 0 pwl({0} {0*vdd} {6.8e-9} {0*vdd} {6.9e-9} {1*vdd} {8.2e-9} {1*vdd} {8.3e-9} {0*vdd})
RWL3 wl3_s wl3 200
VWL4 wl4_s 0 pwl({0} {0*vdd} {8.8e-9} {0*vdd} {8.9e-9} {1*vdd} {10.2e-9} {1*vdd} {10.3e-9} {0*vdd})
RWL4 wl4_s wl4 200
VWL5 wl5_s 0 pwl({0} {0*vdd} {10.8e-9} {0*vdd} {10.9e-9} {1*vdd} {12.2e-9} {1*vdd} {12.3e-9} {0*vdd})
RWL5 wl5_s wl5 200
VWL6 wl6_s 0 pwl({0} {0*vdd} {12.8e-9} {0*vdd} {12.9e-9} {1*vdd} {14.2e-9} {1*vdd} {14.3e-9} {0*vdd})
RWL6 wl6_s wl6 200
VWL7 wl7_s 0 pwl({0} {0*vdd} {14.8e-9} {0*vdd} {14.9e-9} {1*vdd} {16.2e-9} {1*vdd} {16.3e-9} {0*vdd})
RWL7 wl7_s wl7 200
VWL8 wl8_s 0 pwl({0} {0*vdd} {16.8e-9} {0*vdd} {16.9e-9} {1*vdd} {18.2e-9} {1*vdd} {18.3e-9} {0*vdd})
RWL8 wl8_s wl8 200
VWL9 wl9_s 0 pwl({0} {0*vdd} {18.8e-9} {0*vdd} {18.9e-9} {1*vdd} {20.2e-9} {1*vdd} {20.3e-9} {0*vdd})
RWL9 wl9_s wl9 200
VWL10 wl10_s 0 pwl({0} {0*vdd} {20.8e-9} {0*vdd} {20.9e-9} {1*vdd} {22.2e-9} {1*vdd} {22.3e-9} {0*vdd})
RWL10 wl10_s wl10 200
VWL11 wl11_s 0 pwl({0} {0*vdd} {22.8e-9} {0*vdd} {22.9e-9} {1*vdd} {24.2e-9} {1*vdd} {24.3e-9} {0*vdd})
RWL11 wl11_s wl11 200
VWL12 wl12_s 0 pwl({0} {0*vdd} {24.8e-9} {0*vdd} {24.9e-9} {1*vdd} {26.2e-9} {1*vdd} {26.3e-9} {0*vdd})
RWL12 wl12_s wl12 200
VWL13 wl13_s 0 pwl({0} {0*vdd} {26.8e-9} {0*vdd} {26.9e-9} {1*vdd} {28.2e-9} {1*vdd} {28.3e-9} {0*vdd})
RWL13 wl13_s wl13 200
VWL14 wl14_s 0 pwl({0} {0*vdd} {28.8e-9} {0*vdd} {28.9e-9} {1*vdd} {30.2e-9} {1*vdd} {30.3e-9} {0*vdd})
RWL14 wl14_s wl14 200
VWL15 wl15_s 0 pwl({0} {0*vdd} {30.8e-9} {0*vdd} {30.9e-9} {1*vdd} {32.2e-9} {1*vdd} {32.3e-9} {0*vdd})
RWL15 wl15_s wl15 200
VBLX0 blx0_s 0 pwl({0} {0*vdd} {2.5e-9} {0*vdd} {2.5e-9+0.1e-9} {1*vdd} {8.5e-9} {1*vdd} {8.5e-9+0.1e-9} {0*vdd} {16.5e-9} {0*vdd} {16.5e-9+0.1e-9} {1*vdd} {18.5e-9} {1*vdd} {18.5e-9+0.1e-9} {0*vdd} {24.5e-9} {0*vdd} {24.5e-9+0.1e-9} {1*vdd})
RBLX0 blx0_s blx0 200
VBLX_B0 blx_b0_s 0 pwl({0} {1*vdd} {2.5e-9} {1*vdd} {2.5e-9+0.1e-9} {0*vdd} {8.5e-9} {0*vdd} {8.5e-9+0.1e-9} {1*vdd} {16.5e-9} {1*vdd} {16.5e-9+0.1e-9} {0*vdd} {18.5e-9} {0*vdd} {18.5e-9+0.1e-9} {1*vdd} {24.5e-9} {1*vdd} {24.5e-9+0.1e-9} {0*vdd})
RBLX_B0 blx_b0_s blx_b0 200
VBLY0 bly0_s 0 pwl({0} {1*vdd} {2.5e-9} {1*vdd} {2.5e-9+0.1e-9} {0*vdd} {4.5e-9} {0*vdd} {4.5e-9+0.1e-9} {1*vdd} {6.5e-9} {1*vdd} {6.5e-9+0.1e-9} {0*vdd} {10.5e-9} {0*vdd} {10.5e-9+0.1e-9} {1*vdd} {14.5e-9} {1*vdd} {14.5e-9+0.1e-9} {0*vdd} {18.5e-9} {0*vdd} {18.5e-9+0.1e-9} {1*vdd} {20.5e-9} {1*vdd} {20.5e-9+0.1e-9} {0*vdd} {22.5e-9} {0*vdd} {22.5e-9+0.1e-9} {1*vdd} {24.5e-9} {1*vdd} {24.5e-9+0.1e-9} {0*vdd})
RBLY0 bly0_s bly0 200
VBLY_B0 bly_b0_s 0 pwl({0} {0*vdd} {2.5e-9} {0*vdd} {2.5e-9+0.1e-9} {1*vdd} {4.5e-9} {1*vdd} {4.5e-9+0.1e-9} {0*vdd} {6.5e-9} {0*vdd} {6.5e-9+0.1e-9} {1*vdd} {10.5e-9} {1*vdd} {10.5e-9+0.1e-9} {0*vdd} {14.5e-9} {0*vdd} {14.5e-9+0.1e-9} {1*vdd} {18.5e-9} {1*vdd} {18.5e-9+0.1e-9} {0*vdd} {20.5e-9} {0*vdd} {20.5e-9+0.1e-9} {1*vdd} {22.5e-9} {1*vdd} {22.5e-9+0.1e-9} {0*vdd} {24.5e-9} {0*vdd} {24.5e-9+0.1e-9} {1*vdd})
RBLY_B0 bly_b0_s bly_b0 200
VBLX1 blx1_s 0 pwl({0} {1*vdd} {2.5e-9} {1*vdd} {2.5e-9+0.1e-9} {0*vdd} {4.5e-9} {0*vdd} {4.5e-9+0.1e-9} {1*vdd} {6.5e-9} {1*vdd} {6.5e-9+0.1e-9} {0*vdd} {10.5e-9} {0*vdd} {10.5e-9+0.1e-9} {1*vdd} {12.5e-9} {1*vdd} {12.5e-9+0.1e-9} {0*vdd} {16.5e-9} {0*vdd} {16.5e-9+0.1e-9} {1*vdd} {18.5e-9} {1*vdd} {18.5e-9+0.1e-9} {0*vdd} {22.5e-9} {0*vdd} {22.5e-9+0.1e-9} {1*vdd} {24.5e-9} {1*vdd} {24.5e-9+0.1e-9} {0*vdd} {26.5e-9} {0*vdd} {26.5e-9+0.1e-9} {1*vdd} {28.5e-9} {1*vdd} {28.5e-9+0.1e-9} {0*vdd})
RBLX1 blx1_s blx1 200
VBLX_B1 blx_b1_s 0 pwl({0} {0*vdd} {2.5e-9} {0*vdd} {2.5e-9+0.1e-9} {1*vdd} {4.5e-9} {1*vdd} {4.5e-9+0.1e-9} {0*vdd} {6.5e-9} {0*vdd} {6.5e-9+0.1e-9} {1*vdd} {10.5e-9} {1*vdd} {10.5e-9+0.1e-9} {0*vdd} {12.5e-9} {0*vdd} {12.5e-9+0.1e-9} {1*vdd} {16.5e-9} {1*vdd} {16.5e-9+0.1e-9} {0*vdd} {18.5e-9} {0*vdd} {18.5e-9+0.1e-9} {1*vdd} {22.5e-9} {1*vdd} {22.5e-9+0.1e-9} {0*vdd} {24.5e-9} {0*vdd} {24.5e-9+0.1e-9} {1*vdd} {26.5e-9} {1*vdd} {26.5e-9+0.1e-9} {0*vdd} {28.5e-9} {0*vdd} {28.5e-9+0.1e-9} {1*vdd})
RBLX_B1 blx_b1_s blx_b1 200
VBLY1 bly1_s 0 pwl({0} {0*vdd} {2.5e-9} {0*vdd} {2.5e-9+0.1e-9} {1*vdd} {8.5e-9} {1*vdd} {8.5e-9+0.1e-9} {0*vdd} {12.5e-9} {0*vdd} {12.5e-9+0.1e-9} {1*vdd} {16.5e-9} {1*vdd} {16.5e-9+0.1e-9} {0*vdd} {18.5e-9} {0*vdd} {18.5e-9+0.1e-9} {1*vdd} {20.5e-9} {1*vdd} {20.5e-9+0.1e-9} {0*vdd} {24.5e-9} {0*vdd} {24.5e-9+0.1e-9} {1*vdd} {26.5e-9} {1*vdd} {26.5e-9+0.1e-9} {0*vdd} {28.5e-9} {0*vdd} {28.5e-9+0.1e-9} {1*vdd})
RBLY1 bly1_s bly1 200
VBLY_B1 bly_b1_s 0 pwl({0} {1*vdd} {2.5e-9} {1*vdd} {2.5e-9+0.1e-9} {0*vdd} {8.5e-9} {0*vdd} {8.5e-9+0.1e-9} {1*vdd} {12.5e-9} {1*vdd} {12.5e-9+0.1e-9} {0*vdd} {16.5e-9} {0*vdd} {16.5e-9+0.1e-9} {1*vdd} {18.5e-9} {1*vdd} {18.5e-9+0.1e-9} {0*vdd} {20.5e-9} {0*vdd} {20.5e-9+0.1e-9} {1*vdd} {24.5e-9} {1*vdd} {24.5e-9+0.1e-9} {0*vdd} {26.5e-9} {0*vdd} {26.5e-9+0.1e-9} {1*vdd} {28.5e-9} {1*vdd} {28.5e-9+0.1e-9} {0*vdd})
RBLY_B1 bly_b1_s bly_b1 200
VBLX2 blx2_s 0 pwl({0} {0*vdd} {4.5e-9} {0*vdd} {4.5e-9+0.1e-9} {1*vdd} {8.5e-9} {1*vdd} {8.5e-9+0.1e-9} {0*vdd} {12.5e-9} {0*vdd} {12.5e-9+0.1e-9} {1*vdd} {18.5e-9} {1*vdd} {18.5e-9+0.1e-9} {0*vdd} {24.5e-9} {0*vdd} {24.5e-9+0.1e-9} {1*vdd} {28.5e-9} {1*vdd} {28.5e-9+0.1e-9} {0*vdd} {30.5e-9} {0*vdd} {30.5e-9+0.1e-9} {1*vdd})
RBLX2 blx2_s blx2 200
VBLX_B2 blx_b2_s 0 pwl({0} {1*vdd} {4.5e-9} {1*vdd} {4.5e-9+0.1e-9} {0*vdd} {8.5e-9} {0*vdd} {8.5e-9+0.1e-9} {1*vdd} {12.5e-9} {1*vdd} {12.5e-9+0.1e-9} {0*vdd} {18.5e-9} {0*vdd} {18.5e-9+0.1e-9} {1*vdd} {24.5e-9} {1*vdd} {24.5e-9+0.1e-9} {0*vdd} {28.5e-9} {0*vdd} {28.5e-9+0.1e-9} {1*vdd} {30.5e-9} {1*vdd} {30.5e-9+0.1e-9} {0*vdd})
RBLX_B2 blx_b2_s blx_b2 200
VBLY2 bly2_s 0 pwl({0} {1*vdd} {2.5e-9} {1*vdd} {2.5e-9+0.1e-9} {0*vdd} {4.5e-9} {0*vdd} {4.5e-9+0.1e-9} {1*vdd} {6.5e-9} {1*vdd} {6.5e-9+0.1e-9} {0*vdd} {10.5e-9} {0*vdd} {10.5e-9+0.1e-9} {1*vdd} {12.5e-9} {1*vdd} {12.5e-9+0.1e-9} {0*vdd} {18.5e-9} {0*vdd} {18.5e-9+0.1e-9} {1*vdd} {20.5e-9} {1*vdd} {20.5e-9+0.1e-9} {0*vdd} {22.5e-9} {0*vdd} {22.5e-9+0.1e-9} {1*vdd} {24.5e-9} {1*vdd} {24.5e-9+0.1e-9} {0*vdd} {28.5e-9} {0*vdd} {28.5e-9+0.1e-9} {1*vdd} {30.5e-9} {1*vdd} {30.5e-9+0.1e-9} {0*vdd})
RBLY2 bly2_s bly2 200
VBLY_B2 bly_b2_s 0 pwl({0} {0*vdd} {2.5e-9} {0*vdd} {2.5e-9+0.1e-9} {1*vdd} {4.5e-9} {1*vdd} {4.5e-9+0.1e-9} {0*vdd} {6.5e-9} {0*vdd} {6.5e-9+0.1e-9} {1*vdd} {10.5e-9} {1*vdd} {10.5e-9+0.1e-9} {0*vdd} {12.5e-9} {0*vdd} {12.5e-9+0.1e-9} {1*vdd} {18.5e-9} {1*vdd} {18.5e-9+0.1e-9} {0*vdd} {20.5e-9} {0*vdd} {20.5e-9+0.1e-9} {1*vdd} {22.5e-9} {1*vdd} {22.5e-9+0.1e-9} {0*vdd} {24.5e-9} {0*vdd} {24.5e-9+0.1e-9} {1*vdd} {28.5e-9} {1*vdd} {28.5e-9+0.1e-9} {0*vdd} {30.5e-9} {0*vdd} {30.5e-9+0.1e-9} {1*vdd})
RBLY_B2 bly_b2_s bly_b2 200
VBLX3 blx3_s 0 pwl({0} {0*vdd} {2.5e-9} {0*vdd} {2.5e-9+0.1e-9} {1*vdd} {8.5e-9} {1*vdd} {8.5e-9+0.1e-9} {0*vdd} {12.5e-9} {0*vdd} {12.5e-9+0.1e-9} {1*vdd} {18.5e-9} {1*vdd} {18.5e-9+0.1e-9} {0*vdd} {24.5e-9} {0*vdd} {24.5e-9+0.1e-9} {1*vdd})
RBLX3 blx3_s blx3 200
VBLX_B3 blx_b3_s 0 pwl({0} {1*vdd} {2.5e-9} {1*vdd} {2.5e-9+0.1e-9} {0*vdd} {8.5e-9} {0*vdd} {8.5e-9+0.1e-9} {1*vdd} {12.5e-9} {1*vdd} {12.5e-9+0.1e-9} {0*vdd} {18.5e-9} {0*vdd} {18.5e-9+0.1e-9} {1*vdd} {24.5e-9} {1*vdd} {24.5e-9+0.1e-9} {0*vdd})
RBLX_B3 blx_b3_s blx_b3 200
VBLY3 bly3_s 0 pwl({0} {1*vdd} {2.5e-9} {1*vdd} {2.5e-9+0.1e-9} {0*vdd} {4.5e-9} {0*vdd} {4.5e-9+0.1e-9} {1*vdd} {6.5e-9} {1*vdd} {6.5e-9+0.1e-9} {0*vdd} {10.5e-9} {0*vdd} {10.5e-9+0.1e-9} {1*vdd} {12.5e-9} {1*vdd} {12.5e-9+0.1e-9} {0*vdd} {18.5e-9} {0*vdd} {18.5e-9+0.1e-9} {1*vdd} {20.5e-9} {1*vdd} {20.5e-9+0.1e-9} {0*vdd} {22.5e-9} {0*vdd} {22.5e-9+0.1e-9} {1*vdd} {24.5e-9} {1*vdd} {24.5e-9+0.1e-9} {0*vdd})
RBLY3 bly3_s bly3 200
VBLY_B3 bly_b3_s 0 pwl({0} {0*vdd} {2.5e-9} {0*vdd} {2.5e-9+0.1e-9} {1*vdd} {4.5e-9} {1*vdd} {4.5e-9+0.1e-9} {0*vdd} {6.5e-9} {0*vdd} {6.5e-9+0.1e-9} {1*vdd} {10.5e-9} {1*vdd} {10.5e-9+0.1e-9} {0*vdd} {12.5e-9} {0*vdd} {12.5e-9+0.1e-9} {1*vdd} {18.5e-9} {1*vdd} {18.5e-9+0.1e-9} {0*vdd} {20.5e-9} {0*vdd} {20.5e-9+0.1e-9} {1*vdd} {22.5e-9} {1*vdd} {22.5e-9+0.1e-9} {0*vdd} {24.5e-9} {0*vdd} {24.5e-9+0.1e-9} {1*vdd})
RBLY_B3 bly_b3_s bly_b3 200
VBLX4 blx4_s 0 pwl({0} {1*vdd} {2.5e-9} {1*vdd} {2.5e-9+0.1e-9} {0*vdd} {4.5e-9} {0*vdd} {4.5e-9+0.1e-9} {1*vdd} {6.5e-9} {1*vdd} {6.5e-9+0.1e-9} {0*vdd} {10.5e-9} {0*vdd} {10.5e-9+0.1e-9} {1*vdd} {12.5e-9} {1*vdd} {12.5e-9+0.1e-9} {0*vdd} {14.5e-9} {0*vdd} {14.5e-9+0.1e-9} {1*vdd} {18.5e-9} {1*vdd} {18.5e-9+0.1e-9} {0*vdd} {22.5e-9} {0*vdd} {22.5e-9+0.1e-9} {1*vdd} {24.5e-9} {1*vdd} {24.5e-9+0.1e-9} {0*vdd} {26.5e-9} {0*vdd} {26.5e-9+0.1e-9} {1*vdd} {28.5e-9} {1*vdd} {28.5e-9+0.1e-9} {0*vdd} {30.5e-9} {0*vdd} {30.5e-9+0.1e-9} {1*vdd} {32.5e-9} {1*vdd} {32.5e-9+0.1e-9} {0*vdd})
RBLX4 blx4_s blx4 200
VBLX_B4 blx_b4_s 0 pwl({0} {0*vdd} {2.5e-9} {0*vdd} {2.5e-9+0.1e-9} {1*vdd} {4.5e-9} {1*vdd} {4.5e-9+0.1e-9} {0*vdd} {6.5e-9} {0*vdd} {6.5e-9+0.1e-9} {1*vdd} {10.5e-9} {1*vdd} {10.5e-9+0.1e-9} {0*vdd} {12.5e-9} {0*vdd} {12.5e-9+0.1e-9} {1*vdd} {14.5e-9} {1*vdd} {14.5e-9+0.1e-9} {0*vdd} {18.5e-9} {0*vdd} {18.5e-9+0.1e-9} {1*vdd} {22.5e-9} {1*vdd} {22.5e-9+0.1e-9} {0*vdd} {24.5e-9} {0*vdd} {24.5e-9+0.1e-9} {1*vdd} {26.5e-9} {1*vdd} {26.5e-9+0.1e-9} {0*vdd} {28.5e-9} {0*vdd} {28.5e-9+0.1e-9} {1*vdd} {30.5e-9} {1*vdd} {30.5e-9+0.1e-9} {0*vdd} {32.5e-9} {0*vdd} {32.5e-9+0.1e-9} {1*vdd})
RBLX_B4 blx_b4_s blx_b4 200
VBLY4 bly4_s 0 pwl({0} {0*vdd} {2.5e-9} {0*vdd} {2.5e-9+0.1e-9} {1*vdd} {8.5e-9} {1*vdd} {8.5e-9+0.1e-9} {0*vdd} {12.5e-9} {0*vdd} {12.5e-9+0.1e-9} {1*vdd} {14.5e-9} {1*vdd} {14.5e-9+0.1e-9} {0*vdd} {18.5e-9} {0*vdd} {18.5e-9+0.1e-9} {1*vdd} {22.5e-9} {1*vdd} {22.5e-9+0.1e-9} {0*vdd} {24.5e-9} {0*vdd} {24.5e-9+0.1e-9} {1*vdd} {26.5e-9} {1*vdd} {26.5e-9+0.1e-9} {0*vdd} {28.5e-9} {0*vdd} {28.5e-9+0.1e-9} {1*vdd} {30.5e-9} {1*vdd} {30.5e-9+0.1e-9} {0*vdd} {32.5e-9} {0*vdd} {32.5e-9+0.1e-9} {1*vdd})
RBLY4 bly4_s bly4 200
VBLY_B4 bly_b4_s 0 pwl({0} {1*vdd} {2.5e-9} {1*vdd} {2.5e-9+0.1e-9} {0*vdd} {8.5e-9} {0*vdd} {8.5e-9+0.1e-9} {1*vdd} {12.5e-9} {1*vdd} {12.5e-9+0.1e-9} {0*vdd} {14.5e-9} {0*vdd} {14.5e-9+0.1e-9} {1*vdd} {18.5e-9} {1*vdd} {18.5e-9+0.1e-9} {0*vdd} {22.5e-9} {0*vdd} {22.5e-9+0.1e-9} {1*vdd} {24.5e-9} {1*vdd} {24.5e-9+0.1e-9} {0*vdd} {26.5e-9} {0*vdd} {26.5e-9+0.1e-9} {1*vdd} {28.5e-9} {1*vdd} {28.5e-9+0.1e-9} {0*vdd} {30.5e-9} {0*vdd} {30.5e-9+0.1e-9} {1*vdd} {32.5e-9} {1*vdd} {32.5e-9+0.1e-9} {0*vdd})
RBLY_B4 bly_b4_s bly_b4 200
VBLX5 blx5_s 0 pwl({0} {1*vdd} {2.5e-9} {1*vdd} {2.5e-9+0.1e-9} {0*vdd} {4.5e-9} {0*vdd} {4.5e-9+0.1e-9} {1*vdd} {6.5e-9} {1*vdd} {6.5e-9+0.1e-9} {0*vdd} {10.5e-9} {0*vdd} {10.5e-9+0.1e-9} {1*vdd} {12.5e-9} {1*vdd} {12.5e-9+0.1e-9} {0*vdd} {16.5e-9} {0*vdd} {16.5e-9+0.1e-9} {1*vdd} {18.5e-9} {1*vdd} {18.5e-9+0.1e-9} {0*vdd} {26.5e-9} {0*vdd} {26.5e-9+0.1e-9} {1*vdd} {28.5e-9} {1*vdd} {28.5e-9+0.1e-9} {0*vdd})
RBLX5 blx5_s blx5 200
VBLX_B5 blx_b5_s 0 pwl({0} {0*vdd} {2.5e-9} {0*vdd} {2.5e-9+0.1e-9} {1*vdd} {4.5e-9} {1*vdd} {4.5e-9+0.1e-9} {0*vdd} {6.5e-9} {0*vdd} {6.5e-9+0.1e-9} {1*vdd} {10.5e-9} {1*vdd} {10.5e-9+0.1e-9} {0*vdd} {12.5e-9} {0*vdd} {12.5e-9+0.1e-9} {1*vdd} {16.5e-9} {1*vdd} {16.5e-9+0.1e-9} {0*vdd} {18.5e-9} {0*vdd} {18.5e-9+0.1e-9} {1*vdd} {26.5e-9} {1*vdd} {26.5e-9+0.1e-9} {0*vdd} {28.5e-9} {0*vdd} {28.5e-9+0.1e-9} {1*vdd})
RBLX_B5 blx_b5_s blx_b5 200
VBLY5 bly5_s 0 pwl({0} {0*vdd} {2.5e-9} {0*vdd} {2.5e-9+0.1e-9} {1*vdd} {8.5e-9} {1*vdd} {8.5e-9+0.1e-9} {0*vdd} {12.5e-9} {0*vdd} {12.5e-9+0.1e-9} {1*vdd} {16.5e-9} {1*vdd} {16.5e-9+0.1e-9} {0*vdd} {18.5e-9} {0*vdd} {18.5e-9+0.1e-9} {1*vdd} {26.5e-9} {1*vdd} {26.5e-9+0.1e-9} {0*vdd} {28.5e-9} {0*vdd} {28.5e-9+0.1e-9} {1*vdd})
RBLY5 bly5_s bly5 200
VBLY_B5 bly_b5_s 0 pwl({0} {1*vdd} {2.5e-9} {1*vdd} {2.5e-9+0.1e-9} {0*vdd} {8.5e-9} {0*vdd} {8.5e-9+0.1e-9} {1*vdd} {12.5e-9} {1*vdd} {12.5e-9+0.1e-9} {0*vdd} {16.5e-9} {0*vdd} {16.5e-9+0.1e-9} {1*vdd} {18.5e-9} {1*vdd} {18.5e-9+0.1e-9} {0*vdd} {26.5e-9} {0*vdd} {26.5e-9+0.1e-9} {1*vdd} {28.5e-9} {1*vdd} {28.5e-9+0.1e-9} {0*vdd})
RBLY_B5 bly_b5_s bly_b5 200
VBLX6 blx6_s 0 pwl({0} {0*vdd} {2.5e-9} {0*vdd} {2.5e-9+0.1e-9} {1*vdd} {8.5e-9} {1*vdd} {8.5e-9+0.1e-9} {0*vdd} {12.5e-9} {0*vdd} {12.5e-9+0.1e-9} {1*vdd} {18.5e-9} {1*vdd} {18.5e-9+0.1e-9} {0*vdd} {20.5e-9} {0*vdd} {20.5e-9+0.1e-9} {1*vdd} {22.5e-9} {1*vdd} {22.5e-9+0.1e-9} {0*vdd} {24.5e-9} {0*vdd} {24.5e-9+0.1e-9} {1*vdd})
RBLX6 blx6_s blx6 200
VBLX_B6 blx_b6_s 0 pwl({0} {1*vdd} {2.5e-9} {1*vdd} {2.5e-9+0.1e-9} {0*vdd} {8.5e-9} {0*vdd} {8.5e-9+0.1e-9} {1*vdd} {12.5e-9} {1*vdd} {12.5e-9+0.1e-9} {0*vdd} {18.5e-9} {0*vdd} {18.5e-9+0.1e-9} {1*vdd} {20.5e-9} {1*vdd} {20.5e-9+0.1e-9} {0*vdd} {22.5e-9} {0*vdd} {22.5e-9+0.1e-9} {1*vdd} {24.5e-9} {1*vdd} {24.5e-9+0.1e-9} {0*vdd})
RBLX_B6 blx_b6_s blx_b6 200
VBLY6 bly6_s 0 pwl({0} {1*vdd} {2.5e-9} {1*vdd} {2.5e-9+0.1e-9} {0*vdd} {4.5e-9} {0*vdd} {4.5e-9+0.1e-9} {1*vdd} {6.5e-9} {1*vdd} {6.5e-9+0.1e-9} {0*vdd} {10.5e-9} {0*vdd} {10.5e-9+0.1e-9} {1*vdd} {12.5e-9} {1*vdd} {12.5e-9+0.1e-9} {0*vdd} {18.5e-9} {0*vdd} {18.5e-9+0.1e-9} {1*vdd} {20.5e-9} {1*vdd} {20.5e-9+0.1e-9} {0*vdd} {22.5e-9} {0*vdd} {22.5e-9+0.1e-9} {1*vdd} {26.5e-9} {1*vdd} {26.5e-9+0.1e-9} {0*vdd})
RBLY6 bly6_s bly6 200
VBLY_B6 bly_b6_s 0 pwl({0} {0*vdd} {2.5e-9} {0*vdd} {2.5e-9+0.1e-9} {1*vdd} {4.5e-9} {1*vdd} {4.5e-9+0.1e-9} {0*vdd} {6.5e-9} {0*vdd} {6.5e-9+0.1e-9} {1*vdd} {10.5e-9} {1*vdd} {10.5e-9+0.1e-9} {0*vdd} {12.5e-9} {0*vdd} {12.5e-9+0.1e-9} {1*vdd} {18.5e-9} {1*vdd} {18.5e-9+0.1e-9} {0*vdd} {20.5e-9} {0*vdd} {20.5e-9+0.1e-9} {1*vdd} {22.5e-9} {1*vdd} {22.5e-9+0.1e-9} {0*vdd} {26.5e-9} {0*vdd} {26.5e-9+0.1e-9} {1*vdd})
RBLY_B6 bly_b6_s bly_b6 200
VBLX7 blx7_s 0 pwl({0} {1*vdd} {2.5e-9} {1*vdd} {2.5e-9+0.1e-9} {0*vdd} {4.5e-9} {0*vdd} {4.5e-9+0.1e-9} {1*vdd} {8.5e-9} {1*vdd} {8.5e-9+0.1e-9} {0*vdd} {10.5e-9} {0*vdd} {10.5e-9+0.1e-9} {1*vdd} {12.5e-9} {1*vdd} {12.5e-9+0.1e-9} {0*vdd} {16.5e-9} {0*vdd} {16.5e-9+0.1e-9} {1*vdd} {18.5e-9} {1*vdd} {18.5e-9+0.1e-9} {0*vdd} {22.5e-9} {0*vdd} {22.5e-9+0.1e-9} {1*vdd} {24.5e-9} {1*vdd} {24.5e-9+0.1e-9} {0*vdd})
RBLX7 blx7_s blx7 200
VBLX_B7 blx_b7_s 0 pwl({0} {0*vdd} {2.5e-9} {0*vdd} {2.5e-9+0.1e-9} {1*vdd} {4.5e-9} {1*vdd} {4.5e-9+0.1e-9} {0*vdd} {8.5e-9} {0*vdd} {8.5e-9+0.1e-9} {1*vdd} {10.5e-9} {1*vdd} {10.5e-9+0.1e-9} {0*vdd} {12.5e-9} {0*vdd} {12.5e-9+0.1e-9} {1*vdd} {16.5e-9} {1*vdd} {16.5e-9+0.1e-9} {0*vdd} {18.5e-9} {0*vdd} {18.5e-9+0.1e-9} {1*vdd} {22.5e-9} {1*vdd} {22.5e-9+0.1e-9} {0*vdd} {24.5e-9} {0*vdd} {24.5e-9+0.1e-9} {1*vdd})
RBLX_B7 blx_b7_s blx_b7 200
VBLY7 bly7_s 0 pwl({0} {0*vdd} {2.5e-9} {0*vdd} {2.5e-9+0.1e-9} {1*vdd} {6.5e-9} {1*vdd} {6.5e-9+0.1e-9} {0*vdd} {12.5e-9} {0*vdd} {12.5e-9+0.1e-9} {1*vdd} {16.5e-9} {1*vdd} {16.5e-9+0.1e-9} {0*vdd} {18.5e-9} {0*vdd} {18.5e-9+0.1e-9} {1*vdd} {22.5e-9} {1*vdd} {22.5e-9+0.1e-9} {0*vdd} {24.5e-9} {0*vdd} {24.5e-9+0.1e-9} {1*vdd} {26.5e-9} {1*vdd} {26.5e-9+0.1e-9} {0*vdd} {28.5e-9} {0*vdd} {28.5e-9+0.1e-9} {1*vdd})
RBLY7 bly7_s bly7 200
VBLY_B7 bly_b7_s 0 pwl({0} {1*vdd} {2.5e-9} {1*vdd} {2.5e-9+0.1e-9} {0*vdd} {6.5e-9} {0*vdd} {6.5e-9+0.1e-9} {1*vdd} {12.5e-9} {1*vdd} {12.5e-9+0.1e-9} {0*vdd} {16.5e-9} {0*vdd} {16.5e-9+0.1e-9} {1*vdd} {18.5e-9} {1*vdd} {18.5e-9+0.1e-9} {0*vdd} {22.5e-9} {0*vdd} {22.5e-9+0.1e-9} {1*vdd} {24.5e-9} {1*vdd} {24.5e-9+0.1e-9} {0*vdd} {26.5e-9} {0*vdd} {26.5e-9+0.1e-9} {1*vdd} {28.5e-9} {1*vdd} {28.5e-9+0.1e-9} {0*vdd})
RBLY_B7 bly_b7_s bly_b7 200

* keys from the latches, 1000 ohm, changed in precharge
VKEY0 key_q0_s 0 pwl({0} {1*vdd} {34.9e-9+2*tp} {1*vdd} {34.9e-9+2*tp+0.1e-9} {0*vdd} {34.9e-9+3*tp} {0*vdd} {34.9e-9+3*tp+0.1e-9} {1*vdd})
RKEY0 key_q0_s key_q0 1000
VKEY1 key_q1_s 0 pwl({0} {0*vdd} {34.9e-9+2*tp} {0*vdd} {34.9e-9+2*tp+0.1e-9} {1*vdd})
RKEY1 key_q1_s key_q1 1000
VKEY2 key_q2_s 0 pwl({0} {1*vdd} {34.9e-9+2*tp} {1*vdd} {34.9e-9+2*tp+0.1e-9} {0*vdd} {34.9e-9+3*tp} {0*vdd} {34.9e-9+3*tp+0.1e-9} {1*vdd})
RKEY2 key_q2_s key_q2 1000
VKEY3 key_q3_s 0 pwl({0} {1*vdd} {34.9e-9+2*tp} {1*vdd} {34.9e-9+2*tp+0.1e-9} {0*vdd} {34.9e-9+3*tp} {0*vdd} {34.9e-9+3*tp+0.1e-9} {1*vdd})
RKEY3 key_q3_s key_q3 1000
VKEY4 key_q4_s 0 pwl({0} {0*vdd} {34.9e-9+1*tp} {0*vdd} {34.9e-9+1*tp+0.1e-9} {1*vdd})
RKEY4 key_q4_s key_q4 1000
VKEY5 key_q5_s 0 pwl({0} {0*vdd} {34.9e-9+2*tp} {0*vdd} {34.9e-9+2*tp+0.1e-9} {1*vdd})
RKEY5 key_q5_s key_q5 1000
VKEY6 key_q6_s 0 pwl({0} {1*vdd} {34.9e-9+2*tp} {1*vdd} {34.9e-9+2*tp+0.1e-9} {0*vdd} {34.9e-9+3*tp} {0*vdd} {34.9e-9+3*tp+0.1e-9} {1*vdd})
RKEY6 key_q6_s key_q6 1000
VKEY7 key_q7_s 0 pwl({0} {0*vdd} {34.9e-9+2*tp} {0*vdd} {34.9e-9+2*tp+0.1e-9} {1*vdd})
RKEY7 key_q7_s key_q7 1000

* step 1 and step 5 edges; pre_n falls 0.2 ns after sl_en, as the sequencer drives it
VPHASE phase 0 pwl({0} {0*vdd} {35.5e-9+0*tp} {0*vdd} {35.6e-9+0*tp} {1*vdd} {34.3e-9+1*tp} {1*vdd} {34.4e-9+1*tp} {0*vdd} {35.5e-9+1*tp} {0*vdd} {35.6e-9+1*tp} {1*vdd} {34.3e-9+2*tp} {1*vdd} {34.4e-9+2*tp} {0*vdd} {35.5e-9+2*tp} {0*vdd} {35.6e-9+2*tp} {1*vdd} {34.3e-9+3*tp} {1*vdd} {34.4e-9+3*tp} {0*vdd} {35.5e-9+3*tp} {0*vdd} {35.6e-9+3*tp} {1*vdd} {34.3e-9+4*tp} {1*vdd} {34.4e-9+4*tp} {0*vdd})
VPRE pre 0 pwl({0} {0*vdd} {35.5e-9+0*tp} {0*vdd} {35.6e-9+0*tp} {1*vdd} {34.5e-9+1*tp} {1*vdd} {34.6e-9+1*tp} {0*vdd} {35.5e-9+1*tp} {0*vdd} {35.6e-9+1*tp} {1*vdd} {34.5e-9+2*tp} {1*vdd} {34.6e-9+2*tp} {0*vdd} {35.5e-9+2*tp} {0*vdd} {35.6e-9+2*tp} {1*vdd} {34.5e-9+3*tp} {1*vdd} {34.6e-9+3*tp} {0*vdd} {35.5e-9+3*tp} {0*vdd} {35.6e-9+3*tp} {1*vdd} {34.5e-9+4*tp} {1*vdd} {34.6e-9+4*tp} {0*vdd})
RSLEN phase sl_en 300
RPRE pre pre_n 300

* match_en as the sequencer makes it: ml_done through two gates, cut at step 5
* ml_done carries the top level's 20 fF route to the sequencer
CDONE ml_done 0 20f
VSTOP stop_s 0 pwl({0} {0*vdd} {33.9e-9+1*tp} {0*vdd} {34e-9+1*tp} {1*vdd} {35.5e-9+1*tp} {1*vdd} {35.6e-9+1*tp} {0*vdd} {33.9e-9+2*tp} {0*vdd} {34e-9+2*tp} {1*vdd} {35.5e-9+2*tp} {1*vdd} {35.6e-9+2*tp} {0*vdd} {33.9e-9+3*tp} {0*vdd} {34e-9+3*tp} {1*vdd} {35.5e-9+3*tp} {1*vdd} {35.6e-9+3*tp} {0*vdd} {33.9e-9+4*tp} {0*vdd} {34e-9+4*tp} {1*vdd} {35.5e-9+4*tp} {1*vdd} {35.6e-9+4*tp} {0*vdd})
RSTOP stop_s stop 1000
XPI1 done_b ml_done vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNI1 done_b ml_done 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPN1 en_p done_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XPN2 match_en stop en_p vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNN1 match_en done_b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNN2 match_en stop 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* about 4 fF of gate load on every match output
XPL0 load0 match0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNL0 load0 match0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPL1 load1 match1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNL1 load1 match1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPL2 load2 match2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNL2 load2 match2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPL3 load3 match3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNL3 load3 match3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPL4 load4 match4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNL4 load4 match4 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPL5 load5 match5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNL5 load5 match5 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPL6 load6 match6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNL6 load6 match6 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPL7 load7 match7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNL7 load7 match7 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPL8 load8 match8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNL8 load8 match8 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPL9 load9 match9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNL9 load9 match9 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPL10 load10 match10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNL10 load10 match10 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPL11 load11 match11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNL11 load11 match11 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPL12 load12 match12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNL12 load12 match12 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPL13 load13 match13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNL13 load13 match13 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPL14 load14 match14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNL14 load14 match14 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPL15 load15 match15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNL15 load15 match15 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.tran 100p {35.5e-9+4*tp+16e-9}
.save v(vdda) i(vdda) v(phase) v(stop) v(sl_en) v(pre_n) v(match_en) v(ml_done) v(wl0) v(xarr.rml) v(xarr.rsl) v(xarr.xrep.miss) v(xarr.xrep.rmatch) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(xarr.ml0) v(xarr.ml1) v(xarr.ml2) v(xarr.ml3) v(xarr.ml4) v(xarr.ml5) v(xarr.ml6) v(xarr.ml7) v(xarr.ml8) v(xarr.ml9) v(xarr.ml10) v(xarr.ml11) v(xarr.ml12) v(xarr.ml13) v(xarr.ml14) v(xarr.ml15) v(xarr.xsense0.miss) v(xarr.xsense1.miss) v(xarr.xsense2.miss) v(xarr.xsense3.miss) v(xarr.xsense4.miss) v(xarr.xsense5.miss) v(xarr.xsense6.miss) v(xarr.xsense7.miss) v(xarr.xsense8.miss) v(xarr.xsense9.miss) v(xarr.xsense10.miss) v(xarr.xsense11.miss) v(xarr.xsense12.miss) v(xarr.xsense13.miss) v(xarr.xsense14.miss) v(xarr.xsense15.miss) v(xarr.sl0) v(xarr.sl_b0) v(xarr.sl1) v(xarr.sl_b1) v(xarr.sl2) v(xarr.sl_b2) v(xarr.sl3) v(xarr.sl_b3) v(xarr.sl4) v(xarr.sl_b4) v(xarr.sl5) v(xarr.sl_b5) v(xarr.sl6) v(xarr.sl_b6) v(xarr.sl7) v(xarr.sl_b7) v(xarr.xc0_0.x) v(xarr.xc0_0.y) v(xarr.xc0_1.x) v(xarr.xc0_1.y) v(xarr.xc0_2.x) v(xarr.xc0_2.y) v(xarr.xc0_3.x) v(xarr.xc0_3.y) v(xarr.xc0_4.x) v(xarr.xc0_4.y) v(xarr.xc0_5.x) v(xarr.xc0_5.y) v(xarr.xc0_6.x) v(xarr.xc0_6.y) v(xarr.xc0_7.x) v(xarr.xc0_7.y)

.control
run

* levels
meas tran vsup find v(vdda) at=1e-9
let half = vsup/2
let high = 0.9*vsup
let low = 0.1*vsup

* write of word 0 over its complement
meas tran twl when v(wl0)=$&half rise=2
let write_end = twl
meas tran twx0 when v(xarr.xc0_0.x)=$&high rise=1 td=$&twl
let write_end = max(write_end, twx0)
meas tran twy0 when v(xarr.xc0_0.y)=$&low fall=1 td=$&twl
let write_end = max(write_end, twy0)
meas tran twx1 when v(xarr.xc0_1.x)=$&low fall=1 td=$&twl
let write_end = max(write_end, twx1)
meas tran twy1 when v(xarr.xc0_1.y)=$&high rise=1 td=$&twl
let write_end = max(write_end, twy1)
meas tran twx2 when v(xarr.xc0_2.x)=$&high rise=1 td=$&twl
let write_end = max(write_end, twx2)
meas tran twy2 when v(xarr.xc0_2.y)=$&low fall=1 td=$&twl
let write_end = max(write_end, twy2)
meas tran twx3 when v(xarr.xc0_3.x)=$&high rise=1 td=$&twl
let write_end = max(write_end, twx3)
meas tran twy3 when v(xarr.xc0_3.y)=$&low fall=1 td=$&twl
let write_end = max(write_end, twy3)
meas tran twx4 when v(xarr.xc0_4.x)=$&low fall=1 td=$&twl
let write_end = max(write_end, twx4)
meas tran twy4 when v(xarr.xc0_4.y)=$&high rise=1 td=$&twl
let write_end = max(write_end, twy4)
meas tran twx5 when v(xarr.xc0_5.x)=$&low fall=1 td=$&twl
let write_end = max(write_end, twx5)
meas tran twy5 when v(xarr.xc0_5.y)=$&high rise=1 td=$&twl
let write_end = max(write_end, twy5)
meas tran twx6 when v(xarr.xc0_6.x)=$&high rise=1 td=$&twl
let write_end = max(write_end, twx6)
meas tran twy6 when v(xarr.xc0_6.y)=$&low fall=1 td=$&twl
let write_end = max(write_end, twy6)
meas tran twx7 when v(xarr.xc0_7.x)=$&low fall=1 td=$&twl
let write_end = max(write_end, twx7)
meas tran twy7 when v(xarr.xc0_7.y)=$&high rise=1 td=$&twl
let write_end = max(write_end, twy7)
let write_ns = (write_end - twl)*1e9

* searches
let errors = 0
let sl_ns = 0
let miss_ns = 0
let ml_done_ns = 0
let miss_margin_ns = 1
let match_en_margin_ns = 1
let precharge_ns = 0
let replica_precharge_ns = 0
let replica_miss_ns = 0
let ml_min_v_at_pre = 2*vsup

* key 1: 10110010, matches 0 1 4 10, one-bit misses 3(bit 7) 6(bit 0) 7(bit 4) 12(bit 6) 14(bit 2) 15(bit 4)
meas tran ph1 when v(phase)=$&half rise=1
meas tran en1 when v(sl_en)=$&half rise=1
meas tran st1 when v(stop)=$&half rise=1
meas tran pre1 when v(pre_n)=$&half fall=1
meas tran done1 when v(ml_done)=$&half rise=1 td=$&ph1
meas tran men1 when v(match_en)=$&half rise=1 td=$&ph1
meas tran rmiss1 when v(xarr.xrep.miss)=$&half rise=1 td=$&ph1
meas tran undone1 when v(ml_done)=$&half fall=1 td=$&pre1
let replica_miss_ns = max(replica_miss_ns, (rmiss1 - en1)*1e9)
let replica_precharge_ns = max(replica_precharge_ns, (undone1 - pre1)*1e9)
let sample = st1 - 20e-12
let window = st1 + 1.3e-9
let slowest = 0
meas tran sl1_3 when v(xarr.sl_b7)=$&half rise=1 td=$&ph1
meas tran miss1_3 when v(xarr.xsense3.miss)=$&half rise=1 td=$&ph1
let sl_ns = max(sl_ns, (sl1_3 - en1)*1e9)
let slowest = max(slowest, miss1_3)
meas tran sl1_6 when v(xarr.sl0)=$&half rise=1 td=$&ph1
meas tran miss1_6 when v(xarr.xsense6.miss)=$&half rise=1 td=$&ph1
let sl_ns = max(sl_ns, (sl1_6 - en1)*1e9)
let slowest = max(slowest, miss1_6)
meas tran sl1_7 when v(xarr.sl_b4)=$&half rise=1 td=$&ph1
meas tran miss1_7 when v(xarr.xsense7.miss)=$&half rise=1 td=$&ph1
let sl_ns = max(sl_ns, (sl1_7 - en1)*1e9)
let slowest = max(slowest, miss1_7)
meas tran sl1_12 when v(xarr.sl6)=$&half rise=1 td=$&ph1
meas tran miss1_12 when v(xarr.xsense12.miss)=$&half rise=1 td=$&ph1
let sl_ns = max(sl_ns, (sl1_12 - en1)*1e9)
let slowest = max(slowest, miss1_12)
meas tran sl1_14 when v(xarr.sl2)=$&half rise=1 td=$&ph1
meas tran miss1_14 when v(xarr.xsense14.miss)=$&half rise=1 td=$&ph1
let sl_ns = max(sl_ns, (sl1_14 - en1)*1e9)
let slowest = max(slowest, miss1_14)
meas tran sl1_15 when v(xarr.sl_b4)=$&half rise=1 td=$&ph1
meas tran miss1_15 when v(xarr.xsense15.miss)=$&half rise=1 td=$&ph1
let sl_ns = max(sl_ns, (sl1_15 - en1)*1e9)
let slowest = max(slowest, miss1_15)
let miss_ns = max(miss_ns, (slowest - en1)*1e9)
let miss_margin_ns = min(miss_margin_ns, (done1 - slowest)*1e9)
let match_en_margin_ns = min(match_en_margin_ns, (men1 - slowest)*1e9)
let ml_done_ns = max(ml_done_ns, (done1 - en1)*1e9)
meas tran m1_0 find v(match0) at=$&sample
let errors = errors + (m1_0 lt half)
meas tran m1_1 find v(match1) at=$&sample
let errors = errors + (m1_1 lt half)
meas tran m1_2 max v(match2) from=$&ph1 to=$&window
let errors = errors + (m1_2 gt half)
meas tran m1_3 max v(match3) from=$&ph1 to=$&window
let errors = errors + (m1_3 gt half)
meas tran m1_4 find v(match4) at=$&sample
let errors = errors + (m1_4 lt half)
meas tran m1_5 max v(match5) from=$&ph1 to=$&window
let errors = errors + (m1_5 gt half)
meas tran m1_6 max v(match6) from=$&ph1 to=$&window
let errors = errors + (m1_6 gt half)
meas tran m1_7 max v(match7) from=$&ph1 to=$&window
let errors = errors + (m1_7 gt half)
meas tran m1_8 max v(match8) from=$&ph1 to=$&window
let errors = errors + (m1_8 gt half)
meas tran m1_9 max v(match9) from=$&ph1 to=$&window
let errors = errors + (m1_9 gt half)
meas tran m1_10 find v(match10) at=$&sample
let errors = errors + (m1_10 lt half)
meas tran m1_11 max v(match11) from=$&ph1 to=$&window
let errors = errors + (m1_11 gt half)
meas tran m1_12 max v(match12) from=$&ph1 to=$&window
let errors = errors + (m1_12 gt half)
meas tran m1_13 max v(match13) from=$&ph1 to=$&window
let errors = errors + (m1_13 gt half)
meas tran m1_14 max v(match14) from=$&ph1 to=$&window
let errors = errors + (m1_14 gt half)
meas tran m1_15 max v(match15) from=$&ph1 to=$&window
let errors = errors + (m1_15 gt half)
meas tran p1_2 when v(xarr.ml2)=$&high rise=1 td=$&pre1
let precharge_ns = max(precharge_ns, (p1_2 - pre1)*1e9)
meas tran p1_3 when v(xarr.ml3)=$&high rise=1 td=$&pre1
let precharge_ns = max(precharge_ns, (p1_3 - pre1)*1e9)
meas tran p1_5 when v(xarr.ml5)=$&high rise=1 td=$&pre1
let precharge_ns = max(precharge_ns, (p1_5 - pre1)*1e9)
meas tran p1_6 when v(xarr.ml6)=$&high rise=1 td=$&pre1
let precharge_ns = max(precharge_ns, (p1_6 - pre1)*1e9)
meas tran p1_7 when v(xarr.ml7)=$&high rise=1 td=$&pre1
let precharge_ns = max(precharge_ns, (p1_7 - pre1)*1e9)
meas tran p1_8 when v(xarr.ml8)=$&high rise=1 td=$&pre1
let precharge_ns = max(precharge_ns, (p1_8 - pre1)*1e9)
meas tran p1_9 when v(xarr.ml9)=$&high rise=1 td=$&pre1
let precharge_ns = max(precharge_ns, (p1_9 - pre1)*1e9)
meas tran p1_11 when v(xarr.ml11)=$&high rise=1 td=$&pre1
let precharge_ns = max(precharge_ns, (p1_11 - pre1)*1e9)
meas tran p1_12 when v(xarr.ml12)=$&high rise=1 td=$&pre1
let precharge_ns = max(precharge_ns, (p1_12 - pre1)*1e9)
meas tran p1_13 when v(xarr.ml13)=$&high rise=1 td=$&pre1
let precharge_ns = max(precharge_ns, (p1_13 - pre1)*1e9)
meas tran p1_14 when v(xarr.ml14)=$&high rise=1 td=$&pre1
let precharge_ns = max(precharge_ns, (p1_14 - pre1)*1e9)
meas tran p1_15 when v(xarr.ml15)=$&high rise=1 td=$&pre1
let precharge_ns = max(precharge_ns, (p1_15 - pre1)*1e9)
meas tran p1_r when v(xarr.rml)=$&high rise=1 td=$&pre1
let precharge_ns = max(precharge_ns, (p1_r - pre1)*1e9)

* key 2: 10111010, matches 4 7 15, one-bit misses 0(bit 4) 1(bit 4) 10(bit 4)
meas tran ph2 when v(phase)=$&half rise=2
meas tran en2 when v(sl_en)=$&half rise=2
meas tran st2 when v(stop)=$&half rise=2
meas tran pre2 when v(pre_n)=$&half fall=2
meas tran done2 when v(ml_done)=$&half rise=1 td=$&ph2
meas tran men2 when v(match_en)=$&half rise=1 td=$&ph2
meas tran rmiss2 when v(xarr.xrep.miss)=$&half rise=1 td=$&ph2
meas tran undone2 when v(ml_done)=$&half fall=1 td=$&pre2
let replica_miss_ns = max(replica_miss_ns, (rmiss2 - en2)*1e9)
let replica_precharge_ns = max(replica_precharge_ns, (undone2 - pre2)*1e9)
let sample = st2 - 20e-12
let window = st2 + 1.3e-9
let slowest = 0
meas tran sl2_0 when v(xarr.sl4)=$&half rise=1 td=$&ph2
meas tran miss2_0 when v(xarr.xsense0.miss)=$&half rise=1 td=$&ph2
let sl_ns = max(sl_ns, (sl2_0 - en2)*1e9)
let slowest = max(slowest, miss2_0)
meas tran sl2_1 when v(xarr.sl4)=$&half rise=1 td=$&ph2
meas tran miss2_1 when v(xarr.xsense1.miss)=$&half rise=1 td=$&ph2
let sl_ns = max(sl_ns, (sl2_1 - en2)*1e9)
let slowest = max(slowest, miss2_1)
meas tran sl2_10 when v(xarr.sl4)=$&half rise=1 td=$&ph2
meas tran miss2_10 when v(xarr.xsense10.miss)=$&half rise=1 td=$&ph2
let sl_ns = max(sl_ns, (sl2_10 - en2)*1e9)
let slowest = max(slowest, miss2_10)
let miss_ns = max(miss_ns, (slowest - en2)*1e9)
let miss_margin_ns = min(miss_margin_ns, (done2 - slowest)*1e9)
let match_en_margin_ns = min(match_en_margin_ns, (men2 - slowest)*1e9)
let ml_done_ns = max(ml_done_ns, (done2 - en2)*1e9)
meas tran m2_0 max v(match0) from=$&ph2 to=$&window
let errors = errors + (m2_0 gt half)
meas tran m2_1 max v(match1) from=$&ph2 to=$&window
let errors = errors + (m2_1 gt half)
meas tran m2_2 max v(match2) from=$&ph2 to=$&window
let errors = errors + (m2_2 gt half)
meas tran m2_3 max v(match3) from=$&ph2 to=$&window
let errors = errors + (m2_3 gt half)
meas tran m2_4 find v(match4) at=$&sample
let errors = errors + (m2_4 lt half)
meas tran m2_5 max v(match5) from=$&ph2 to=$&window
let errors = errors + (m2_5 gt half)
meas tran m2_6 max v(match6) from=$&ph2 to=$&window
let errors = errors + (m2_6 gt half)
meas tran m2_7 find v(match7) at=$&sample
let errors = errors + (m2_7 lt half)
meas tran m2_8 max v(match8) from=$&ph2 to=$&window
let errors = errors + (m2_8 gt half)
meas tran m2_9 max v(match9) from=$&ph2 to=$&window
let errors = errors + (m2_9 gt half)
meas tran m2_10 max v(match10) from=$&ph2 to=$&window
let errors = errors + (m2_10 gt half)
meas tran m2_11 max v(match11) from=$&ph2 to=$&window
let errors = errors + (m2_11 gt half)
meas tran m2_12 max v(match12) from=$&ph2 to=$&window
let errors = errors + (m2_12 gt half)
meas tran m2_13 max v(match13) from=$&ph2 to=$&window
let errors = errors + (m2_13 gt half)
meas tran m2_14 max v(match14) from=$&ph2 to=$&window
let errors = errors + (m2_14 gt half)
meas tran m2_15 find v(match15) at=$&sample
let errors = errors + (m2_15 lt half)
meas tran p2_0 when v(xarr.ml0)=$&high rise=1 td=$&pre2
let precharge_ns = max(precharge_ns, (p2_0 - pre2)*1e9)
meas tran p2_1 when v(xarr.ml1)=$&high rise=1 td=$&pre2
let precharge_ns = max(precharge_ns, (p2_1 - pre2)*1e9)
meas tran p2_2 when v(xarr.ml2)=$&high rise=1 td=$&pre2
let precharge_ns = max(precharge_ns, (p2_2 - pre2)*1e9)
meas tran p2_3 when v(xarr.ml3)=$&high rise=1 td=$&pre2
let precharge_ns = max(precharge_ns, (p2_3 - pre2)*1e9)
meas tran p2_5 when v(xarr.ml5)=$&high rise=1 td=$&pre2
let precharge_ns = max(precharge_ns, (p2_5 - pre2)*1e9)
meas tran p2_6 when v(xarr.ml6)=$&high rise=1 td=$&pre2
let precharge_ns = max(precharge_ns, (p2_6 - pre2)*1e9)
meas tran p2_8 when v(xarr.ml8)=$&high rise=1 td=$&pre2
let precharge_ns = max(precharge_ns, (p2_8 - pre2)*1e9)
meas tran p2_9 when v(xarr.ml9)=$&high rise=1 td=$&pre2
let precharge_ns = max(precharge_ns, (p2_9 - pre2)*1e9)
meas tran p2_10 when v(xarr.ml10)=$&high rise=1 td=$&pre2
let precharge_ns = max(precharge_ns, (p2_10 - pre2)*1e9)
meas tran p2_11 when v(xarr.ml11)=$&high rise=1 td=$&pre2
let precharge_ns = max(precharge_ns, (p2_11 - pre2)*1e9)
meas tran p2_12 when v(xarr.ml12)=$&high rise=1 td=$&pre2
let precharge_ns = max(precharge_ns, (p2_12 - pre2)*1e9)
meas tran p2_13 when v(xarr.ml13)=$&high rise=1 td=$&pre2
let precharge_ns = max(precharge_ns, (p2_13 - pre2)*1e9)
meas tran p2_14 when v(xarr.ml14)=$&high rise=1 td=$&pre2
let precharge_ns = max(precharge_ns, (p2_14 - pre2)*1e9)
meas tran p2_r when v(xarr.rml)=$&high rise=1 td=$&pre2
let precharge_ns = max(precharge_ns, (p2_r - pre2)*1e9)
meas tran rise2 when v(pre_n)=$&half rise=2
meas tran v2_0 find v(xarr.ml0) at=$&rise2
let ml_min_v_at_pre = min(ml_min_v_at_pre, v2_0)
meas tran v2_1 find v(xarr.ml1) at=$&rise2
let ml_min_v_at_pre = min(ml_min_v_at_pre, v2_1)
meas tran v2_2 find v(xarr.ml2) at=$&rise2
let ml_min_v_at_pre = min(ml_min_v_at_pre, v2_2)
meas tran v2_3 find v(xarr.ml3) at=$&rise2
let ml_min_v_at_pre = min(ml_min_v_at_pre, v2_3)
meas tran v2_4 find v(xarr.ml4) at=$&rise2
let ml_min_v_at_pre = min(ml_min_v_at_pre, v2_4)
meas tran v2_5 find v(xarr.ml5) at=$&rise2
let ml_min_v_at_pre = min(ml_min_v_at_pre, v2_5)
meas tran v2_6 find v(xarr.ml6) at=$&rise2
let ml_min_v_at_pre = min(ml_min_v_at_pre, v2_6)
meas tran v2_7 find v(xarr.ml7) at=$&rise2
let ml_min_v_at_pre = min(ml_min_v_at_pre, v2_7)
meas tran v2_8 find v(xarr.ml8) at=$&rise2
let ml_min_v_at_pre = min(ml_min_v_at_pre, v2_8)
meas tran v2_9 find v(xarr.ml9) at=$&rise2
let ml_min_v_at_pre = min(ml_min_v_at_pre, v2_9)
meas tran v2_10 find v(xarr.ml10) at=$&rise2
let ml_min_v_at_pre = min(ml_min_v_at_pre, v2_10)
meas tran v2_11 find v(xarr.ml11) at=$&rise2
let ml_min_v_at_pre = min(ml_min_v_at_pre, v2_11)
meas tran v2_12 find v(xarr.ml12) at=$&rise2
let ml_min_v_at_pre = min(ml_min_v_at_pre, v2_12)
meas tran v2_13 find v(xarr.ml13) at=$&rise2
let ml_min_v_at_pre = min(ml_min_v_at_pre, v2_13)
meas tran v2_14 find v(xarr.ml14) at=$&rise2
let ml_min_v_at_pre = min(ml_min_v_at_pre, v2_14)
meas tran v2_15 find v(xarr.ml15) at=$&rise2
let ml_min_v_at_pre = min(ml_min_v_at_pre, v2_15)
meas tran v2_r find v(xarr.rml) at=$&rise2
let ml_min_v_at_pre = min(ml_min_v_at_pre, v2_r)

* key 3: 01001101, matches 4 5, one-bit misses 11(bit 5)
meas tran ph3 when v(phase)=$&half rise=3
meas tran en3 when v(sl_en)=$&half rise=3
meas tran st3 when v(stop)=$&half rise=3
meas tran pre3 when v(pre_n)=$&half fall=3
meas tran done3 when v(ml_done)=$&half rise=1 td=$&ph3
meas tran men3 when v(match_en)=$&half rise=1 td=$&ph3
meas tran rmiss3 when v(xarr.xrep.miss)=$&half rise=1 td=$&ph3
meas tran undone3 when v(ml_done)=$&half fall=1 td=$&pre3
let replica_miss_ns = max(replica_miss_ns, (rmiss3 - en3)*1e9)
let replica_precharge_ns = max(replica_precharge_ns, (undone3 - pre3)*1e9)
let sample = st3 - 20e-12
let window = st3 + 1.3e-9
let slowest = 0
meas tran sl3_11 when v(xarr.sl5)=$&half rise=1 td=$&ph3
meas tran miss3_11 when v(xarr.xsense11.miss)=$&half rise=1 td=$&ph3
let sl_ns = max(sl_ns, (sl3_11 - en3)*1e9)
let slowest = max(slowest, miss3_11)
let miss_ns = max(miss_ns, (slowest - en3)*1e9)
let miss_margin_ns = min(miss_margin_ns, (done3 - slowest)*1e9)
let match_en_margin_ns = min(match_en_margin_ns, (men3 - slowest)*1e9)
let ml_done_ns = max(ml_done_ns, (done3 - en3)*1e9)
meas tran m3_0 max v(match0) from=$&ph3 to=$&window
let errors = errors + (m3_0 gt half)
meas tran m3_1 max v(match1) from=$&ph3 to=$&window
let errors = errors + (m3_1 gt half)
meas tran m3_2 max v(match2) from=$&ph3 to=$&window
let errors = errors + (m3_2 gt half)
meas tran m3_3 max v(match3) from=$&ph3 to=$&window
let errors = errors + (m3_3 gt half)
meas tran m3_4 find v(match4) at=$&sample
let errors = errors + (m3_4 lt half)
meas tran m3_5 find v(match5) at=$&sample
let errors = errors + (m3_5 lt half)
meas tran m3_6 max v(match6) from=$&ph3 to=$&window
let errors = errors + (m3_6 gt half)
meas tran m3_7 max v(match7) from=$&ph3 to=$&window
let errors = errors + (m3_7 gt half)
meas tran m3_8 max v(match8) from=$&ph3 to=$&window
let errors = errors + (m3_8 gt half)
meas tran m3_9 max v(match9) from=$&ph3 to=$&window
let errors = errors + (m3_9 gt half)
meas tran m3_10 max v(match10) from=$&ph3 to=$&window
let errors = errors + (m3_10 gt half)
meas tran m3_11 max v(match11) from=$&ph3 to=$&window
let errors = errors + (m3_11 gt half)
meas tran m3_12 max v(match12) from=$&ph3 to=$&window
let errors = errors + (m3_12 gt half)
meas tran m3_13 max v(match13) from=$&ph3 to=$&window
let errors = errors + (m3_13 gt half)
meas tran m3_14 max v(match14) from=$&ph3 to=$&window
let errors = errors + (m3_14 gt half)
meas tran m3_15 max v(match15) from=$&ph3 to=$&window
let errors = errors + (m3_15 gt half)
meas tran p3_0 when v(xarr.ml0)=$&high rise=1 td=$&pre3
let precharge_ns = max(precharge_ns, (p3_0 - pre3)*1e9)
meas tran p3_1 when v(xarr.ml1)=$&high rise=1 td=$&pre3
let precharge_ns = max(precharge_ns, (p3_1 - pre3)*1e9)
meas tran p3_2 when v(xarr.ml2)=$&high rise=1 td=$&pre3
let precharge_ns = max(precharge_ns, (p3_2 - pre3)*1e9)
meas tran p3_3 when v(xarr.ml3)=$&high rise=1 td=$&pre3
let precharge_ns = max(precharge_ns, (p3_3 - pre3)*1e9)
meas tran p3_6 when v(xarr.ml6)=$&high rise=1 td=$&pre3
let precharge_ns = max(precharge_ns, (p3_6 - pre3)*1e9)
meas tran p3_7 when v(xarr.ml7)=$&high rise=1 td=$&pre3
let precharge_ns = max(precharge_ns, (p3_7 - pre3)*1e9)
meas tran p3_8 when v(xarr.ml8)=$&high rise=1 td=$&pre3
let precharge_ns = max(precharge_ns, (p3_8 - pre3)*1e9)
meas tran p3_9 when v(xarr.ml9)=$&high rise=1 td=$&pre3
let precharge_ns = max(precharge_ns, (p3_9 - pre3)*1e9)
meas tran p3_10 when v(xarr.ml10)=$&high rise=1 td=$&pre3
let precharge_ns = max(precharge_ns, (p3_10 - pre3)*1e9)
meas tran p3_11 when v(xarr.ml11)=$&high rise=1 td=$&pre3
let precharge_ns = max(precharge_ns, (p3_11 - pre3)*1e9)
meas tran p3_12 when v(xarr.ml12)=$&high rise=1 td=$&pre3
let precharge_ns = max(precharge_ns, (p3_12 - pre3)*1e9)
meas tran p3_13 when v(xarr.ml13)=$&high rise=1 td=$&pre3
let precharge_ns = max(precharge_ns, (p3_13 - pre3)*1e9)
meas tran p3_14 when v(xarr.ml14)=$&high rise=1 td=$&pre3
let precharge_ns = max(precharge_ns, (p3_14 - pre3)*1e9)
meas tran p3_15 when v(xarr.ml15)=$&high rise=1 td=$&pre3
let precharge_ns = max(precharge_ns, (p3_15 - pre3)*1e9)
meas tran p3_r when v(xarr.rml)=$&high rise=1 td=$&pre3
let precharge_ns = max(precharge_ns, (p3_r - pre3)*1e9)
meas tran rise3 when v(pre_n)=$&half rise=3
meas tran v3_0 find v(xarr.ml0) at=$&rise3
let ml_min_v_at_pre = min(ml_min_v_at_pre, v3_0)
meas tran v3_1 find v(xarr.ml1) at=$&rise3
let ml_min_v_at_pre = min(ml_min_v_at_pre, v3_1)
meas tran v3_2 find v(xarr.ml2) at=$&rise3
let ml_min_v_at_pre = min(ml_min_v_at_pre, v3_2)
meas tran v3_3 find v(xarr.ml3) at=$&rise3
let ml_min_v_at_pre = min(ml_min_v_at_pre, v3_3)
meas tran v3_4 find v(xarr.ml4) at=$&rise3
let ml_min_v_at_pre = min(ml_min_v_at_pre, v3_4)
meas tran v3_5 find v(xarr.ml5) at=$&rise3
let ml_min_v_at_pre = min(ml_min_v_at_pre, v3_5)
meas tran v3_6 find v(xarr.ml6) at=$&rise3
let ml_min_v_at_pre = min(ml_min_v_at_pre, v3_6)
meas tran v3_7 find v(xarr.ml7) at=$&rise3
let ml_min_v_at_pre = min(ml_min_v_at_pre, v3_7)
meas tran v3_8 find v(xarr.ml8) at=$&rise3
let ml_min_v_at_pre = min(ml_min_v_at_pre, v3_8)
meas tran v3_9 find v(xarr.ml9) at=$&rise3
let ml_min_v_at_pre = min(ml_min_v_at_pre, v3_9)
meas tran v3_10 find v(xarr.ml10) at=$&rise3
let ml_min_v_at_pre = min(ml_min_v_at_pre, v3_10)
meas tran v3_11 find v(xarr.ml11) at=$&rise3
let ml_min_v_at_pre = min(ml_min_v_at_pre, v3_11)
meas tran v3_12 find v(xarr.ml12) at=$&rise3
let ml_min_v_at_pre = min(ml_min_v_at_pre, v3_12)
meas tran v3_13 find v(xarr.ml13) at=$&rise3
let ml_min_v_at_pre = min(ml_min_v_at_pre, v3_13)
meas tran v3_14 find v(xarr.ml14) at=$&rise3
let ml_min_v_at_pre = min(ml_min_v_at_pre, v3_14)
meas tran v3_15 find v(xarr.ml15) at=$&rise3
let ml_min_v_at_pre = min(ml_min_v_at_pre, v3_15)
meas tran v3_r find v(xarr.rml) at=$&rise3
let ml_min_v_at_pre = min(ml_min_v_at_pre, v3_r)

* key 4: 11111111, matches 4 8 13, one-bit misses none
meas tran ph4 when v(phase)=$&half rise=4
meas tran en4 when v(sl_en)=$&half rise=4
meas tran st4 when v(stop)=$&half rise=4
meas tran pre4 when v(pre_n)=$&half fall=4
meas tran done4 when v(ml_done)=$&half rise=1 td=$&ph4
meas tran men4 when v(match_en)=$&half rise=1 td=$&ph4
meas tran rmiss4 when v(xarr.xrep.miss)=$&half rise=1 td=$&ph4
meas tran undone4 when v(ml_done)=$&half fall=1 td=$&pre4
let replica_miss_ns = max(replica_miss_ns, (rmiss4 - en4)*1e9)
let replica_precharge_ns = max(replica_precharge_ns, (undone4 - pre4)*1e9)
let sample = st4 - 20e-12
let window = st4 + 1.3e-9
let slowest = 0
let ml_done_ns = max(ml_done_ns, (done4 - en4)*1e9)
meas tran m4_0 max v(match0) from=$&ph4 to=$&window
let errors = errors + (m4_0 gt half)
meas tran m4_1 max v(match1) from=$&ph4 to=$&window
let errors = errors + (m4_1 gt half)
meas tran m4_2 max v(match2) from=$&ph4 to=$&window
let errors = errors + (m4_2 gt half)
meas tran m4_3 max v(match3) from=$&ph4 to=$&window
let errors = errors + (m4_3 gt half)
meas tran m4_4 find v(match4) at=$&sample
let errors = errors + (m4_4 lt half)
meas tran m4_5 max v(match5) from=$&ph4 to=$&window
let errors = errors + (m4_5 gt half)
meas tran m4_6 max v(match6) from=$&ph4 to=$&window
let errors = errors + (m4_6 gt half)
meas tran m4_7 max v(match7) from=$&ph4 to=$&window
let errors = errors + (m4_7 gt half)
meas tran m4_8 find v(match8) at=$&sample
let errors = errors + (m4_8 lt half)
meas tran m4_9 max v(match9) from=$&ph4 to=$&window
let errors = errors + (m4_9 gt half)
meas tran m4_10 max v(match10) from=$&ph4 to=$&window
let errors = errors + (m4_10 gt half)
meas tran m4_11 max v(match11) from=$&ph4 to=$&window
let errors = errors + (m4_11 gt half)
meas tran m4_12 max v(match12) from=$&ph4 to=$&window
let errors = errors + (m4_12 gt half)
meas tran m4_13 find v(match13) at=$&sample
let errors = errors + (m4_13 lt half)
meas tran m4_14 max v(match14) from=$&ph4 to=$&window
let errors = errors + (m4_14 gt half)
meas tran m4_15 max v(match15) from=$&ph4 to=$&window
let errors = errors + (m4_15 gt half)
meas tran p4_0 when v(xarr.ml0)=$&high rise=1 td=$&pre4
let precharge_ns = max(precharge_ns, (p4_0 - pre4)*1e9)
meas tran p4_1 when v(xarr.ml1)=$&high rise=1 td=$&pre4
let precharge_ns = max(precharge_ns, (p4_1 - pre4)*1e9)
meas tran p4_2 when v(xarr.ml2)=$&high rise=1 td=$&pre4
let precharge_ns = max(precharge_ns, (p4_2 - pre4)*1e9)
meas tran p4_3 when v(xarr.ml3)=$&high rise=1 td=$&pre4
let precharge_ns = max(precharge_ns, (p4_3 - pre4)*1e9)
meas tran p4_5 when v(xarr.ml5)=$&high rise=1 td=$&pre4
let precharge_ns = max(precharge_ns, (p4_5 - pre4)*1e9)
meas tran p4_6 when v(xarr.ml6)=$&high rise=1 td=$&pre4
let precharge_ns = max(precharge_ns, (p4_6 - pre4)*1e9)
meas tran p4_7 when v(xarr.ml7)=$&high rise=1 td=$&pre4
let precharge_ns = max(precharge_ns, (p4_7 - pre4)*1e9)
meas tran p4_9 when v(xarr.ml9)=$&high rise=1 td=$&pre4
let precharge_ns = max(precharge_ns, (p4_9 - pre4)*1e9)
meas tran p4_10 when v(xarr.ml10)=$&high rise=1 td=$&pre4
let precharge_ns = max(precharge_ns, (p4_10 - pre4)*1e9)
meas tran p4_11 when v(xarr.ml11)=$&high rise=1 td=$&pre4
let precharge_ns = max(precharge_ns, (p4_11 - pre4)*1e9)
meas tran p4_12 when v(xarr.ml12)=$&high rise=1 td=$&pre4
let precharge_ns = max(precharge_ns, (p4_12 - pre4)*1e9)
meas tran p4_14 when v(xarr.ml14)=$&high rise=1 td=$&pre4
let precharge_ns = max(precharge_ns, (p4_14 - pre4)*1e9)
meas tran p4_15 when v(xarr.ml15)=$&high rise=1 td=$&pre4
let precharge_ns = max(precharge_ns, (p4_15 - pre4)*1e9)
meas tran p4_r when v(xarr.rml)=$&high rise=1 td=$&pre4
let precharge_ns = max(precharge_ns, (p4_r - pre4)*1e9)
meas tran rise4 when v(pre_n)=$&half rise=4
meas tran v4_0 find v(xarr.ml0) at=$&rise4
let ml_min_v_at_pre = min(ml_min_v_at_pre, v4_0)
meas tran v4_1 find v(xarr.ml1) at=$&rise4
let ml_min_v_at_pre = min(ml_min_v_at_pre, v4_1)
meas tran v4_2 find v(xarr.ml2) at=$&rise4
let ml_min_v_at_pre = min(ml_min_v_at_pre, v4_2)
meas tran v4_3 find v(xarr.ml3) at=$&rise4
let ml_min_v_at_pre = min(ml_min_v_at_pre, v4_3)
meas tran v4_4 find v(xarr.ml4) at=$&rise4
let ml_min_v_at_pre = min(ml_min_v_at_pre, v4_4)
meas tran v4_5 find v(xarr.ml5) at=$&rise4
let ml_min_v_at_pre = min(ml_min_v_at_pre, v4_5)
meas tran v4_6 find v(xarr.ml6) at=$&rise4
let ml_min_v_at_pre = min(ml_min_v_at_pre, v4_6)
meas tran v4_7 find v(xarr.ml7) at=$&rise4
let ml_min_v_at_pre = min(ml_min_v_at_pre, v4_7)
meas tran v4_8 find v(xarr.ml8) at=$&rise4
let ml_min_v_at_pre = min(ml_min_v_at_pre, v4_8)
meas tran v4_9 find v(xarr.ml9) at=$&rise4
let ml_min_v_at_pre = min(ml_min_v_at_pre, v4_9)
meas tran v4_10 find v(xarr.ml10) at=$&rise4
let ml_min_v_at_pre = min(ml_min_v_at_pre, v4_10)
meas tran v4_11 find v(xarr.ml11) at=$&rise4
let ml_min_v_at_pre = min(ml_min_v_at_pre, v4_11)
meas tran v4_12 find v(xarr.ml12) at=$&rise4
let ml_min_v_at_pre = min(ml_min_v_at_pre, v4_12)
meas tran v4_13 find v(xarr.ml13) at=$&rise4
let ml_min_v_at_pre = min(ml_min_v_at_pre, v4_13)
meas tran v4_14 find v(xarr.ml14) at=$&rise4
let ml_min_v_at_pre = min(ml_min_v_at_pre, v4_14)
meas tran v4_15 find v(xarr.ml15) at=$&rise4
let ml_min_v_at_pre = min(ml_min_v_at_pre, v4_15)
meas tran v4_r find v(xarr.rml) at=$&rise4
let ml_min_v_at_pre = min(ml_min_v_at_pre, v4_r)

* supply current over the searches, and idle with pre_n low at the end
meas tran end when v(phase)=$&half fall=4
meas tran iavg avg i(vdda) from=$&ph1 to=$&end
let run_end = time[length(time)-1]
let idle_start = run_end - 2e-9
meas tran iidle avg i(vdda) from=$&idle_start to=$&run_end
let array_avg_ua = -iavg*1e6
let array_idle_ua = -iidle*1e6

echo "errors = $&errors"
echo "sl_ns = $&sl_ns"
echo "miss_ns = $&miss_ns"
echo "ml_done_ns = $&ml_done_ns"
echo "replica_miss_ns = $&replica_miss_ns"
echo "miss_margin_ns = $&miss_margin_ns"
echo "match_en_margin_ns = $&match_en_margin_ns"
echo "precharge_ns = $&precharge_ns"
echo "replica_precharge_ns = $&replica_precharge_ns"
echo "ml_min_v_at_pre = $&ml_min_v_at_pre"
echo "write_ns = $&write_ns"
echo "array_avg_ua = $&array_avg_ua"
echo "array_idle_ua = $&array_idle_ua"
.endc
.end
