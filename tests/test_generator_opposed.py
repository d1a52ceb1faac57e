import importlib.util
import pathlib

import pytest

from midstep.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("generator_opposed", ROOT / "benches" / "generator_opposed.py")
opposed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(opposed)

HEADER = """\
* run at ff, 1.32 V, -20 C
.lib /kit/models/cornerMOSlv.lib mos_ff
.lib /kit/models/cornerMOShv.lib mos_ff
.lib /kit/models/cornerRES.lib res_bcs
.param vdd=1.32
"""


def test_thick_oxide_goes_to_the_opposite_corner():
    text = opposed.opposed_header(HEADER, "ff")
    assert ".lib /kit/models/cornerMOShv.lib mos_ss" in text
    assert ".lib /kit/models/cornerMOSlv.lib mos_ff" in text
    swapped = opposed.opposed_header(HEADER.replace("mos_ff", "mos_ss"), "ss")
    assert ".lib /kit/models/cornerMOShv.lib mos_ff" in swapped
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss" in swapped


def test_headers_that_do_not_fit_fail():
    with pytest.raises(MeasureError):
        opposed.opposed_header(HEADER, "tt")
    with pytest.raises(MeasureError):
        opposed.opposed_header(HEADER, "ss")
    with pytest.raises(MeasureError):
        opposed.opposed_header(HEADER.replace(".lib /kit/models/cornerMOShv.lib mos_ff\n", ""), "ff")
