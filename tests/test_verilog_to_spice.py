import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("verilog_to_spice", ROOT / "scripts" / "verilog_to_spice.py")
verilog_to_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(verilog_to_spice)

NETLIST = CASES / "tiny_gates.v"
CELLS = CASES / "tiny_cells.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def converted(tmp_path, *extra):
    output = tmp_path / "out.spice"
    assert verilog_to_spice.main([str(NETLIST), "--cells", str(CELLS), "-o", str(output), *extra]) == 0
    return output.read_text().splitlines()


def instance(lines, name):
    return next(line.split() for line in lines if line.startswith(name + " "))


def garbled(tmp_path, text):
    path = tmp_path / "bad.v"
    path.write_text(text)
    return path


# port order and supplies

def test_subcircuit_keeps_module_port_order_and_adds_supplies(tmp_path):
    lines = converted(tmp_path)
    assert lines[0] == ".subckt tiny CK RN A B Y Q VDDD VSS"
    assert lines[-1] == ".ends tiny"


def test_cell_terminals_follow_library_port_order(tmp_path):
    lines = converted(tmp_path)
    assert instance(lines, "X_3") == ["X_3", "CK", "_0", "RN", "VSS", "VSS", "VDDD", "VDDD", "state_0", "sky130_fd_sc_hd__dfrtp_1"]
    assert instance(lines, "X_1") == ["X_1", "A", "B", "VSS", "VSS", "VDDD", "VDDD", "_0", "sky130_fd_sc_hd__nand2_1"]


def test_continued_subckt_line_is_read_whole(tmp_path):
    assert instance(converted(tmp_path), "X_4")[-2:] == ["Q", "sky130_fd_sc_hd__buf_2"]


def test_every_power_pin_reaches_the_right_rail(tmp_path):
    library = verilog_to_spice.read_cell_ports(CELLS)
    for line in converted(tmp_path, "--power", "VDDX", "--ground", "VSSX")[1:-1]:
        words = line.split()
        for pin, node in zip(library[words[-1]], words[1:-1]):
            if pin in ("VPWR", "VPB"):
                assert node == "VDDX"
            elif pin in ("VGND", "VNB"):
                assert node == "VSSX"
            else:
                assert node not in ("VDDX", "VSSX")


def test_open_tie_outputs_get_nodes_of_their_own(tmp_path):
    words = instance(converted(tmp_path), "X_5")
    assert words[5] != words[6]
    assert all(node.endswith("_open") for node in words[5:7])


def test_expected_port_order_is_enforced(tmp_path):
    converted(tmp_path, "--ports", "CK RN A B Y Q")
    output = tmp_path / "x.spice"
    assert verilog_to_spice.main([str(NETLIST), "--cells", str(CELLS), "-o", str(output), "--ports", "RN CK A B Y Q"]) == 1
    assert not output.exists()


def test_subcircuit_can_be_renamed(tmp_path):
    lines = converted(tmp_path, "--name", "other")
    assert lines[0].startswith(".subckt other CK ")
    assert lines[-1] == ".ends other"


@pytest.mark.skipif(not KIT_CELLS.exists(), reason="the kit's cell netlist is not installed")
def test_kit_library_port_orders():
    library = verilog_to_spice.read_cell_ports(KIT_CELLS)
    assert library["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert library["sky130_fd_sc_hd__conb_1"] == ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]


# missing and garbled input

def test_missing_netlist_fails(tmp_path):
    assert verilog_to_spice.main([str(tmp_path / "none.v"), "--cells", str(CELLS), "-o", str(tmp_path / "o.spice")]) == 1


def test_missing_cell_library_fails(tmp_path):
    assert verilog_to_spice.main([str(NETLIST), "--cells", str(tmp_path / "none.spice"), "-o", str(tmp_path / "o.spice")]) == 1


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("endmodule", ""), "no complete module"),
    (lambda text: text.replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_9"), "not in"),
    (lambda text: text.replace(".A(_0_),\n    .Y(Y)", ".A(1'b0),\n    .Y(Y)"), "constant"),
    (lambda text: text.replace(".RESET_B(RN)", ".RESET(RN)"), "no pin RESET"),
    (lambda text: text.replace("  wire _0_;", "  assign Y = A;"), "insbuf"),
    (lambda text: text.replace("  input A;", "  input [1:0] A;"), "bus"),
    (lambda text: text.replace("  input B;\n", ""), "no direction"),
    (lambda text: text.replace(".B(B),", ".B(B) junk,"), "unreadable"),
    (lambda text: text.replace("  sky130_fd_sc_hd__inv_1 _2_ (", "  sky130_fd_sc_hd__inv_1 _2_ ((("), "unreadable"),
    (lambda text: text.replace("  wire _0_;", "  wire _0_;\n  this is no verilog;"), "cannot read"),
    (lambda text: text.replace(".D(_0_)", ".D(a)").replace(".A(A),", ".A(a),").replace("wire _0_;", "wire a;"), "both map"),
])
def test_garbled_netlist_fails(tmp_path, change, message):
    path = garbled(tmp_path, change(NETLIST.read_text()))
    with pytest.raises(verilog_to_spice.NetlistError, match=message):
        verilog_to_spice.convert(path, CELLS)


def test_port_named_as_a_supply_fails(tmp_path):
    path = garbled(tmp_path, NETLIST.read_text().replace("CK", "VDDD"))
    with pytest.raises(verilog_to_spice.NetlistError, match="both map"):
        verilog_to_spice.convert(path, CELLS)


def test_garbled_cell_library_fails(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text("* nothing here\n")
    with pytest.raises(verilog_to_spice.NetlistError, match="no .subckt"):
        verilog_to_spice.convert(NETLIST, library)


# d_cosim wrapper

def cosim(tmp_path, *extra):
    output, wrapper = tmp_path / "cosim.spice", tmp_path / "cosim.v"
    arguments = [str(NETLIST), "--cosim", "$ROOT/build/tiny.vvp", "--wrapper", str(wrapper), "-o", str(output), *extra]
    assert verilog_to_spice.main(arguments) == 0
    return output.read_text().splitlines(), wrapper.read_text()


def test_cosim_vectors_put_the_first_port_on_the_highest_bit(tmp_path):
    lines, wrapper = cosim(tmp_path)
    assert "input  wire [3:0] inputs" in wrapper
    assert "output wire [1:0] outputs" in wrapper
    for port, bit in [("CK", "inputs[3]"), ("B", "inputs[0]"), ("Y", "outputs[1]"), ("Q", "outputs[0]")]:
        assert f".{port}({bit})" in wrapper
    logic = next(line for line in lines if line.startswith("Atiny_logic"))
    assert logic.split("] [")[0] == "Atiny_logic [CK_logic RN_logic A_logic B_logic"


def test_cosim_subcircuit_ports_and_one_line_model(tmp_path):
    lines, wrapper = cosim(tmp_path, "--name", "tiny_cosim")
    assert wrapper.startswith("`timescale")
    assert lines[0] == ".subckt tiny_cosim CK RN A B Y Q VDDD VSS"
    model = [line for line in lines if "d_cosim" in line]
    assert len(model) == 1
    assert model[0].startswith(".model tiny_cosim_logic d_cosim")
    assert 'simulation="ivlng"' in model[0]
    assert 'sim_args=["$ROOT/build/tiny.vvp"]' in model[0]


def test_cosim_sets_every_xspice_delay(tmp_path):
    lines, _ = cosim(tmp_path, "--logic-delay", "250p")
    text = "\n".join(lines)
    for key in ("rise_delay=10p", "fall_delay=10p", "delay=250p", "t_rise=100p", "t_fall=100p"):
        assert key in text


def test_cosim_refuses_a_path_with_spaces(tmp_path):
    arguments = [str(NETLIST), "--cosim", "$ROOT/my build/tiny.vvp", "-o", str(tmp_path / "c.spice")]
    assert verilog_to_spice.main(arguments) == 1
