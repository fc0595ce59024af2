# Device area tests
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import area  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


def test_area_adds_up_through_the_hierarchy(tmp_path):
    print("area: a cap, a resistor and two gates, one inside a sub-block used twice")
    netlist = write(tmp_path / "block.spice", """\
.subckt inner A B
XM1 A B B B sg13_lv_nmos w=2u l=0.5u
.ends inner
.subckt block A B
XC1 A B cap_cmim w=10u l=4u $ a comment
XI1 A B inner
XI2 A
+ B inner
XW A B cparasitic c=5f
XM2 A B B B sg13_hv_pmos w=300n l=1u
XR1 A B B rppd w=0.5u l=20u
.ends block
""")
    subcircuits = area.read_subcircuits([netlist])
    mim, gate, poly = area.device_area("block", subcircuits)
    assert mim == pytest.approx(40.0)
    assert gate == pytest.approx(2 * 1.0 + 0.3)
    assert poly == pytest.approx(10.0)


@pytest.mark.parametrize("line", ["XM1 A B B B sg13_lv_nmos w=2u l=0.5u m=2", "XQ A B mystery w=1u l=1u",
                                  "XM1 A B B B sg13_lv_nmos w=2u"])
def test_area_refuses_what_it_cannot_read(tmp_path, line):
    print("area: m=, an unknown instance and a missing size fail")
    netlist = write(tmp_path / "bad.spice", f".subckt block A B\n{line}\n.ends block\n")
    with pytest.raises(area.AreaError):
        area.device_area("block", area.read_subcircuits([netlist]))


def test_area_needs_the_subcircuit(tmp_path):
    print("area: a missing subcircuit fails")
    with pytest.raises(area.AreaError):
        area.device_area("block", {})
