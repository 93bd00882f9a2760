import numpy as np
import pytest

from vband_model import extract, sizing, spice, top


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


@pytest.mark.parametrize("stage", [0, 1, 2])
def test_swapped_line_pair_fails(parts, design, stage):
    swapped = written(design)
    base, collector = list(swapped["base_length"]), list(swapped["collector_length"])
    base[stage], collector[stage] = collector[stage], base[stage]
    with pytest.raises(ValueError, match="off target"):
        sizing.verify(parts, dict(swapped, base_length=base, collector_length=collector))


def test_missing_line_fails(parts, design):
    with pytest.raises(ValueError, match="missing parameter: collector_length"):
        sizing.verify(parts, dict(written(design), collector_length=None))


def test_unknown_corner():
    with pytest.raises(ValueError, match="unknown corner 'nokit'"):
        spice.header("nokit")


def test_extraction_has_all_parts(parts):
    assert parts["supply_ma"] > 15
    for key in ("trim", "detector"):
        assert np.all(np.isfinite(parts[key]))
    assert len(parts["cells"]) == 3


def test_cell_bench_is_stage_2():
    # the cell bench copies stage 2 of vband_top; it must follow every re-sizing
    bench = top.instances(top.ROOT / "benches" / "cell.sp")
    written = top.stage(2)
    assert bench["xcell"] == written["cell"]
    assert bench["xlb"] == written["base"]
    assert bench["xlc"] == written["collector"]
