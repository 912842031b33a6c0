import os

import pytest

from dipsha import ctlnet

CASES = os.path.join(os.path.dirname(__file__), "cases")
GATES = os.path.join(CASES, "ctlnet_gates.v")


def convert_text(tmp_path, text):
    source = tmp_path / "gates.v"
    source.write_text(text)
    out = tmp_path / "out.spice"
    ctlnet.convert(str(source), str(out))
    return out.read_text()


def changed(old, new):
    text = open(GATES).read()
    assert old in text
    return text.replace(old, new)


def test_instances_map_by_pin_name(tmp_path):
    out = tmp_path / "case.spice"
    used = ctlnet.convert(GATES, str(out))
    lines = out.read_text().splitlines()
    assert used == ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
    start = lines.index(".subckt ctlnet_case clock reset_n data out out_n vdd vss")
    # kit order: CLK D RESET_B VGND VNB VPB VPWR Q, and A B VGND VNB VPB VPWR Y
    assert lines[start + 1:start + 5] == [
        "Xflop clock data reset_n vss vss vdd vdd stage_0 sky130_fd_sc_hd__dfrtp_1",
        "Xgate vdd stage_0 vss vss vdd vdd out_n sky130_fd_sc_hd__nand2_1",
        "Xinverter out_n vss vss vdd vdd out sky130_fd_sc_hd__inv_1",
        ".ends ctlnet_case",
    ]


def test_only_the_used_cells_are_copied_once_and_whole(tmp_path):
    out = tmp_path / "case.spice"
    ctlnet.convert(GATES, str(out))
    text = out.read_text()
    headers = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert headers == [
        ".subckt ctlnet_case clock reset_n data out out_n vdd vss",
        ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q",
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y",
        ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y",
    ]
    kit = ctlnet.read_library(ctlnet.kit_library())
    assert "\n".join(kit["sky130_fd_sc_hd__dfrtp_1"][1]) in text
    assert text.count("sky130_fd_pr__") == sum(
        "\n".join(kit[cell][1]).count("sky130_fd_pr__")
        for cell in ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"])


def test_cells_inside_a_kit_cell_come_along(tmp_path):
    text = convert_text(tmp_path, """module spare(lo);
  output lo;
  wire lo;
  sky130_fd_sc_hd__macro_sparecell cell (.LO(lo));
endmodule
""")
    headers = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert headers[:2] == ["spare", "sky130_fd_sc_hd__macro_sparecell"]
    assert sorted(headers[2:]) == ["sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__inv_2",
                                   "sky130_fd_sc_hd__nand2_2", "sky130_fd_sc_hd__nor2_2"]


@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_sc_hd__inv_1 inverter", "sky130_fd_sc_hd__nokit_1 inverter", "unknown cell"),
    (".A(1'h1)", ".C(1'h1)", "has no pin C"),
    ("    .RESET_B(reset_n),\n", "", "pin RESET_B of flop"),
    (".A(1'h1)", ".A()", "left open"),
    ("  wire [1:0] stage;\n", "  wire [1:0] stage;\n  reg spare;\n", "unparsed statement"),
    ("assign out = stage[1];", "assign out = {stage[1]};", "unparsed net expression"),
    (".B(stage[0]),", ".B(stage[2]),", "not declared"),
    (".D(data),", ".D(data), .VPWR(data),", "supply pin VPWR"),
    ("assign out = stage[1];", "assign out = 1'h0;", "tied to vss"),
    ("assign out = stage[1];", "assign out = out_n;", "ports out and out_n joined"),
    ("endmodule", "", "no endmodule"),
])
def test_bad_gate_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(ctlnet.NetlistError, match=message):
        convert_text(tmp_path, changed(old, new))
    assert not (tmp_path / "out.spice").exists()


def test_missing_input_and_garbled_library_fail(tmp_path):
    with pytest.raises(ctlnet.NetlistError):
        ctlnet.convert(str(tmp_path / "absent.v"), str(tmp_path / "out.spice"))
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8\n")
    with pytest.raises(ctlnet.NetlistError, match="no .ends"):
        ctlnet.convert(GATES, str(tmp_path / "out.spice"), str(library))


def test_command_line_exit_status(tmp_path):
    assert ctlnet.main(["ctlnet", GATES, str(tmp_path / "out.spice")]) == 0
    assert ctlnet.main(["ctlnet", str(tmp_path / "absent.v"), str(tmp_path / "other.spice")]) == 1
    assert ctlnet.main(["ctlnet", GATES]) == 2
