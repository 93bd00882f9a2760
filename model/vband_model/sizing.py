"""Line sizing by the wave analysis: Eq. (15) on every collector at code 8 and Eq. (14)
on every base, iterated because each node's loading depends on the other lines."""

import numpy as np

from . import wave
from .chain import Chain

DESIGN = {
    "z0": 80.0,  # ohm, line characteristic impedance
    "eps_eff": 4.1,  # effective permittivity
    "q": 15.0,  # line Q at 60 GHz
    "f_collector": (71.2e9, 63.8e9, 67.0e9),  # at code 8, placed for the bank's reach at every corner
    "f_base": (54.7e9, 61.7e9, 56.2e9),  # stagger, stage 1 placed for the input match
}


def _at(f, values, f0):
    return np.interp(f0, f, values.real) + 1j * np.interp(f0, f, values.imag)


def node_parameters(chain, design, k):
    """Collector and base of stage k at their targets, each without its own line."""
    f = chain.f
    f02 = design["f_collector"][k]
    w0 = 2 * np.pi * f02
    y_c = _at(f, chain.collector_node(k), f02)
    f01 = design["f_base"][k]
    device, source = chain.base_node(k)
    y_dev = _at(f, device, f01)
    y_src = _at(f, source, f01)
    z_dev = 1 / y_dev
    return {
        "stage": k + 1,
        "c_ds_ff": y_c.imag / w0 * 1e15,
        "r_l": 1 / y_c.real,
        "c_gs_ff": (-1 / (2 * np.pi * f01 * z_dev.imag) + y_src.imag / (2 * np.pi * f01)) * 1e15,
        "r_gs": z_dev.real,
        "r_s": 1 / y_src.real,
        "f01_target_ghz": f01 / 1e9,
        "f02_target_ghz": f02 / 1e9,
    }


def full_wave(node, z0, q, base_length, collector_length, eps):
    """Eqs. (5) and (7) with the lossy line: the node's centre frequencies in GHz."""
    from .wave import C0
    l_g = z0 * base_length * np.sqrt(eps) / C0
    l_d = z0 * collector_length * np.sqrt(eps) / C0
    f01 = wave.f01_full(node["r_s"], z0, l_g, node["c_gs_ff"] * 1e-15, node["r_gs"], q)
    f02 = wave.f02_full(node["r_l"], z0, l_d, node["c_ds_ff"] * 1e-15, 1e12, q)
    return f01 / 1e9, f02 / 1e9


def size(parts, design=None, iterations=60, method="wave", relax=0.3, start=None, settled=0.01e-6):
    """Return the design with base and collector lengths and the node figures.

    start gives the lengths to begin from (base, collector), by default 80 pH on every base
    and 100 pH on every collector. The loading of each node moves with its neighbours' lines,
    so more than one set of lengths can meet the targets, and the solution kept is the one
    that the under-relaxed iteration reaches from start. It must have settled to within
    settled (metres) on the last pass.
    """
    design = dict(DESIGN, **(design or {}))
    for key in ("z0", "eps_eff", "q", "f_collector", "f_base"):
        if design.get(key) is None:
            raise ValueError(f"missing parameter: {key}")
    z0, eps = design["z0"], design["eps_eff"]
    if start is None:
        start = ([wave.line_length(80e-12, z0, eps)] * 3, [wave.line_length(100e-12, z0, eps)] * 3)
    design["base_length"], design["collector_length"] = list(start[0]), list(start[1])
    chain = Chain(parts, design)
    nodes = []
    for _ in range(iterations):
        nodes = [node_parameters(chain, design, k) for k in range(3)]
        base_l, collector_l = [], []
        for node in nodes:
            c_ds, c_gs = node["c_ds_ff"] * 1e-15, node["c_gs_ff"] * 1e-15
            f01, f02 = node["f01_target_ghz"] * 1e9, node["f02_target_ghz"] * 1e9
            if method == "wave":
                l_d = wave.collector_line_for(f02, z0, c_ds)
                l_g = wave.base_line_for(f01, node["r_s"], z0, c_gs, node["r_gs"])
            else:
                l_d = wave.lumped_collector_line_for(f02, c_ds)
                l_g = wave.lumped_base_line_for(f01, node["r_s"], c_gs, node["r_gs"])
            node["l_g_ph"], node["l_d_ph"] = l_g * 1e12, l_d * 1e12
            base_l.append(wave.line_length(l_g, z0, eps))
            collector_l.append(wave.line_length(l_d, z0, eps))
        # under-relaxed, because each node's loading moves with its neighbours' lines
        moved = max(abs(new - old) for old, new in zip(design["base_length"] + design["collector_length"],
                                                         base_l + collector_l))
        design["base_length"] = [old + relax * (new - old) for old, new in zip(design["base_length"], base_l)]
        design["collector_length"] = [old + relax * (new - old)
                                      for old, new in zip(design["collector_length"], collector_l)]
    if relax * moved > settled:
        raise ValueError(f"line sizing did not settle: {relax * moved * 1e6:.3f} um on the last pass")
    for k, node in enumerate(nodes):
        node["f01_full_ghz"], node["f02_full_ghz"] = full_wave(
            node, z0, design["q"], design["base_length"][k], design["collector_length"][k], eps)
    design["nodes"] = nodes
    return design


def verify(parts, design, tolerance=1e9):
    """Full-wave check (Eqs. 5 and 7) of given lengths; raises on every node off its target."""
    design = dict(DESIGN, **design)
    for key in ("base_length", "collector_length"):
        if design.get(key) is None:
            raise ValueError(f"missing parameter: {key}")
    chain = Chain(parts, design)
    misses = []
    for k in range(3):
        node = node_parameters(chain, design, k)
        try:
            f01, f02 = full_wave(node, design["z0"], design["q"], design["base_length"][k],
                                 design["collector_length"][k], design["eps_eff"])
        except ValueError as error:
            misses.append(f"stage {k + 1}: {error}")
            continue
        for name, found, target in (("base", f01, node["f01_target_ghz"]),
                                    ("collector", f02, node["f02_target_ghz"])):
            if abs(found - target) > tolerance / 1e9:
                misses.append(f"stage {k + 1} {name} centre {found:.1f} GHz, target {target:.1f} GHz")
    if misses:
        raise ValueError("line sizing off target: " + "; ".join(misses))

def compare_with_top(design, tolerance=0.5e-6):
    """Line lengths in vband_top against the sizing; returns the rows that differ."""
    from . import top
    written = top.lines()
    rows = []
    for k in range(3):
        for kind, lengths in (("b", design["base_length"]), ("c", design["collector_length"])):
            name = f"xl{kind}{k + 1}"
            have = written[name]["len"]
            if abs(have - lengths[k]) > tolerance:
                rows.append((name, have, lengths[k]))
    return rows


def main(argv=None):
    import argparse
    import json
    from pathlib import Path

    from . import extract
    from .chain import Chain

    parser = argparse.ArgumentParser(description="size the lines by the wave analysis")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", help="PNG of lumped against wave sizing")
    parser.add_argument("--out", default="build/model")
    args = parser.parse_args(argv)

    parts = extract.extract(args.corner)
    wave_design = size(parts)
    lumped_design = size(parts, method="lumped")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    f = parts["f"]
    band = (f >= 59e9) & (f <= 66e9)
    summary = {"corner": args.corner, "supply_ma": parts["supply_ma"]}
    print(f"corner {args.corner}, supply {parts['supply_ma']:.2f} mA (extracted core, schematic blocks around it)")
    print("stage  line       wave um  lumped um  C node fF  full wave, wave line  Eq. 10, wave line  "
          "full wave, lumped line (GHz)")
    rows = []
    for k in range(3):
        w = wave_design["nodes"][k]
        eps, z0, q = wave_design["eps_eff"], wave_design["z0"], wave_design["q"]
        lumped_f01, lumped_f02 = full_wave(w, z0, q, lumped_design["base_length"][k],
                                           lumped_design["collector_length"][k], eps)
        first_f01 = wave.f01_first(w["r_s"], w["l_g_ph"] * 1e-12, w["c_gs_ff"] * 1e-15, w["r_gs"]) / 1e9
        first_f02 = wave.f02_first(w["l_d_ph"] * 1e-12, w["c_ds_ff"] * 1e-15) / 1e9
        for name, key, c_node, full, first, lumped in (
                ("base", "base_length", w["c_gs_ff"], w["f01_full_ghz"], first_f01, lumped_f01),
                ("collector", "collector_length", w["c_ds_ff"], w["f02_full_ghz"], first_f02, lumped_f02)):
            row = {"stage": k + 1, "line": name, "wave_um": wave_design[key][k] * 1e6,
                   "lumped_um": lumped_design[key][k] * 1e6, "c_node_ff": c_node,
                   "full_wave_ghz": full, "eq10_of_wave_line_ghz": first, "full_wave_of_lumped_line_ghz": lumped}
            rows.append(row)
            print(f"{k + 1:5d}  {name:9s}{row['wave_um']:9.1f}  {row['lumped_um']:9.1f}  {c_node:9.1f}  "
                  f"{full:19.2f}  {first:17.2f}  {lumped:17.2f}")
    summary["lines"] = rows
    for name, design in (("wave", wave_design), ("lumped", lumped_design)):
        chain = Chain(parts, design, line_model="ladder")
        network = chain.network()
        s21 = network.s_db[:, 1, 0]
        nf = chain.noise_figure_db()
        peak = f[np.argmax(np.where((f > 40e9) & (f < 90e9), s21, -1e9))]
        summary[name] = {
            "base_length_um": [x * 1e6 for x in design["base_length"]],
            "collector_length_um": [x * 1e6 for x in design["collector_length"]],
            "s21_center_db": float(np.interp(62.5e9, f, s21)),
            "s21_band_min_db": float(s21[band].min()),
            "peak_ghz": float(peak / 1e9),
            "nf_center_db": float(np.interp(62.5e9, f, nf)),
            "nodes": design["nodes"],
        }
        print(f"{name:6s} sizing: S21 {summary[name]['s21_center_db']:.1f} dB at 62.5 GHz, "
              f"peak at {summary[name]['peak_ghz']:.1f} GHz, NF {summary[name]['nf_center_db']:.2f} dB "
              f"at 62.5 GHz and 290 K (model, ladder lines)")
        summary[name]["s21_db"] = s21.tolist()
    summary["f_ghz"] = (f / 1e9).tolist()
    differ = compare_with_top(wave_design)
    for name, have, want in differ:
        print(f"vband_top {name}: {have * 1e6:.1f} um written, {want * 1e6:.1f} um sized")
    (out / f"sizing_{args.corner}.json").write_text(json.dumps(summary, indent=1, default=float))
    if args.plot:
        plot(summary, args.plot)
    return 0


def plot(summary, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.array(summary["f_ghz"])
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, style in (("wave", "-"), ("lumped", "--")):
        axis.plot(f, summary[name]["s21_db"], style,
                  label=f"{name} sizing, peak {summary[name]['peak_ghz']:.1f} GHz")
    axis.axvspan(59, 66, color="0.9")
    axis.set_xlim(40, 90)
    axis.set_ylim(0, 30)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    axis.set_title(f"Chain model at {summary['corner']}, code 8, ladder lines")
    axis.grid(True, alpha=0.4)
    axis.legend(loc="lower center")
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    raise SystemExit(main())

