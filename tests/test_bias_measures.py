"""bias_beta bench measurement tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import bias  # noqa: E402

PRINTOUT = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
i(vunit) = -1.135800723e-04
v(vcc)-v(xbias.vr) = 3.491480016e-01
"""


def test_operating_point_reads_unit_and_ir():
    unit, ir = bias.operating_point(PRINTOUT)
    assert unit == pytest.approx(113.58e-6, rel=1e-4)
    assert ir == pytest.approx(0.34915, rel=1e-4)


def test_operating_point_takes_the_sign_of_the_meter():
    # the meter sees the tail's current flowing out of its positive node
    text = PRINTOUT.replace("-1.135800723e-04", "1.135800723e-04")
    with pytest.raises(ValueError):
        bias.operating_point(text)


@pytest.mark.parametrize("text", [
    "",
    "i(vunit) = -1.1e-04\n",
    "v(vcc)-v(xbias.vr) = 3.5e-01\n",
    "i(vunit) = nan\nv(vcc)-v(xbias.vr) = 3.5e-01\n",
    "i(vunit) = -1.1e-04\nv(vcc)-v(xbias.vr) = garbled\n",
])
def test_operating_point_rejects_missing_values(text):
    with pytest.raises(ValueError):
        bias.operating_point(text)
