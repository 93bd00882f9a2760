import re
import subprocess

import pytest

from vband_model.spice import ROOT

DECK = ROOT / "tests" / "cases" / "cal_readout_check.sp"
DEAD_BAND = 0.3
DECK_PARAMETERS = {"PEAK_CODE": 9, "STEP": 0.1, "SKIP_CODE": 0, "FINAL_CODE": 5, "TAKEN": 63, "TRK_OFFSET": 0, "TRK_SCALE": 1}


def run_deck(tmp_path, keep_trk_best=True, **parameters):
    values = DECK_PARAMETERS | parameters
    line = ".param " + " ".join(f"{name}={value}" for name, value in values.items())
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    text, replaced = re.subn(r"^\.param PEAK_CODE=.*$", line, text, flags=re.MULTILINE)
    assert replaced == 1
    if not keep_trk_best:
        assert " v(trk_best)\n" in text
        text = text.replace(" v(trk_best)\n", "\n")
    (tmp_path / "deck.sp").write_text(text)
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)


def figures_of(result):
    log = result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE)}


def readout(tmp_path, **parameters):
    result = run_deck(tmp_path, **parameters)
    assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]
    return figures_of(result)


def taken_codes(result):
    found = re.findall(r"^taken codes:(.*)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout[-2000:]
    return [int(word) for word in found[0].split()]


# MODEL OF THE SEARCH
def slot_gains(peak_code, step):
    return [20 - step * abs(code - peak_code) for code in range(16)]


def verdicts(gains, comparator, flipped=None):
    """Taken flags of codes 0 to 15, each code judged against the best so far."""
    taken = [True]
    best = 0
    for code in range(1, 16):
        better = gains[code] > gains[best]
        verdict = {"ideal": better, "stuck_high": True, "stuck_low": False}[comparator]
        if code == flipped:
            verdict = not verdict
        taken.append(verdict)
        if verdict:
            best = code
    return taken


def expected_misses(gains, taken):
    misses = 0
    best = 0
    best_seen = gains[0]
    for code in range(16):
        if taken[code]:
            best = code
        best_seen = max(best_seen, gains[code])
        gap = best_seen - gains[best]
        # A case on the dead band itself would hang on the gain readout's last digit.
        assert abs(gap - DEAD_BAND) > 0.03
        misses += gap > DEAD_BAND
    return misses


def taken_mask(taken):
    return sum(1 << code for code, flag in enumerate(taken) if flag)


def last_taken(taken):
    return max(code for code, flag in enumerate(taken) if flag)


# GAIN AND LOSS
@pytest.mark.parametrize("peak_code", [2, 13])
def test_best_code_and_loss(tmp_path, peak_code):
    # the search leaves code 5; the best lies before it in one case and after it in the other
    figures = readout(tmp_path, PEAK_CODE=peak_code)
    assert figures["best_code"] == peak_code
    assert figures["code"] == 5 and figures["done"] == 1 and figures["slot_wrong"] == 0
    assert figures["gain_db"] == pytest.approx(20 - 0.1 * abs(5 - peak_code), abs=0.02)
    assert figures["loss_db"] == pytest.approx(0.1 * abs(5 - peak_code), abs=0.01)


def test_skipped_code_gives_no_gain(tmp_path):
    figures = readout(tmp_path, SKIP_CODE=1)
    assert figures["slot_wrong"] == 1
    assert "gain_db" not in figures and "loss_db" not in figures
    assert "decision_misses" not in figures


# SEARCH DECISIONS
# Steps of 0.4 dB a code lie above the dead band and steps of 0.12 dB below it, where only an
# accumulated gap of three codes (0.36 dB) is a miss. A negative step is a valley at PEAK_CODE.
DECISION_CASES = [
    ("ideal", 0.4, None, 0),
    ("ideal", 0.12, None, 0),
    ("ideal", -0.4, None, 0),
    ("stuck_high", 0.4, None, 9),
    ("stuck_high", 0.12, None, 7),
    ("stuck_high", -0.4, None, 11),
    ("stuck_low", 0.4, None, 15),
    ("stuck_low", 0.12, None, 13),
    ("stuck_low", -0.4, None, 3),
    ("ideal", 0.4, 8, 8),     # worse code taken
    ("ideal", 0.12, 9, 7),
    ("ideal", 0.12, 7, 0),
    ("ideal", 0.4, 3, 1),     # better code refused
    ("ideal", 0.12, 6, 0),
]


@pytest.mark.parametrize("comparator, step, flipped, misses", DECISION_CASES)
def test_decision_misses(tmp_path, comparator, step, flipped, misses):
    gains = slot_gains(6, step)
    taken = verdicts(gains, comparator, flipped)
    assert expected_misses(gains, taken) == misses
    result = run_deck(tmp_path, PEAK_CODE=6, STEP=step, TAKEN=taken_mask(taken), FINAL_CODE=last_taken(taken))
    assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]
    figures = figures_of(result)
    assert taken_codes(result) == [code for code, flag in enumerate(taken) if flag]
    assert figures["decision_misses"] == misses
    assert figures["slot_wrong"] == 0 and "gain_db" in figures


@pytest.mark.parametrize("final_code", [5, 7])
def test_final_code_off_the_last_taken(tmp_path, final_code):
    # an ideal search on 0.4 dB steps takes codes 0 to 6, so it must leave 6
    gains = slot_gains(6, 0.4)
    taken = verdicts(gains, "ideal")
    figures = readout(tmp_path, PEAK_CODE=6, STEP=0.4, TAKEN=taken_mask(taken), FINAL_CODE=final_code)
    assert figures["slot_wrong"] == 1
    assert "gain_db" not in figures and "loss_db" not in figures
    assert figures["decision_misses"] == 0


GARBLED = {
    "weak_high": {"TRK_OFFSET": 0, "TRK_SCALE": 0.7},
    "stuck_high": {"TRK_OFFSET": 1, "TRK_SCALE": 0},
    "inverted": {"TRK_OFFSET": 1, "TRK_SCALE": -1},
    "code_0_refused": {"TAKEN": 126},
    "not_saved": {"keep_trk_best": False},
}


@pytest.mark.parametrize("fault", GARBLED.values(), ids=GARBLED.keys())
def test_unreadable_trk_best(tmp_path, fault):
    # the clean trace takes codes 0 to 6
    parameters = {"PEAK_CODE": 6, "STEP": 0.4, "TAKEN": 127, "FINAL_CODE": 6} | fault
    result = run_deck(tmp_path, **parameters)
    assert result.returncode != 0 or "decision_misses" not in figures_of(result)
