import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rtl"))
import seq_netlist as netlist  # noqa: E402

KIT = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR
+ Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__decap_3 VGND VNB VPB VPWR
X0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=870000u l=590000u
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""

RTL = """\
module tcam_seq (
    input  logic       clk,
    input  logic [1:0] key,
    output logic       sl_en
);
"""

ROUTED = """\
module tcam_seq (clk, sl_en, key);
 input clk;
 output sl_en;
 input [1:0] key;
 wire \\count[0] ;
 wire go_n;
 sky130_fd_sc_hd__nand2_1 u_go (.A(clk),
    .B(\\count[0] ),
    .Y(go_n));
 sky130_fd_sc_hd__inv_1 u_sl_en (.A(go_n),
    .Y(sl_en));
 sky130_fd_sc_hd__inv_1 \\count[0]$_DFF_  (.A(key[1]),
    .Y(\\count[0] ));
 sky130_fd_sc_hd__decap_3 DECAP_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_0 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
endmodule
"""

SPEF = """\
*C_UNIT 1 PF
*NAME_MAP
*1 count\\[0\\]
*2 go_n
*3 clk
*4 sl_en
*5 key[1]
*D_NET *1 0.0015
*CONN
*END
*D_NET *2 0.0004
*D_NET *3 0.002
*D_NET *4 0.0031
*D_NET *5 0.0001
"""


def routed(spef=SPEF, verilog=ROUTED):
    pins, devices = netlist.kit_cells(KIT)
    ports, instances = netlist.read_verilog(verilog, netlist.rtl_ports(RTL))
    return ports, netlist.convert(ports, instances, pins, devices, netlist.read_spef(spef))


def test_kit_pins_follow_continuation_lines():
    pins, devices = netlist.kit_cells(KIT)
    assert pins["sky130_fd_sc_hd__nand2_1"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert devices == {"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__nand2_1": 1,
                       "sky130_fd_sc_hd__decap_3": 1, "sky130_fd_sc_hd__fill_1": 0,
                       "sky130_fd_sc_hd__tapvpwrvgnd_1": 0}


def test_ports_take_the_rtl_order():
    ports, _ = routed()
    assert ports == ["clk", "key[0]", "key[1]", "sl_en"]


def test_cells_in_kit_pin_order_with_supplies():
    _, (lines, used, left) = routed()
    assert "X4 go_n vss vss vdd vdd sl_en sky130_fd_sc_hd__inv_1" in lines
    assert "X3 clk count0 vss vss vdd vdd go_n sky130_fd_sc_hd__nand2_1" in lines
    assert "X2 key1 vss vss vdd vdd count0 sky130_fd_sc_hd__inv_1" in lines


def test_tap_and_fill_left_out_and_decap_kept():
    _, (lines, used, left) = routed()
    assert left == {"sky130_fd_sc_hd__fill_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"}
    assert "sky130_fd_sc_hd__decap_3" in used
    assert "X1 vss vss vdd vdd sky130_fd_sc_hd__decap_3" in lines


def test_wire_capacitance_in_femtofarads():
    _, (lines, _, _) = routed()
    caps = {line.split()[1]: line.split()[3] for line in lines if line.startswith("Cw")}
    assert caps == {"count0": "1.5f", "go_n": "0.4f", "clk": "2f", "sl_en": "3.1f", "key1": "0.1f"}


def test_wire_capacitance_unit_is_read():
    wires = netlist.read_spef(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("0.0015", "1.5"))
    assert wires["count[0]"] == pytest.approx(1.5e-15)


def test_spef_without_unit_fails():
    with pytest.raises(ValueError, match="unit"):
        netlist.read_spef(SPEF.replace("*C_UNIT 1 PF\n", ""))


def test_spef_net_outside_the_name_map_fails():
    with pytest.raises(ValueError, match="name map"):
        netlist.read_spef(SPEF + "*D_NET *9 0.001\n")


def test_spef_net_outside_the_netlist_fails():
    with pytest.raises(ValueError, match="not in the netlist"):
        routed(spef=SPEF + "*6 stray\n*D_NET *6 0.001\n")


def test_routed_net_without_wiring_fails():
    with pytest.raises(ValueError, match="go_n"):
        routed(spef=SPEF.replace("*D_NET *2 0.0004\n", ""))


def test_unexpected_statement_fails():
    with pytest.raises(ValueError, match="unexpected statement"):
        routed(verilog=ROUTED.replace(" wire go_n;", " wire go_n;\n assign sl_en = go_n;"))


def test_port_mismatch_with_the_rtl_fails():
    with pytest.raises(ValueError, match="ports differ"):
        routed(verilog=ROUTED.replace(" input [1:0] key;", " input [2:0] key;"))
