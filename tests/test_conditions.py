# ----------------------------------------------------------------------------
# test_conditions.py  Header rewrite at the supply and temperature extremes
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import conditions  # noqa: E402

HEADER = """* ss
.include /models/7nm_SS.pm
.temp 105
.param vdd=0.665
.param res_scale=1.2
.param cap_scale=1.2
"""


def test_supply_and_temperature_replaced():
    text = conditions.header_at(HEADER, 0.735, -40)
    assert ".temp -40\n" in text and ".param vdd=0.735\n" in text
    assert ".temp 105" not in text and "vdd=0.665" not in text
    assert ".param res_scale=1.2" in text and "7nm_SS.pm" in text


def test_four_extremes_are_the_box_corners():
    assert sorted(conditions.EXTREMES) == [(0.665, -40), (0.665, 105), (0.735, -40), (0.735, 105)]
    names = {conditions.extreme_name(*extreme) for extreme in conditions.EXTREMES}
    assert names == {"v665_tm40", "v665_tp105", "v735_tm40", "v735_tp105"}


@pytest.mark.parametrize("text", [HEADER.replace(".temp 105\n", ""), HEADER.replace(".param vdd=0.665\n", ""),
                                  HEADER + ".temp 25\n"])
def test_missing_or_doubled_line_fails(text):
    with pytest.raises(conditions.ConditionError):
        conditions.header_at(text, 0.7, 25)
