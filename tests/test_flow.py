# OpenROAD flow bench report reading tests
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import flow  # noqa: E402

REPORT = """\
worst slack max 8.469
worst slack min 0.355
worst slack min 0.116
"""


def test_number_reads_first_or_last():
    print("flow: the first and the last match of a report line")
    assert flow.number(r"^worst slack min (\S+)", REPORT, "report") == pytest.approx(0.355)
    assert flow.number(r"^worst slack min (\S+)", REPORT, "report", last=True) == pytest.approx(0.116)
    assert flow.number(r"^worst slack max (\S+)", REPORT, "report") == pytest.approx(8.469)


@pytest.mark.parametrize("text", ["", "worst slack min nan\n", "worst slack min inf\n", "worst slack min -\n",
                                  "worst slack max 1.0\n"])
def test_number_refuses_missing_or_garbled_figures(text):
    print("flow: a missing, non-finite or unreadable figure fails")
    with pytest.raises(flow.FlowError):
        flow.number(r"^worst slack min (\S+)", text, "report")


def test_missing_report_fails(tmp_path):
    print("flow: a missing report fails")
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.read(tmp_path / "final_timing_slow.rpt")
