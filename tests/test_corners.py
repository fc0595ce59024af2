"""Typical header derived from a corner's header."""

import pytest

from dhasar import corners

MODELS = "/pdk/ihp-sg13g2/libs.tech/ngspice/models"

SLOW_COLD = f"""\
* slow_cold sample 7
.lib {MODELS}/cornerMOSlv.lib mos_ss_mismatch
.lib {MODELS}/cornerMOShv.lib mos_ss
.lib {MODELS}/cornerRES.lib res_wcs_mismatch
.lib {MODELS}/cornerCAP.lib cap_wcs_mismatch
.lib {MODELS}/cornerHBT.lib hbt_wcs_mismatch
.lib {MODELS}/cornerDIO.lib dio_ss
.include {MODELS}/sg13g2_bondpad.lib
.option seed=7 reltol=1e-4 method=gear
.temp -20
.param vdd=1.08
"""


def _lines(text):
    return [line for line in text.splitlines() if line.strip()]


def test_slow_cold():
    text, sections = corners.typical_header(SLOW_COLD)
    print(text)
    lines = _lines(text)
    assert f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch" in lines
    assert f".lib {MODELS}/cornerMOShv.lib mos_tt" in lines
    assert f".lib {MODELS}/cornerRES.lib res_typ_mismatch" in lines
    assert f".lib {MODELS}/cornerCAP.lib cap_typ_mismatch" in lines
    assert f".lib {MODELS}/cornerHBT.lib hbt_typ_mismatch" in lines
    assert f".lib {MODELS}/cornerDIO.lib dio_tt" in lines
    assert f".include {MODELS}/sg13g2_bondpad.lib" in lines
    assert ".option seed=7 reltol=1e-4 method=gear" in lines
    assert ".temp 27" in lines
    assert ".param vdd=1.2" in lines
    assert ".temp -20" not in lines
    assert ("cornerMOSlv.lib", "mos_tt_mismatch") in sections
    assert ("cornerDIO.lib", "dio_tt") in sections
    assert len(sections) == 6
    assert corners.header_seed(text) == 7


def test_fast_hot():
    fast = (SLOW_COLD.replace("mos_ss", "mos_ff").replace("wcs", "bcs").replace("dio_ss", "dio_ff")
            .replace(".temp -20", ".temp 85").replace("vdd=1.08", "vdd=1.32 vddio=3.0"))
    text, _ = corners.typical_header(fast)
    lines = _lines(text)
    assert f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch" in lines
    assert f".lib {MODELS}/cornerRES.lib res_typ_mismatch" in lines
    assert ".temp 27" in lines
    assert ".param vdd=1.2 vddio=3.0" in lines
    assert "bcs" not in text and "mos_ff" not in text


def test_typical_unchanged():
    text, _ = corners.typical_header(SLOW_COLD)
    again, _ = corners.typical_header(text)
    assert _lines(again) == _lines(text)


@pytest.mark.parametrize("bad", [
    SLOW_COLD.replace("mos_ss_mismatch", "mos_xx"),
    SLOW_COLD.replace("res_wcs_mismatch", "res_high"),
    SLOW_COLD.replace(".temp -20\n", ""),
    SLOW_COLD.replace(".param vdd=1.08\n", ""),
    SLOW_COLD + ".temp 30\n",
    SLOW_COLD + "Vbias a 0 1\n",
    SLOW_COLD.replace(".lib", ".lib_garbled"),
    "",
    None,
])
def test_bad_header(bad):
    with pytest.raises(corners.HeaderError):
        corners.typical_header(bad)


def test_header_mismatch():
    print("a sample's header draws mismatch, a corner's own does not")
    assert corners.header_mismatch(SLOW_COLD)
    nominal = "\n".join(line.replace("_mismatch", "") for line in SLOW_COLD.splitlines())
    assert ".option seed=7" in nominal
    assert not corners.header_mismatch(nominal)


def test_header_mismatch_needs_models():
    print("a header without MOS models is refused")
    with pytest.raises(corners.HeaderError):
        corners.header_mismatch(".temp 27\n.param vdd=1.2\n")


def test_nominal_header_drops_mismatch_and_seed():
    nominal = corners.nominal_header(SLOW_COLD)
    print(nominal)
    assert "_mismatch" not in nominal and "seed" not in nominal
    assert f".lib {MODELS}/cornerMOSlv.lib mos_ss\n" in nominal
    assert ".option reltol=1e-4 method=gear\n" in nominal
    assert ".temp -20" in nominal and ".param vdd=1.08" in nominal
    assert not corners.header_mismatch(nominal)
    assert corners.nominal_header(nominal) == nominal
    assert corners.nominal_header(SLOW_COLD.replace("seed=7", "seed=8")) == nominal
