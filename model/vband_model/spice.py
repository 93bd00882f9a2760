"""ngspice runs on the kit for the model: corners, decks and S-parameter files."""

import os
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "vband.limits.toml"
KIT = "ihp-sg13g2"

PROCESS_LIB = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
PASSIVE_LIB = {None: "typ", "typ": "typ", "wcs": "wcs", "bcs": "bcs"}


def corners():
    """Corners of the locked limits, by name."""
    with open(LIMITS, "rb") as handle:
        data = tomllib.load(handle)
    return {entry["name"]: entry for entry in data["corner"]}


def corner(name):
    table = corners()
    if name not in table:
        raise ValueError(f"unknown corner {name!r}; the corners are {', '.join(table)}")
    return table[name]


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(pdk_root) / KIT / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise RuntimeError(f"no ngspice models for {KIT} under PDK_ROOT")
    return path


def header(name, stdcells=True):
    """Model libraries, temperature and vdd of a corner, and the standard cells unless the
    netlist that goes with it has them already."""
    entry = corner(name)
    models = kit_models() / "models"
    mos = PROCESS_LIB[entry["process"]]
    res = "res_" + PASSIVE_LIB[entry.get("res")]
    cap = "cap_" + PASSIVE_LIB[entry.get("cap")]
    hbt = "hbt_" + PASSIVE_LIB[entry.get("hbt")]
    lines = [
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".lib {models}/cornerHBT.lib {hbt}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    if stdcells:
        lines.append(f".include {os.environ['PDK_ROOT']}/{KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return "\n".join(lines) + "\n"


DRAWN = ("vband_gain_cell", "vband_trim_bank")
BLOCKS = ("vband_gain_cell", "vband_trim_bank", "vband_trim_drive", "vband_line", "vband_bias", "vband_detector")
EXTRACTED = ROOT / "build" / "extracted"
EXTRACTED_FILES = {"vband_gain_cell": EXTRACTED / "vband_gain_cell.spice",
                   "vband_trim_bank": EXTRACTED / "merged" / "vband_trim_bank.spice"}


def netlist(cell):
    """A drawn cell's extracted netlist (make extracted), else the block's schematic."""
    if cell in DRAWN:
        path = EXTRACTED_FILES[cell]
        if not path.is_file():
            raise RuntimeError(f"no extracted netlist of {cell}; run make extracted first")
        return path.read_text()
    return (ROOT / "circuits" / f"{cell}.sp").read_text()


def cells(*names):
    return "".join(netlist(cell) + "\n" for cell in names)


class Source:
    """Model libraries and block netlists that every deck of one corner starts from."""

    def __init__(self, header_text, cells_text, name):
        self.header = header_text
        self.cells = cells_text
        self.name = name


def local(corner_name):
    """The kit's libraries for a corner and the blocks as make extracted leaves them."""
    return Source(header(corner_name), cells(*BLOCKS), corner_name)


def from_signoff():
    """Header and netlist that signoff hands a command bench."""
    texts = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(key)
        if not path or not Path(path).is_file():
            raise RuntimeError(f"{key} does not name a file; run under signoff")
        texts.append(Path(path).read_text())
    return Source(texts[0], texts[1], os.environ.get("SIGNOFF_CORNER", "signoff"))


def run(deck, outputs, workdir=None):
    """Run one ngspice deck in a folder of its own; return the folder's output files' text."""
    folder = Path(workdir or tempfile.mkdtemp(prefix="vband_model_"))
    folder.mkdir(parents=True, exist_ok=True)
    init = kit_models() / ".spiceinit"
    text = init.read_text().replace("$PDK_ROOT/$PDK", str(kit_models().parents[1]))
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK=KIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    bad = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")][:5]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {bad}")
    found = {}
    for name in outputs:
        path = folder / name
        if not path.is_file():
            raise RuntimeError(f"ngspice wrote no {name} in {folder}")
        found[name] = path.read_text()
    if workdir is None:
        shutil.rmtree(folder, ignore_errors=True)
    return found, log


def read_sparams(text, ports):
    """A wrdata file of s_i_j (real, imag pairs, each with its own frequency column)."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    data = np.array(rows, dtype=float)
    if data.shape[1] != 3 * ports * ports:
        raise RuntimeError(f"expected {3 * ports * ports} columns, found {data.shape[1]}")
    f = data[:, 0]
    s = np.zeros((len(f), ports, ports), dtype=complex)
    for i in range(ports):
        for j in range(ports):
            k = 3 * (i * ports + j)
            s[:, i, j] = data[:, k + 1] + 1j * data[:, k + 2]
    return f, s
