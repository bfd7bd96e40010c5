import pytest

import power

CELLS = """.subckt lodex_tha INP INN CKG VBP OP ON VDDA VSS
.ends
.subckt lodex_ladder OP ON VBN P0 N0
+ VSS
.ends
.subckt lodex_cmp IP IN CK Q VDDA VSS
.ends
"""

TOP = """.subckt lodex INP INN CLK D0 VDDA VDDD VSS
xtha INP INN CLK VBP OP ON VDDA VSS lodex_tha
xladder OP ON VBN P0 N0
+ VSS lodex_ladder
xfine0 P0 N0 CLK D0 VDDA VSS lodex_cmp
xfine1 N0 P0 CLK D0 VDDA VSS lodex_cmp
xencoder CLK D0 VDDD VSS lodex_encoder
cwop OP VSS 30f
.ends lodex
xdut inp inn clk d0 vdda vddd 0 lodex
"""


def probed(top=TOP, cells=CELLS):
    return power.probe(top, power.subcircuit_ports(cells))


def test_every_block_gets_its_own_supply_net():
    text, ammeters = probed()
    assert ammeters == {"tha": ["vpower_tha_vdda"], "ladder": ["vpower_ladder_op", "vpower_ladder_on"],
                        "cmp": ["vpower_cmp_vdda"], "encoder": ["vpower_encoder_vddd"]}
    lines = text.splitlines()
    assert "xtha INP INN CLK VBP OP ON VDDA_THA VSS lodex_tha" in lines
    assert "xladder OP_LADDER ON_LADDER VBN P0 N0 VSS lodex_ladder" in lines
    assert "xfine1 N0 P0 CLK D0 VDDA_CMP VSS lodex_cmp" in lines
    assert "xencoder CLK D0 VDDD_ENCODER VSS lodex_encoder" in lines
    assert "cwop OP VSS 30f" in lines
    sources = lines[lines.index("cwop OP VSS 30f") + 1:lines.index(".ends lodex")]
    assert sources == ["vpower_tha_vdda VDDA VDDA_THA 0", "vpower_ladder_op OP OP_LADDER 0",
                       "vpower_ladder_on ON ON_LADDER 0", "vpower_cmp_vdda VDDA VDDA_CMP 0",
                       "vpower_encoder_vddd VDDD VDDD_ENCODER 0"]
    assert power.top_instance(text) == "xdut"


def test_ladder_tops_are_found_by_port_name():
    cells = CELLS.replace("lodex_ladder OP ON VBN", "lodex_ladder VBN OP ON")
    top = TOP.replace("xladder OP ON VBN", "xladder VBN OP ON")
    text, _ = probed(top, cells)
    assert "xladder VBN OP_LADDER ON_LADDER P0 N0 VSS lodex_ladder" in text.splitlines()


def test_unusable_netlists_fail():
    with pytest.raises(ValueError, match="exactly once"):
        probed(TOP.replace(".subckt lodex ", ".subckt other "))
    with pytest.raises(ValueError, match="no .ends"):
        probed(TOP.replace(".ends lodex\n", ""))
    with pytest.raises(ValueError, match="no port OP"):
        probed(cells=CELLS.replace("lodex_ladder OP", "lodex_ladder TOPP"))
    with pytest.raises(ValueError, match="no lodex_ladder"):
        probed(TOP.replace("lodex_ladder", "lodex_strings"))
    with pytest.raises(ValueError, match="nodes"):
        probed(TOP.replace("P0 N0\n+ VSS lodex_ladder", "P0\n+ VSS lodex_ladder"))


def test_undefined_cells_are_named():
    ports = power.subcircuit_ports(CELLS)
    assert power.undefined_cells(TOP, ports) == ["lodex", "lodex_encoder"]
    assert power.undefined_cells("xm d g s b sky130_fd_pr__nfet_01v8 W=1 L=0.15", ports) == []


LOG = """Note: no compatibility mode selected
analog_mw           =  2.910000e+01 from=  4.100000e-08 to=  1.210000e-07
digital_mw          =  4.000000e-01 from=  4.100000e-08 to=  1.210000e-07
active_mw           =  2.950000e+01 from=  4.100000e-08 to=  1.210000e-07
vpower_tha_vdda     =  9.000000e+00 from=  4.100000e-08 to=  1.210000e-07
vpower_ladder_op    =  3.500000e+00 from=  4.100000e-08 to=  1.210000e-07
vpower_ladder_on    =  3.600000e+00 from=  4.100000e-08 to=  1.210000e-07
vpower_cmp_vdda     =  2.010000e+01 from=  4.100000e-08 to=  1.210000e-07
vpower_encoder_vddd =  4.000000e-01 from=  4.100000e-08 to=  1.210000e-07
"""
AMMETERS = {"tha": ["vpower_tha_vdda"], "ladder": ["vpower_ladder_op", "vpower_ladder_on"],
            "cmp": ["vpower_cmp_vdda"], "encoder": ["vpower_encoder_vddd"]}
NAMES = [*power.TOTALS, *(name for names in AMMETERS.values() for name in names)]


def test_known_split():
    found = power.measured(LOG, NAMES)
    result = power.split(found, AMMETERS)
    assert result == pytest.approx({"tha_mw": 1.9, "ladder_mw": 7.1, "cmp_mw": 20.1, "encoder_mw": 0.4,
                                    "remainder_mw": 0.0}, abs=1e-9)


def test_missing_or_garbled_measures_fail():
    with pytest.raises(ValueError, match="vpower_cmp_vdda"):
        power.measured(LOG.replace("vpower_cmp_vdda", "vpower_cmp"), NAMES)
    with pytest.raises(ValueError, match="unreadable"):
        power.measured(LOG.replace("2.010000e+01", "2.01.0e+01"), NAMES)
    with pytest.raises(ValueError, match="not finite"):
        power.measured(LOG.replace("2.010000e+01", "nan"), NAMES)
    with pytest.raises(ValueError, match="more than once"):
        power.measured(LOG + "active_mw = 1\n", NAMES)


def test_a_split_that_misses_the_total_fails():
    found = power.measured(LOG, NAMES)
    with pytest.raises(ValueError, match="sum to"):
        power.split(found | {"vpower_cmp_vdda": 18.0}, AMMETERS)
    with pytest.raises(ValueError, match="tha: power"):
        power.split(found | {"vpower_tha_vdda": 7.1, "vpower_cmp_vdda": 22.0}, AMMETERS)
    with pytest.raises(ValueError, match="encoder: power 0"):
        power.split(found | {"vpower_encoder_vddd": 0.0, "vpower_cmp_vdda": 20.5}, AMMETERS)
