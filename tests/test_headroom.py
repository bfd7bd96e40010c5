from pathlib import Path

import numpy as np
import pytest

import headroom
import synthetic

CASES = Path(__file__).parent / "cases"
TAIL = "@m.xdut.xfolder.xmt.msky130_fd_pr__nfet_01v8"
SOURCE = "@m.xdut.xsfth00.xmc.msky130_fd_pr__nfet_01v8"


def test_probes_are_the_bias_line_devices_of_placed_blocks():
    found = headroom.probes(CASES / "headroom_top.spice", [CASES / "headroom_blocks.spice"])
    assert found == [(f"{TAIL}[vds]", f"{TAIL}[vdsat]", False), (f"{SOURCE}[vds]", f"{SOURCE}[vdsat]", True)]


def test_an_extracted_tail_is_found_under_its_extracted_name():
    found = headroom.probes(CASES / "headroom_top.spice", [CASES / "headroom_extracted.spice"])
    extracted = "@m.xdut.xfolder.x9.msky130_fd_pr__nfet_01v8"
    assert found == [(f"{extracted}[vds]", f"{extracted}[vdsat]", False), (f"{SOURCE}[vds]", f"{SOURCE}[vdsat]", True)]


def test_no_current_source_fails(tmp_path):
    (tmp_path / "empty.spice").write_text(".subckt lodex_folder A\nR1 A 0 1k\n.ends\n")
    with pytest.raises(ValueError, match="no current source"):
        headroom.current_sources([tmp_path / "empty.spice"])


def record(tail_low, source_low, source_dip=11e-9):
    """Clock with edges every 2.5 ns; the tail dips to tail_low just before a rising edge, the switched source dips to
    source_low just before source_dip: a rising edge by default, where it is off and must not count."""
    time = np.arange(0, 20e-9, synthetic.STEP)
    clock = synthetic.clock(time, 1e-9)
    tail = np.full(time.size, 0.4)
    tail[np.abs(time - (6e-9 - 50e-12)) < 30e-12] = tail_low
    source = np.full(time.size, 0.5)
    source[np.abs(time - (source_dip - 50e-12)) < 30e-12] = source_low
    return {"time": time, "xdut.ckg": clock, f"{TAIL}[vds]": tail, f"{TAIL}[vdsat]": np.full(time.size, 0.15),
            f"{SOURCE}[vds]": source, f"{SOURCE}[vdsat]": np.full(time.size, 0.15)}


PROBES = [(f"{TAIL}[vds]", f"{TAIL}[vdsat]", False), (f"{SOURCE}[vds]", f"{SOURCE}[vdsat]", True)]


@pytest.mark.parametrize("order", [PROBES, PROBES[::-1]])
def test_the_least_margin_wins_in_either_order(order):
    worst, where = headroom.margin(record(0.1, 0.5), order, "xdut.ckg", 0.9, 2e-9, 18e-9)
    assert worst == pytest.approx(-0.05, abs=1e-3)
    assert where == f"{TAIL}[vds]"


def test_a_switched_source_is_not_read_while_off():
    worst, where = headroom.margin(record(0.4, 0.0), PROBES, "xdut.ckg", 0.9, 2e-9, 18e-9)
    assert worst == pytest.approx(0.25, abs=1e-3)


def test_a_missing_column_fails():
    columns = record(0.4, 0.5)
    del columns[f"{SOURCE}[vdsat]"]
    with pytest.raises(ValueError, match="no column"):
        headroom.margin(columns, PROBES, "xdut.ckg", 0.9, 2e-9, 18e-9)


def test_a_switched_source_dip_at_its_own_reading_counts():
    worst, where = headroom.margin(record(0.4, 0.1, source_dip=13.5e-9), PROBES, "xdut.ckg", 0.9, 2e-9, 18e-9)
    assert worst == pytest.approx(-0.05, abs=1e-3)
    assert where == f"{SOURCE}[vds]"


def test_stages_are_named_by_instance_without_the_copy_number():
    assert headroom.stage(TAIL + "[vds]") == "folder"
    assert headroom.stage(SOURCE + "[vds]") == "sfth"
    assert headroom.stage("@m.xdut.xcoarse3.xmpt.msky130_fd_pr__nfet_01v8[vds]") == "coarse"
    with pytest.raises(ValueError):
        headroom.stage("@m.xfolder.xmt.msky130_fd_pr__nfet_01v8[vds]")


@pytest.mark.parametrize("order", [PROBES, PROBES[::-1]])
def test_each_stage_keeps_its_own_least_margin(order):
    found = headroom.stage_margins(record(0.1, 0.3, source_dip=13.5e-9), order, "xdut.ckg", 0.9, 2e-9, 18e-9)
    assert found["folder"][0] == pytest.approx(-0.05, abs=1e-3)
    assert found["sfth"][0] == pytest.approx(0.15, abs=1e-3)


def test_a_switched_source_is_read_at_its_own_hold_clock():
    columns = record(0.4, 0.1, source_dip=14.5e-9)
    columns["xdut.ckd"] = synthetic.clock(columns["time"], 2e-9)
    worst, where = headroom.margin(columns, PROBES, "xdut.ckg", 0.9, 2e-9, 18e-9, hold_clock="xdut.ckd")
    assert worst == pytest.approx(-0.05, abs=1e-3)
    assert where == f"{SOURCE}[vds]"
    early = record(0.4, 0.1, source_dip=13.5e-9)
    early["xdut.ckd"] = columns["xdut.ckd"]
    worst, _ = headroom.margin(early, PROBES, "xdut.ckg", 0.9, 2e-9, 18e-9, hold_clock="xdut.ckd")
    assert worst == pytest.approx(0.25, abs=1e-3)


def test_a_missing_hold_clock_fails():
    with pytest.raises(ValueError, match="no column for xdut.ckd"):
        headroom.margin(record(0.4, 0.5), PROBES, "xdut.ckg", 0.9, 2e-9, 18e-9, hold_clock="xdut.ckd")


FINE = "@m.xdut.xfine03.xmpt.msky130_fd_pr__nfet_01v8"
COARSE = "@m.xdut.xcoarse1.xmpt.msky130_fd_pr__nfet_01v8"


def preamp_record(dip):
    """CKG rises at 1, 6, 11 and 16 ns and CKD 1 ns later; both preamp tails dip to 0.1 V just before dip."""
    time = np.arange(0, 20e-9, synthetic.STEP)
    columns = {"time": time, "xdut.ckg": synthetic.clock(time, 1e-9), "xdut.ckd": synthetic.clock(time, 2e-9)}
    for path in (FINE, COARSE):
        tail = np.full(time.size, 0.4)
        tail[np.abs(time - (dip - 50e-12)) < 30e-12] = 0.1
        columns[f"{path}[vds]"] = tail
        columns[f"{path}[vdsat]"] = np.full(time.size, 0.15)
    return columns


PREAMPS = [(f"{FINE}[vds]", f"{FINE}[vdsat]", False), (f"{COARSE}[vds]", f"{COARSE}[vdsat]", False)]


@pytest.mark.parametrize("dip, fine_reads_it", [(8.5e-9, False), (9.5e-9, True), (11e-9, True)])
def test_a_fine_preamp_is_read_from_the_sfth_hold_to_its_latch_edge(dip, fine_reads_it):
    found = headroom.stage_margins(preamp_record(dip), PREAMPS, "xdut.ckg", 0.9, 2e-9, 18e-9, hold_clock="xdut.ckd")
    assert found["fine"][0] == pytest.approx(-0.05 if fine_reads_it else 0.25, abs=1e-3)


@pytest.mark.parametrize("dip, coarse_reads_it", [(8.5e-9, True), (9.5e-9, False), (11e-9, True)])
def test_a_coarse_preamp_is_read_at_both_clock_edges(dip, coarse_reads_it):
    found = headroom.stage_margins(preamp_record(dip), PREAMPS[::-1], "xdut.ckg", 0.9, 2e-9, 18e-9,
                                   hold_clock="xdut.ckd")
    assert found["coarse"][0] == pytest.approx(-0.05 if coarse_reads_it else 0.25, abs=1e-3)


def test_a_wake_boost_copy_is_not_a_current_source(tmp_path):
    (tmp_path / "boosted.spice").write_text(
        ".subckt lodex_tha VBP_THA NB BOOSTB VDDA VSS\n"
        "XB1 NB VBP_THA VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.35\n"
        "XB2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5\n"
        "XB1B NBP VBP_THA VDDA VDDA sky130_fd_pr__pfet_01v8 W=108 L=0.35\n"
        "XS1 NB BOOSTB NBP VDDA sky130_fd_pr__pfet_01v8 W=20 L=0.15\n"
        ".ends\n")
    found = headroom.current_sources([tmp_path / "boosted.spice"])
    assert found == {"lodex_tha": [("xb1", "sky130_fd_pr__pfet_01v8")]}
