"""Model against transistors at one corner, run by signoff as the command bench model.

The model cascades the cells, couplers, trim bank and detector from their own simulations
at the corner with the lines from their equations. The transistors' figures come from .sp runs
of the whole chain (vband_top): S21 at every code, the peak at the code that its own 62.5 GHz
search calibrates to, and the noise figure at that code.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import extract, sizing, spice, top
from .chain import Chain

F_CENTER = 62.5e9
PEAK_WINDOW = (40e9, 90e9)  # as the sparam bench


def top_deck(source, title, code, control):
    """vband_top between two 50 ohm ports at a held code, with its own control block.

    Only port 1 drives an AC run, so that 2 v(rf_out) is S21 there too; a .sp run
    drives each port in turn whatever its ac value."""
    root = spice.ROOT
    return f"""vband model bench, {title}
{source.header}
{source.cells}
.include {root}/circuits/vband_top.sp
.param code={code}
.include {root}/benches/held_code.inc
xdut rf_in rf_out ibias code0 code1 code2 code3 trk_now trk_best strobe trim0 trim1 trim2 trim3 trim4 cmp vcc 0 vband_top
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
{control}
.endc
.end
"""


def chain_deck(source):
    """vband_top at every code; the S21 and S11 of each go to their own file."""
    return top_deck(source, "whole chain", 8, f"""set n = 0
while $n < 16
  alterparam code = $n
  reset
  sp lin {extract.F_POINTS} {extract.F_START} {extract.F_STOP}
  wrdata chain_$n s_1_1 s_1_2 s_2_1 s_2_2
  destroy
  let n = $n + 1
  set n = "$&n"
end""")


def noise_deck(source, code):
    """vband_top at one code with noise, NF referred to 290 K as in the sparam bench."""
    return top_deck(source, "whole chain noise", code, f"""sp lin {extract.F_POINTS} {extract.F_START} {extract.F_STOP} 1
let kelvin = $temp + 273.15
let nf_db = 10*log10(1 + (10^(real(NF)/10) - 1)*kelvin/290)
wrdata chain_noise nf_db""")


def peak(f, s21_db):
    inside = (f >= PEAK_WINDOW[0]) & (f <= PEAK_WINDOW[1])
    return float(f[inside][np.argmax(s21_db[inside])])


def at(f, values, f0):
    return float(np.interp(f0, f, values))


def transistors(source, folder):
    """Calibrated code and S21 in dB of the whole chain, from its own AC run."""
    names = [f"chain_{code}" for code in range(16)]
    found, _ = spice.run(chain_deck(source), names, workdir=folder)
    curves = []
    for name in names:
        f, s = spice.read_sparams(found[name], 2)
        curves.append(20 * np.log10(np.abs(s[:, 1, 0])))
    centre = [at(f, curve, F_CENTER) for curve in curves]
    code = int(np.argmax(centre))
    return f, code, curves[code]


def transistors_noise(source, code, folder):
    """Noise figure in dB at 290 K of the whole chain at a code, from its own .sp run."""
    found, _ = spice.run(noise_deck(source, code), ["chain_noise"], workdir=folder)
    data = np.array([line.split() for line in found["chain_noise"].splitlines() if line.strip()],
                    dtype=float)
    if data.ndim != 2 or data.shape[1] != 2:
        raise RuntimeError("the chain's noise file is not frequency and nf_db")
    return data[:, 0], data[:, 1]


def model(source, code):
    """The model chain's S21 and noise figure in dB at a code, lines as written in vband_top."""
    parts = extract.extract(source=source, code_value=code)
    lines = top.lines()
    design = dict(sizing.DESIGN,
                  base_length=[lines[f"xlb{k}"]["len"] for k in (1, 2, 3)],
                  collector_length=[lines[f"xlc{k}"]["len"] for k in (1, 2, 3)])
    chain = Chain(parts, design)
    s21 = chain.network().s[:, 1, 0]
    return parts["f"], 20 * np.log10(np.abs(s21)), chain.noise_figure_db()


def compare(f_chain, chain_db, f_model, model_db):
    if not np.array_equal(f_chain, f_model):
        raise RuntimeError("the model and the chain run are on different frequency grids")
    return {
        "peak_chain_ghz": peak(f_chain, chain_db) / 1e9,
        "peak_model_ghz": peak(f_model, model_db) / 1e9,
        "s21_chain_db": at(f_chain, chain_db, F_CENTER),
        "s21_model_db": at(f_model, model_db, F_CENTER),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise SystemExit("SIGNOFF_DIR does not name a folder; run under signoff")
    source = spice.from_signoff()

    f_chain, code, chain_db = transistors(source, folder / "chain")
    f_noise, chain_nf = transistors_noise(source, code, folder / "chain_noise")
    f_model, model_db, model_nf = model(source, code)
    if not np.allclose(f_noise, f_model, rtol=1e-9):
        raise RuntimeError("the model and the chain's noise run are on different frequency grids")
    figures = compare(f_chain, chain_db, f_model, model_db)
    figures["peak_error_ghz"] = abs(figures["peak_model_ghz"] - figures["peak_chain_ghz"])
    figures["s21_error_db"] = figures["s21_model_db"] - figures["s21_chain_db"]
    figures["nf_chain_db"] = at(f_noise, chain_nf, F_CENTER)
    figures["nf_model_db"] = at(f_model, model_nf, F_CENTER)
    figures["nf_error_db"] = figures["nf_model_db"] - figures["nf_chain_db"]

    np.savetxt(folder / "model_against_chain.csv",
               np.column_stack([f_chain / 1e9, chain_db, model_db, chain_nf, model_nf]),
               delimiter=",", header="f_ghz,s21_chain_db,s21_model_db,nf_chain_db,nf_model_db",
               comments="", fmt="%.6g")
    print(f"code = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
