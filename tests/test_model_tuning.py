"""Core model tuning curve tests, on a parameter file written by the block fit"""

import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                reason="Icarus is not on PATH")

VCTRL = np.array([0.6, 0.9, 1.2, 1.5, 1.8])
SHARES = np.array([0.94, 0.962, 1.0, 1.035, 1.058])
BANDS = 3.5e9 * (2.1 / 3.5) ** (np.arange(32) / 31)

PROBE = """`timescale 1ps/1fs
module probe;
    nipsy_model core ();
    real points [4] = '{0.75, 1.2, 1.6, 1.95};
    initial begin
        foreach (points[k])
            $display("ring_hz %0d = %.6e", k, core.ring_hz(5'd16, points[k]));
        $display("ring_hz_band_31 = %.6e", core.ring_hz(5'd31, 1.2));
        core.temp_c = core.NOMINAL_TEMP_C + 100.0;
        $display("ring_hz_hot = %.6e", core.ring_hz(5'd16, 1.2));
        $finish;
    end
endmodule
"""


def model_frequencies(tmp_path):
    fit = dict(bands=BANDS, tuning_vctrl=VCTRL, tuning_shares=SHARES, slope_spread=0.2,
               band_points=list(zip(VCTRL, BANDS[16] * SHARES)), volts_per_ps=158.0e-6, capacitance=1.634e-12,
               ladder_zero=0.6041, ladder_step=0.009398, trim_lsb=18.13e-9, trim_ps=-0.702)
    corner = dict(name="tt", process="tt", vdd=2.5, temp=27)
    (tmp_path / "params_probe.svh").write_text(blocks.params_text(fit, corner, "tests/test_model_tuning.py"))
    (tmp_path / "probe.sv").write_text(PROBE)
    output = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", '-DNIPSY_PARAMS="params_probe.svh"', "-I", str(tmp_path), "-o", str(output),
                    str(ROOT / "model" / "nipsy_model.sv"), str(tmp_path / "probe.sv")], check=True)
    text = subprocess.run(["vvp", "-n", str(output)], check=True, capture_output=True, text=True).stdout
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_model_follows_the_measured_points(tmp_path):
    print("model tuning: band 16 between, on and beyond the measured points, band 31 and 100 K hotter")
    found = model_frequencies(tmp_path)
    # The parameter file gives each centre to 0.1 MHz
    centre = round(BANDS[16] / 1e9, 4) * 1e9
    assert found["ring_hz 0"] == pytest.approx(centre * 0.951, rel=1e-6)
    assert found["ring_hz 1"] == pytest.approx(centre, rel=1e-6)
    assert found["ring_hz 2"] == pytest.approx(centre * (1.035 + 0.023 / 3), rel=1e-6)
    assert found["ring_hz 3"] == pytest.approx(centre * (1.058 + 0.023 / 2), rel=1e-6)
    assert found["ring_hz_band_31"] == pytest.approx(round(BANDS[31] / 1e9, 4) * 1e9, rel=1e-6)
    assert found["ring_hz_hot"] == pytest.approx(centre / (1 + 100 * blocks.RING_TC_PER_K), rel=1e-6)
