import pytest

import merge_extracted

# two pair devices of four fingers each, drawn source-drain-source, a shorted dummy and a tail
NETLIST = """* cell, extracted by Magic
.subckt cell A B OUT T VBN VSS
X0 T A OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=4.2 pd=29.6 as=2.1 ps=14.8 w=14.5 l=0.2
X1 OUT A T VSS sky130_fd_pr__nfet_01v8_lvt ad=2.1 pd=14.8 as=4.2 ps=29.6 w=14.5 l=0.2
X2 T A OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=4.2 pd=29.6 as=2.1 ps=14.8 w=14.5 l=0.2
X3 OUT A T VSS sky130_fd_pr__nfet_01v8_lvt ad=2.1 pd=14.8 as=4.2 ps=29.6 w=14.5 l=0.2
X4 T B VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=14.5 l=0.2
X5 T VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=1
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=7.25 pd=50.58 as=0 ps=0 w=25 l=1
X7 OUT VSS VSS sky130_fd_pr__res_high_po_2p85 l=12.7
C0 OUT VSS 3f
C1 A OUT 0.2f
C2 OUT A 0.1f
C3 A B 2.5f
C4 T VSS 0.05f
.ends cell
"""


def merged(threshold_ff=0.5, text=NETLIST):
    return merge_extracted.merge(text.splitlines(), threshold_ff * 1e-15)


def line_of(lines, *words):
    found = [line for line in lines if all(f" {word} " in f" {line} " for word in words)]
    assert len(found) == 1, found
    return found[0].split()


def test_fingers_merge_into_one_instance_with_their_count():
    lines = merged()
    pair = line_of(lines, "A", "sky130_fd_pr__nfet_01v8_lvt")
    assert pair[1:5] == ["T", "A", "OUT", "VSS"]
    assert "m=4" in pair and "mult=4" in pair and "w=14.5" in pair
    # every finger has its wide diffusion on T, whichever way it was written
    assert "ad=4.2" in pair and "as=2.1" in pair and "pd=29.6" in pair and "ps=14.8" in pair
    assert len([line for line in lines if line.startswith("XM")]) == 4


def test_diffusion_areas_follow_the_nets_not_the_finger_order():
    text = NETLIST.replace("X1 OUT A T VSS sky130_fd_pr__nfet_01v8_lvt ad=2.1 pd=14.8 as=4.2 ps=29.6",
                           "X1 OUT A T VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=8.3 ps=40")
    pair = line_of(merged(text=text), "A", "sky130_fd_pr__nfet_01v8_lvt")
    # T: 4.2 + 8.3 + 4.2 + 4.2, OUT: 2.1 + 0.1 + 2.1 + 2.1, each over four fingers
    assert "ad=5.225" in pair and "as=1.6" in pair


def test_different_gates_and_sizes_stay_apart():
    lines = merged()
    assert "m=1" in line_of(lines, "B", "sky130_fd_pr__nfet_01v8_lvt")
    assert "m=1" in line_of(lines, "VBN", "sky130_fd_pr__nfet_01v8")


def test_small_couplings_are_grounded_at_both_nets():
    lines = merged()
    capacitors = {tuple(line.split()[1:3]): merge_extracted.value(line.split()[3]) for line in lines if line[0] == "C"}
    assert capacitors[("A", "B")] == pytest.approx(2.5e-15)
    assert capacitors[("OUT", "VSS")] == pytest.approx(3.3e-15)
    assert capacitors[("A", "VSS")] == pytest.approx(0.3e-15)
    assert capacitors[("T", "VSS")] == pytest.approx(0.05e-15)
    assert ("A", "OUT") not in capacitors and ("OUT", "A") not in capacitors


def test_threshold_keeps_couplings_above_it_in_either_order():
    for text in (NETLIST, NETLIST.replace("C1 A OUT 0.2f", "C1 OUT A 0.2f")):
        lines = merged(threshold_ff=0.15, text=text)
        coupled = [line.split() for line in lines if line.startswith("CC")]
        assert [words[1:3] for words in coupled] == [["A", "B"], ["A", "OUT"]]
        assert merge_extracted.value(coupled[1][3]) == pytest.approx(0.2e-15)


def test_total_capacitance_to_each_net_is_kept():
    lines = merged()
    total = {}
    for line in lines:
        if line[0] == "C":
            _, first, second, text = line.split()
            for net in (first, second):
                total[net] = total.get(net, 0) + merge_extracted.value(text)
    assert total["A"] == pytest.approx(2.8e-15)
    assert total["OUT"] == pytest.approx(3.3e-15)


def test_other_lines_pass_unchanged():
    lines = merged()
    assert "X7 OUT VSS VSS sky130_fd_pr__res_high_po_2p85 l=12.7" in lines
    assert lines[0].startswith("*") and lines[1].startswith(".subckt") and lines[-1] == ".ends cell"


@pytest.mark.parametrize("broken", [
    NETLIST.replace(".ends cell\n", ""),
    NETLIST.replace("C3 A B 2.5f", "C3 A B 2.5q"),
    NETLIST.replace("C3 A B 2.5f", "C3 A B -2.5f"),
    NETLIST.replace("w=25 l=1\nX6", "w=25 l=1 m=2\nX6"),
    NETLIST.replace("ad=1 pd=5", "ad=1 pd"),
    NETLIST.replace("X7 OUT", "+ X7 OUT"),
    "",
])
def test_garbled_netlists_fail(broken):
    with pytest.raises(ValueError):
        merged(text=broken)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        merge_extracted.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), "--threshold-ff", "0.5"])
