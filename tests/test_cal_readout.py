import re
import subprocess

import pytest

from vband_model.spice import ROOT

DECK = ROOT / "tests" / "cases" / "cal_readout_check.sp"


def readout(tmp_path, peak_code, skip_code=0):
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    text = text.replace(".param PEAK_CODE=9 SKIP_CODE=0", f".param PEAK_CODE={peak_code} SKIP_CODE={skip_code}")
    (tmp_path / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE)}


@pytest.mark.parametrize("peak_code", [2, 13])
def test_best_code_and_loss(tmp_path, peak_code):
    # the search leaves code 5; the best lies before it in one case and after it in the other
    figures = readout(tmp_path, peak_code)
    assert figures["best_code"] == peak_code
    assert figures["code"] == 5 and figures["done"] == 1 and figures["slot_wrong"] == 0
    assert figures["gain_db"] == pytest.approx(20 - 0.1 * abs(5 - peak_code), abs=0.02)
    assert figures["loss_db"] == pytest.approx(0.1 * abs(5 - peak_code), abs=0.01)


def test_skipped_code_gives_no_gain(tmp_path):
    figures = readout(tmp_path, 9, skip_code=1)
    assert figures["slot_wrong"] == 1
    assert "gain_db" not in figures and "loss_db" not in figures
