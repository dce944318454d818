* Whole macro, supply current in power-down at a DC operating point holding the pattern
.include "$ROOT/build/flow/tcam_seq.spice"
.include "$ROOT/spice/ml_sense.spice"
.include "$ROOT/spice/tcam_array.spice"
.include "$ROOT/spice/mmd.spice"
.include "$ROOT/spice/pe.spice"
.include "$ROOT/spice/vres_block.spice"
.include "$ROOT/spice/tcam16x8.spice"

.include "$ROOT/build/cases/sleep_op.spice"

* supplies and the bank's reference
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 1k

Xdut clk search key0 key1 key2 key3 key4 key5 key6 key7 pd rst_n
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx_b0 blx_b1 blx_b2 blx_b3 blx_b4 blx_b5 blx_b6 blx_b7
+ bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly_b0 bly_b1 bly_b2 bly_b3 bly_b4 bly_b5 bly_b6 bly_b7
+ vref addr0 addr1 addr2 addr3 hit multi ready vdd 0 tcam16x8

.save i(Vdd) i(Vref)

* A failed operating point must not fall back to a transient one, which would leave the
* latches wherever they settled: optran is switched off (a step of 0), and the script
* also refuses a log that shows a transient operating point.
.control
optran 1 1 1 0 1u 0
op
let idd = -i(Vdd)
let iref = -i(Vref)
echo "supply current $&idd"
echo "reference current $&iref"
foreach w 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach b 0 1 2 3 4 5 6 7
    set node_x = "xdut.xarray.xc{$w}_{$b}.x"
    set node_xb = "xdut.xarray.xc{$w}_{$b}.xb"
    set node_y = "xdut.xarray.xc{$w}_{$b}.y"
    set node_yb = "xdut.xarray.xc{$w}_{$b}.yb"
    let half_x = v($node_x)
    let half_xb = v($node_xb)
    let half_y = v($node_y)
    let half_yb = v($node_yb)
    echo "halves $w $b $&half_x $&half_xb $&half_y $&half_yb"
  end
end
.endc
.end
