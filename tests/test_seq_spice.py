import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import seq_spice  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASE = os.path.join(ROOT, "tests", "cases", "seq_routed.v")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                   "sg13g2_stdcell.spice")

EXPECTED = """\
.subckt tiny clk d q rst_n VDD VSS
Xinput1 data_0_ d VDD VSS sg13g2_buf_1
Xq__DFF_PN0_ net1 clk data_0_ rst_n VDD VSS sg13g2_dfrbpq_1
X_1_ spare_0_ net1 VDD VSS sg13g2_inv_1
X_2_ q spare_0_ VDD VSS sg13g2_inv_1
X_3_ spare_1_ VDD VSS VDD VSS sg13g2_nand2_1
XFILLER_0_1 VDD VSS sg13g2_fill_2
XFILLER_0_2 VDD VSS sg13g2_decap_4
.ends tiny"""


def convert(tmp_path, text, orders=None):
    source = tmp_path / "routed.v"
    source.write_text(text)
    lines, _ = seq_spice.convert([str(source)], KIT, orders)
    return [line for line in lines if line and not line.startswith("*")]


def test_kit_pins_read_from_subckt_lines():
    cells = seq_spice.read_cells(KIT)
    assert cells["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_fill_1"] == ["VDD", "VSS"]


def test_routed_case_known_answer():
    lines, counts = seq_spice.convert([CASE], KIT)
    body = [line for line in lines if line and not line.startswith("*")]
    assert "\n".join(body) == EXPECTED
    assert counts == [("tiny", 7)]


def test_pins_mapped_by_name_not_position(tmp_path):
    text = open(CASE).read().replace(
        "(.RESET_B(rst_n),\n    .D(\\data[0] ),\n    .Q(net1),\n    .CLK(clk))",
        "(.CLK(clk), .Q(net1), .D(\\data[0] ), .RESET_B(rst_n))")
    assert ".CLK(clk), .Q(net1)" in text
    assert "\n".join(convert(tmp_path, text)) == EXPECTED


def test_port_order(tmp_path):
    lines = convert(tmp_path, open(CASE).read(), {"tiny": ["rst_n", "clk", "d", "q"]})
    assert lines[0] == ".subckt tiny rst_n clk d q VDD VSS"
    with pytest.raises(seq_spice.NetlistError, match="ports"):
        convert(tmp_path, open(CASE).read(), {"tiny": ["clk", "d", "q"]})
    with pytest.raises(seq_spice.NetlistError, match="no module"):
        convert(tmp_path, open(CASE).read(), {"other": ["a"]})


def test_always_on_cells_known_answer():
    lines, counts = seq_spice.convert([os.path.join(ROOT, "rtl", "lb_seq_aon.sv")], KIT)
    assert counts == [("lb_seq_aon", 4)]
    assert lines[1:7] == [
        ".subckt lb_seq_aon en rst_n clk busy rail sleep domain_rst_n domain_clk VDD VSS",
        "Xgate sleep en busy VDD VSS sg13g2_nor2_1",
        "Xsense rail_low rail VDD VSS sg13g2_inv_1",
        "Xhold domain_rst_n rail_low rst_n VDD VSS sg13g2_nor2b_1",
        "Xclock_gate domain_clk sleep clk VDD VSS sg13g2_nor2b_1",
        ".ends lb_seq_aon",
    ]


@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_inv_1 _2_", "sg13g2_nokit_1 _2_", "does not have"),
    (".A(spare[0]));", ".A(spare[0]);", "expected"),
    (".A(spare[0]));", ".A(spare[0]) .B(net1));", "expected"),
    (" wire net1;", " wire net1;\n assign q = net1;", "can't convert"),
    (" wire net1;", " wire net1 @ 3;", "can't read"),
    (".A(net1));", ".Z(net1));", "does not have"),
    ("(.Y(q),\n    .A(spare[0]))", "(.Y(q))", "leaves"),
    (".A(net1));", ".A(net1), .A(d));", "twice"),
    (".A(net1));", ".A(net1), .VDD(d));", "supply pin"),
    (" wire net1;", " wire net1;\n wire \\spare_0_ ;\n sg13g2_inv_1 _4_ (.Y(\\spare_0_ ), .A(d));",
     "both become"),
    ("endmodule", "", "endmodule"),
    (" input d;\n", "", "direction"),
    ("module tiny (clk,", "module tiny (clk", "expected in the ports"),
])
def test_faulty_netlist_fails(tmp_path, old, new, message):
    text = open(CASE).read()
    assert old in text
    with pytest.raises(seq_spice.NetlistError, match=message):
        convert(tmp_path, text.replace(old, new, 1))


def test_empty_or_missing_input_fails(tmp_path):
    with pytest.raises(seq_spice.NetlistError, match="no module"):
        convert(tmp_path, "// nothing here\n")
    output = tmp_path / "out.spice"
    assert seq_spice.main([str(tmp_path / "none.v"), "-o", str(output)]) == 1
    assert not output.exists()
    assert seq_spice.main([CASE, "-o", str(output), "--library", str(tmp_path / "none.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    assert seq_spice.main([CASE, "-o", str(output), "--library", str(empty)]) == 1


def test_command_writes_subcircuit(tmp_path, capsys):
    output = tmp_path / "out.spice"
    assert seq_spice.main([CASE, "-o", str(output), "--ports", "tiny:clk,d,q,rst_n"]) == 0
    text = output.read_text()
    assert EXPECTED in text
    assert "tiny: 7 kit cells" in capsys.readouterr().out
