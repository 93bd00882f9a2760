import pytest

from vband_model import level
from vband_model.spice import ROOT, Source

DECK = """* vband example bench
vcc vcc 0 {vdd}
.include $ROOT/benches/example.inc
.control
echo "wrong = $&wrong"
  echo "held_mv = $&held"
echo "slot $&j held $&held mV"
.endc
.end
"""


def test_level_is_tone_plus_gain():
    assert level.level_dbm(23.2) == pytest.approx(-11.8)


def test_level_of_no_gain_fails():
    with pytest.raises(RuntimeError):
        level.level_dbm(float("nan"))


def test_deck_starts_with_its_title_then_header_cells_and_level():
    deck = level.bench_deck(Source("* header\n", "* cells\n", "tt"), DECK, -11.84)
    lines = deck.splitlines()
    assert lines[0] == "* vband example bench"
    assert lines.index("* header") < lines.index("* cells") < lines.index(".param plevel=-11.84")
    assert lines.index(".param plevel=-11.84") < lines.index("vcc vcc 0 {vdd}")
    assert f".include {ROOT}/benches/example.inc" in lines


def test_names_are_the_echoed_figures():
    assert level.expected_names(DECK) == ["wrong", "held_mv"]


def test_figures_in_order():
    log = "noise\nwrong = 0\nheld_mv = 10.94\nslot 3 held 1 mV\n"
    assert level.figures(["wrong", "held_mv"], log) == [("wrong", 0.0), ("held_mv", 10.94)]


@pytest.mark.parametrize("log", [
    "wrong = 0\n",
    "wrong = 0\nheld_mv = nan\n",
    "wrong = 0\nheld_mv = $&held\n",
    "wrong = 0\nheld_mv = \n",
])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(RuntimeError):
        level.figures(["wrong", "held_mv"], log)


def test_deck_without_figures_fails():
    with pytest.raises(RuntimeError, match="no figure"):
        level.expected_names("* title\n.end\n")


def test_aborted_run_fails():
    with pytest.raises(RuntimeError, match="timestep too small"):
        level.check_log("doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n")


def run_main(tmp_path, monkeypatch, bench_log):
    deck = tmp_path / "example.sp"
    deck.write_text(DECK)
    logs = iter(["code = 6\ngain_db = 23.2\n", bench_log])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(level.spice, "from_signoff", lambda: Source("* header\n", "* cells\n", "tt"))
    monkeypatch.setattr(level.spice, "run", lambda deck, outputs, workdir: ("", next(logs)))
    return level.main(["level", str(deck)])


def test_main_prints_figures_and_level(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, "wrong = 0\nheld_mv = 3.61\n") == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["wrong = 0", "held_mv = 3.61", "chain_code = 6", "chain_s21_db = 23.2000",
                       "level_dbm = -11.8000"]


def test_main_fails_on_a_garbled_run(tmp_path, monkeypatch):
    with pytest.raises(RuntimeError):
        run_main(tmp_path, monkeypatch, "wrong = 0\nheld_mv = $&held\n")
