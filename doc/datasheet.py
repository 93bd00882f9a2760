import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CONFIG = ROOT / "signoff" / "vband.toml"
PENDING = ROOT / "signoff" / "pending"
LAYOUT_PICTURES = ["vband_gain_cell.png", "vband_trim_bank.png"]
CAL_PLOTS = ["tt", "ss"]
NETLIST = "extracted gain cells and trim banks, schematic elsewhere"

PORTS = [
    ("rf_in", "input", "50 ohm RF input, AC-coupled"),
    ("rf_out", "output", "50 ohm RF output, AC-coupled"),
    ("vcc, gnd", "supply", "1.14 to 1.26 V for RF, bias, detector, comparator and logic"),
    ("ibias", "input", "drawn out of the pin by the chip's bias generator; every bench draws 100 uA with 100 kohm "
                        "in parallel, and the figures are for that source"),
    ("clk", "input", "1 GHz calibration clock"),
    ("rst_n", "input", "asynchronous reset, active low (the code returns to 8)"),
    ("cal_start", "input", "a rising edge starts a search"),
    ("cal_done", "output", "high once the best code is applied, cleared by rst_n and cal_start"),
    ("code[3:0]", "output", "the applied trim code"),
]

# Rows that an RF designer reads first, with the label used in the main table
MAIN_ROWS = {
    "s21_center": "S21 at 62.5 GHz, calibrated code",
    "s21_band": "Lowest S21, 59 to 66 GHz",
    "s11_band": "Highest S11, 59 to 66 GHz",
    "noise_figure": "Noise figure at 62.5 GHz, 290 K",
    "rollett_k": "Lowest Rollett K, 1 to 110 GHz, 16 codes",
    "rollett_delta": "Highest abs(delta), 1 to 110 GHz, 16 codes",
    "node_conductance": "Lowest node conductance at a resonance, 16 codes",
    "power": "Supply power after calibration",
    "function": "Tone gain after the on-chip search",
    "search_loss": "Search loss against the best code",
    "calibrated_code_low": "Calibrated code (sparam bench)",
    "centre_offset": "Peak offset at code 8 before trim",
}

COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "ss_cold": "tab:cyan", "ff_hot": "tab:orange"}


class Missing(Exception):
    pass


# INPUTS
def need(path):
    if not path.is_file():
        raise Missing(f"missing {path}")
    return path


def load_config():
    config = tomllib.loads(need(CONFIG).read_text())
    limits = tomllib.loads(need(ROOT / config["include"]).read_text())
    specs = limits.get("spec", []) + config.get("spec", [])
    corners = limits["corner"]
    extracted = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    return specs, corners, extracted


def load_table(run):
    lines = need(run / "spec" / "table.md").read_text().splitlines()
    rows = []
    for line in lines[2:]:
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.replace("\\|", "\x00").strip("|").split("|")]
        cells = [cell.replace("\x00", "|") for cell in cells]
        if len(cells) != 8:
            raise ValueError(f"table.md: unexpected row: {line}")
        rows.append(dict(zip(["about", "limit", "worst", "unit", "where", "least", "greatest", "status"], cells)))
    return rows


def load_values(run):
    values = {}
    with need(run / "spec" / "values.csv").open() as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values


def read_columns(path):
    lines = [line for line in need(path).read_text().splitlines() if line.strip()]
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 10:
        raise ValueError(f"{path}: unexpected columns or too few lines")
    return {name: data[:, index] for index, name in enumerate(names)}


def printed(log, names):
    """The one value that a run echoed as 'name = value' for each name."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"expected one {name} in the cal run's log, found {len(found)}")
        values[name] = float(found[0])
    return values


def load_pending():
    items = []
    for line in need(PENDING).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, reason = line.split(None, 1)
        state, _, text = reason.partition(":")
        items.append((key, state.strip(), text.strip()))
    return items


def gather(run):
    specs, corners, extracted = load_config()
    table = load_table(run)
    if len(table) != len(specs):
        raise ValueError(f"table.md has {len(table)} rows and the configuration {len(specs)}; the run is not of this configuration")
    for spec, row in zip(specs, table):
        if spec["about"] != row["about"]:
            raise ValueError(f"table.md row '{row['about']}' does not match row {spec['name']} of the configuration")
        spec["limit"] = row["limit"]
        spec["status"] = row["status"].replace(" on the schematic", "")
    report = json.loads(need(run / "report.json").read_text())
    values = load_values(run)
    names = [corner["name"] for corner in corners]
    sparam = {}
    for corner in names:
        folder = run / "spec" / "sparam" / corner
        sparam[corner] = {
            "network": skrf.Network(str(need(folder / "calibrated.s2p"))),
            "noise": read_columns(folder / "calibrated_noise.txt"),
            "k_floor": read_columns(folder / "k_floor.txt"),
        }
    traces = {}
    for corner in CAL_PLOTS:
        folder = run / "spec" / "cal" / corner
        traces[corner] = {
            "columns": read_columns(folder / "cal_trace.txt"),
            "printed": printed(need(folder / "run.log").read_text(), ("code", "best_code", "decision_misses")),
        }
    for name in LAYOUT_PICTURES:
        need(DOC / name)
    return {
        "specs": specs, "corners": corners, "names": names, "extracted": extracted, "values": values,
        "verdict": report["verdict"], "sparam": sparam, "traces": traces, "pending": load_pending(),
    }


# CHECKS
# The Touchstone and noise files must come from the same runs as the table.
def corner_value(data, row, corner):
    for where, value in data["values"].get(row, []):
        if where == corner:
            return value
    raise Missing(f"values.csv has no {row} at {corner}")


def check_agreement(data):
    for corner in data["names"]:
        files = data["sparam"][corner]
        network = files["network"]
        index = int(np.argmin(abs(network.f - 62.5e9)))
        s21 = network.s_db[index, 1, 0]
        if abs(s21 - corner_value(data, "s21_center", corner)) > 0.01:
            raise ValueError(f"calibrated.s2p at {corner} gives S21 {s21:.3f} dB against s21_center in values.csv")
        noise = files["noise"]
        nf = float(np.interp(62.5e9, noise["frequency"], noise["nf_db"]))
        if abs(nf - corner_value(data, "noise_figure", corner)) > 0.05:
            raise ValueError(f"calibrated_noise.txt at {corner} gives NF {nf:.3f} dB against noise_figure in values.csv")


# FORMATTING
def number(value, integer=False):
    if integer:
        return f"{value:.0f}"
    size = abs(value)
    if size >= 100:
        return f"{value:.0f}"
    if size >= 10:
        return f"{value:.1f}"
    if size >= 1 or value == 0:
        return f"{value:.2f}"
    return f"{value:.3f}"


def cells_for(data, spec):
    integer = spec["figure"].endswith(".code")
    found = data["values"].get(spec["name"], [])
    corner_cells = []
    for corner in data["names"]:
        hits = [value for where, value in found if where == corner]
        corner_cells.append(number(hits[0], integer) if hits else "")
    samples = [value for where, value in found if "sample" in where or "3sigma" in where]
    mismatch = ""
    if samples:
        low, high = number(min(samples)), number(max(samples))
        if any("3sigma" in where for where, _ in found):
            mismatch = f"{low} to {high} (3-sigma band, {spec.get('samples', '')} samples)"
        else:
            mismatch = f"{low} to {high} ({len(samples)} samples)"
    return corner_cells, mismatch


def main_limit(data, spec):
    plain, stretch = [], []
    for other in data["specs"]:
        if other["figure"] != spec["figure"] or "samples" in other or other["limit"] == "no limit":
            continue
        target = stretch if other.get("stretch") else plain
        if other["limit"] not in target:
            target.append(other["limit"])
    text = ", ".join(plain) if plain else "reported"
    if stretch:
        text += f" (stretch {', '.join(stretch)})"
    return text


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell.replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# PLOTS
def footer(figure, text):
    figure.text(0.01, 0.005, text, fontsize=7, color="0.3", ha="left", va="bottom")


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=90)
    plt.close(figure)
    if path.stat().st_size > 100_000:
        raise ValueError(f"{path} is over 100 kB")
    return name


def code_at(data, corner):
    return int(round(corner_value(data, "calibrated_code_low", corner)))


def plot_sparam(data, source):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 6.4), sharex=True)
    for corner in data["names"]:
        network = data["sparam"][corner]["network"]
        label = f"{corner}, code {code_at(data, corner)}"
        top.plot(network.f / 1e9, network.s_db[:, 1, 0], color=COLOURS.get(corner), label=label)
        bottom.plot(network.f / 1e9, network.s_db[:, 0, 0], color=COLOURS.get(corner), label=label)
    for axis, name, limits in ((top, "S21 (dB)", (-20, 40)), (bottom, "S11 (dB)", (-30, 0))):
        axis.axvspan(59, 66, color="0.9")
        axis.set_ylabel(name)
        axis.set_ylim(*limits)
        axis.grid(True, color="0.85")
    top.legend(fontsize=8, ncol=3)
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_xlim(1, 110)
    footer(figure, f"{source}, {NETLIST}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return save(figure, "datasheet_sparam.png")


def plot_noise(data, source):
    figure, axis = plt.subplots(figsize=(8, 4.2))
    for corner in data["names"]:
        noise = data["sparam"][corner]["noise"]
        frequency = noise["frequency"] / 1e9
        axis.plot(frequency, noise["nf_db"], color=COLOURS.get(corner), label=f"{corner} NF")
        axis.plot(frequency, noise["nfmin_db"], color=COLOURS.get(corner), linestyle="--", label=f"{corner} NFmin")
    axis.axvspan(59, 66, color="0.9")
    axis.set_xlim(40, 90)
    axis.set_ylim(0, 15)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB, 290 K)")
    axis.grid(True, color="0.85")
    axis.legend(fontsize=7, ncol=5)
    footer(figure, f"{source}, {NETLIST}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, "datasheet_noise.png")


def plot_stability(data, source):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 4), gridspec_kw={"width_ratios": [2, 1]})
    for corner in data["names"]:
        floor = data["sparam"][corner]["k_floor"]
        left.semilogy(floor["frequency"] / 1e9, floor["k_floor"], color=COLOURS.get(corner), label=corner)
    left.axhline(1, color="0.3", linestyle=":")
    left.set_xlim(1, 110)
    left.set_ylim(0.5, 1e4)
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("lowest Rollett K over the 16 codes")
    left.grid(True, color="0.85")
    left.legend(fontsize=8)
    conductance = [corner_value(data, "node_conductance", corner) for corner in data["names"]]
    right.bar(data["names"], conductance, color=[COLOURS.get(corner) for corner in data["names"]])
    right.axhline(0, color="0.3")
    right.set_ylabel("lowest node conductance at a resonance (mS)")
    right.tick_params(axis="x", labelrotation=45, labelsize=8)
    footer(figure, f"{source}, {NETLIST}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return save(figure, "datasheet_stability.png")


def plot_trace(data, source, corner):
    trace = data["traces"][corner]["columns"]
    printed_values = data["traces"][corner]["printed"]
    time = trace["time"] * 1e9
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(9, 6.4), sharex=True,
                                                 gridspec_kw={"height_ratios": [1, 2, 1]})
    top.step(time, trace["code"], where="post", color="black", label="code")
    top.step(time, trace["trim"], where="post", color="tab:green", label="offset trim")
    best = printed_values["best_code"]
    top.axhline(best, color="tab:red", linestyle="--", linewidth=0.8,
                label=f"best slot {best:.0f}, search ends at {printed_values['code']:.0f}")
    top.set_ylabel("code, trim")
    top.set_yticks([0, 8, 16, 24, 31])
    top.legend(fontsize=8, loc="upper right")
    middle.plot(time, trace["vdet"], color="0.6", linewidth=0.8, label="vdet")
    middle.plot(time, trace["vnow"], color="tab:blue", linewidth=0.9, label="vnow")
    middle.plot(time, trace["vbest"], color="tab:red", linewidth=0.9, label="vbest")
    middle.set_ylabel("detector and holds (V)")
    middle.legend(fontsize=8, loc="lower right")
    bottom.plot(time, trace["cmp"], color="black", linewidth=0.8)
    bottom.set_ylabel("cmp (V)")
    bottom.set_xlabel("time (ns)")
    for axis in (top, middle, bottom):
        axis.grid(True, color="0.85")
    footer(figure, f"{source}, {corner}, {NETLIST}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return save(figure, f"datasheet_cal_{corner}.png")


# SHEET
def write_sheet(data, source, plots):
    names = data["names"]
    extracted = " and ".join(data["extracted"])
    by_name = {spec["name"]: spec for spec in data["specs"]}
    out = []
    out.append("Generated by `make datasheet` (doc/datasheet.py) from the signoff run that it names; do not edit by hand.")
    out.append("")
    out.append("# puck-vband datasheet")
    out.append("")
    out.append(
        "puck-vband is a 59 to 66 GHz receive gain block on IHP SG13G2. Three npn13G2 common-emitter cells are "
        "chained, each matched by a shorted shunt line at its base and at its collector, and a 4-bit cap_cmim bank "
        "on each collector absorbs process spread. At start-up a peak search sets the code. A 62.5 GHz tone is "
        "amplified, a square-law detector reads the output, and a comparator between two track/holds decides "
        "whether the present code beats the best so far."
    )
    out.append("")
    out.append(
        f"Every figure here comes from {source}, simulated in ngspice on transistors. The drawn cells "
        f"({extracted}) are their extracted layouts, capacitance only, with the bank's switch fingers merged. "
        "Every other block is its schematic with estimated wire loads. signoff's own table writes \"schematic\" in "
        f"its netlist column for this mixed netlist as well. The verdict of the run was SIGNOFF {data['verdict']}."
    )
    out.append("")

    out.append("## Ports")
    out.append("")
    out.append(table(["port", "direction", "description"], PORTS))
    out.append("")

    out.append("## Corners")
    out.append("")
    rows = []
    for corner in data["corners"]:
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner) or "typical"
        rows.append([corner["name"], corner["process"], passives, f"{corner['vdd']}", f"{corner['temp']}"])
    out.append(table(["corner", "MOS process", "passives and HBT", "vdd (V)", "temperature (C)"], rows))
    out.append("")

    out.append("## Main figures")
    out.append("")
    out.append(
        "The calibrated rows use the code that each bench finds for itself. The noise figure is referred to "
        "290 K at every corner. The tone gain and search loss come from the cal bench's transient, in which "
        "ngspice's devices make no noise. With device noise, decisions near the peak are random, and the search "
        f"at ss can end more than 0.55 dB below its best slot. Netlist: {NETLIST}."
    )
    out.append("")
    rows = []
    for name, label in MAIN_ROWS.items():
        spec = by_name.get(name)
        if spec is None:
            raise Missing(f"the configuration has no row {name}")
        corner_cells, _ = cells_for(data, spec)
        rows.append([label, spec.get("unit", ""), main_limit(data, spec)] + corner_cells)
    out.append(table(["figure", "unit", "limit"] + names, rows))
    out.append("")
    mismatch = []
    for name, words in (("function_mismatch", "the tone gain after the search"), ("search_loss_mismatch", "the search loss")):
        spec = by_name.get(name)
        if spec:
            _, text = cells_for(data, spec)
            if text:
                mismatch.append(f"{words} runs from {text.replace(' (', ' ' + spec.get('unit', '') + ' (')}")
    if mismatch:
        out.append("Over the fixed-seed mismatch samples at tt, " + ", and ".join(mismatch) + ".")
        out.append("")

    out.append("## S-parameters")
    out.append("")
    out.append(
        "The sparam bench writes the Touchstone file of the calibrated code (`calibrated.s2p`, 1 to 110 GHz, "
        "50 ohm) in its run folder at each corner. The band is shaded."
    )
    out.append("")
    out.append(f"![S21 and S11 of the calibrated code at the five corners ({source}, {NETLIST})]({plots['sparam']})")
    out.append("")

    out.append("## Noise")
    out.append("")
    out.append(
        "NF is the noise figure from a 50 ohm source and NFmin the noise figure with the optimum source, both "
        "from the noise analysis of the sparam bench at the calibrated code. At 62.5 GHz NF agrees with the "
        "noise bench."
    )
    out.append("")
    out.append(f"![NF and NFmin of the calibrated code ({source}, {NETLIST})]({plots['noise']})")
    out.append("")

    out.append("## Stability")
    out.append("")
    out.append(
        "The left plot gives, at each frequency, the lowest Rollett K over all 16 codes. The right plot gives "
        "the lowest net conductance at any parallel resonance of a base or collector over all 16 codes (nodes "
        "bench), which must stay above 0."
    )
    out.append("")
    out.append(f"![Rollett K and node conductance at the five corners ({source}, {NETLIST})]({plots['stability']})")
    out.append("")

    out.append("## Calibration")
    out.append("")
    out.append(
        "The traces are the calibration at tt and at ss with the logic acting on the circuit (cal bench, "
        "-35 dBm tone), sampled every 25 ps. Every code slot is 4 ns. The now hold tracks vdet from 0.5 to "
        "1.5 ns into the slot, the comparator is strobed from 1.5 to 2.5 ns, its decision is registered at "
        "3.0 ns, and the best hold tracks from 3.0 to 4.0 ns when the code is better. The calibration starts "
        "with two cycles in which both holds track at code 8, then five such slots at code 8 in which the best "
        "hold always takes a fresh reading and a binary search sets the comparator's 5-bit offset trim, ending "
        "one step on the side where a tie loses. The 16 codes follow, and after code 15 the best code is "
        "applied. The dashed line is the slot with the highest 62.5 GHz gain in the same run."
    )
    out.append("")
    for corner in CAL_PLOTS:
        misses = data["traces"][corner]["printed"]["decision_misses"]
        out.append(f"![Code, detector and holds during the calibration at {corner}, {misses:.0f} decision misses "
                   f"({source}, {NETLIST})]({plots['cal'][corner]})")
        out.append("")

    out.append("## Layout")
    out.append("")
    out.append(
        "The gain cell is drawn once and placed for all three stages, and the trim bank is placed on each "
        "collector. The pictures are the drawn layouts (`make layout-png`)."
    )
    out.append("")
    out.append("![vband_gain_cell, drawn layout](vband_gain_cell.png)")
    out.append("")
    out.append("![vband_trim_bank, drawn layout](vband_trim_bank.png)")
    out.append("")

    out.append("## Full specification")
    out.append("")
    out.append(
        f"Every row of `signoff/vband.toml` with its figure at each corner ({source}, {NETLIST}). Block rows "
        "simulate their own block, and the trim rows simulate the extracted bank alone. The mismatch column "
        "covers the fixed-seed samples at tt."
    )
    out.append("")
    rows = []
    for spec in data["specs"]:
        corner_cells, mismatch_cell = cells_for(data, spec)
        about = spec["about"]
        rows.append([f"`{spec['name']}`", about, spec["limit"], spec.get("unit", "")] + corner_cells
                    + [mismatch_cell, spec["status"]])
    out.append(table(["row", "description", "limit", "unit"] + names + ["mismatch at tt", "status"], rows))
    out.append("")

    out.append("## Open items")
    out.append("")
    out.append("The rows and parts below are listed in `signoff/pending` with the reason given there.")
    out.append("")
    out.append(table(["item", "state", "reason"], [[f"`{key}`", state, text] for key, state, text in data["pending"]]))
    out.append("")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from a signoff run folder.")
    parser.add_argument("run", nargs="?", default="build/signoff/vband", help="run folder of signoff/vband.toml")
    parser.add_argument("--source", default="the last `signoff run signoff/vband.toml`",
                        help="words naming the run in the sheet and on the plots")
    arguments = parser.parse_args()
    run = (ROOT / arguments.run).resolve()
    try:
        data = gather(run)
        check_agreement(data)
        source = arguments.source
        plain = source.replace("`", "")
        plots = {
            "sparam": plot_sparam(data, plain),
            "noise": plot_noise(data, plain),
            "stability": plot_stability(data, plain),
            "cal": {corner: plot_trace(data, plain, corner) for corner in CAL_PLOTS},
        }
        text = write_sheet(data, source, plots)
    except (Missing, ValueError, KeyError, OSError) as error:
        print(f"datasheet: {error}; doc/datasheet.md is not written", file=sys.stderr)
        return 1
    (DOC / "datasheet.md").write_text(text)
    print(f"datasheet: doc/datasheet.md from {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
