import re

import numpy as np
import pytest

from vband_model import extract, sizing, spice, top, wave


@pytest.fixture(scope="module")
def parts():
    return extract.extract("tt")


@pytest.fixture(scope="module")
def design(parts):
    return sizing.size(parts)


def written(design):
    lines = top.lines()
    return dict(design,
                base_length=[lines[f"xlb{k}"]["len"] for k in (1, 2, 3)],
                collector_length=[lines[f"xlc{k}"]["len"] for k in (1, 2, 3)])


def test_top_lines_are_the_sizing(design):
    assert sizing.compare_with_top(design) == []


def test_written_lines_pass_full_wave_check(parts, design):
    sizing.verify(parts, written(design))


@pytest.mark.parametrize("start_ph", [(40, 60), (150, 200)])
def test_sizing_keeps_its_solution_from_other_starts(parts, design, start_ph):
    start = tuple([wave.line_length(value * 1e-12, 80.0, 4.1)] * 3 for value in start_ph)
    other = sizing.size(parts, start=start, iterations=200)
    for key in ("base_length", "collector_length"):
        assert np.allclose(other[key], design[key], atol=0.05e-6)


def test_sized_lines_pass_full_wave_check(parts, design):
    sizing.verify(parts, {"base_length": design["base_length"], "collector_length": design["collector_length"]})


@pytest.mark.parametrize("stage", [0, 1, 2])
def test_swapped_line_pair_fails(parts, design, stage):
    swapped = dict(design)
    base, collector = list(swapped["base_length"]), list(swapped["collector_length"])
    base[stage], collector[stage] = collector[stage], base[stage]
    with pytest.raises(ValueError, match="off target"):
        sizing.verify(parts, dict(swapped, base_length=base, collector_length=collector))


def test_unsettled_sizing_fails(parts):
    with pytest.raises(ValueError, match="did not settle"):
        sizing.size(parts, iterations=3)


def test_missing_line_fails(parts, design):
    with pytest.raises(ValueError, match="missing parameter: collector_length"):
        sizing.verify(parts, dict(design, collector_length=None))


def test_missing_design_parameter_fails(parts):
    with pytest.raises(ValueError, match="missing parameter: q"):
        sizing.size(parts, {"q": None})


def test_unknown_corner():
    with pytest.raises(ValueError, match="unknown corner 'nokit'"):
        spice.header("nokit")


def test_extraction_has_all_parts(parts):
    assert parts["supply_ma"] > 15
    for key in ("trim", "detector"):
        assert np.all(np.isfinite(parts[key]))
    assert len(parts["cells"]) == 3
    assert all(cell.shape[1:] == (len(extract.CELL_PORTS),) * 2 for cell in parts["cells"])


def _bench_choices(name):
    # ".param rsl={stage == 1 ? 0.5u : (stage == 2 ? 1.67u : 1.64u)}" gives the three values in order
    text = (top.ROOT / "benches" / "cell.sp").read_text()
    match = re.search(rf"^\.param {name}=\{{(.*)\}}$", text, re.MULTILINE)
    assert match, f"cell bench has no .param {name}"
    return re.findall(r"\?\s*([0-9.]+u)", match.group(1)) + re.findall(r":\s*([0-9.]+u)\)", match.group(1))


def test_cell_bench_follows_every_stage():
    # the cell bench repeats each stage's shunt and lines of vband_top; it must follow every re-sizing
    written = [top.stage(k) for k in (1, 2, 3)]
    assert _bench_choices("rsl") == [stage["shunt"]["l"] for stage in written]
    assert _bench_choices("lbase") == [stage["base"]["len"] for stage in written]
    assert _bench_choices("lcoll") == [stage["collector"]["len"] for stage in written]
