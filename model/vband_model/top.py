"""Stage settings and line lengths as written in circuits/vband_top.sp."""

import re

from .spice import ROOT

TOP = ROOT / "circuits" / "vband_top.sp"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    return value * UNITS[suffix[0]] if suffix and suffix[0] in UNITS else value


def instances(path=TOP):
    """Instance name to (raw parameter text, parsed numbers)."""
    found = {}
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        found[words[0].lower()] = {key.lower(): value for key, value in params.items()}
    return found


def stage(k, path=TOP):
    """Raw parameters of stage k's collector shunt and lines (k from 1), as written."""
    table = instances(path)
    return {"shunt": table[f"xrsh{k}"], "base": table[f"xlb{k}"], "collector": table[f"xlc{k}"]}


def stages(path=TOP):
    """Per stage: collector shunt w and l; plus the two outer couplers."""
    table = instances(path)
    need = ["xcin0", "xcout"] + [f"xrsh{k}" for k in (1, 2, 3)]
    missing = [name for name in need if name not in table]
    if missing:
        raise ValueError(f"vband_top has no {', '.join(missing)}")
    shunts = [table[f"xrsh{k}"] for k in (1, 2, 3)]
    return {
        "shunt": [(shunt["w"], shunt["l"]) for shunt in shunts],
        "input_coupler": (table["xcin0"]["w"], table["xcin0"]["l"]),
        "output_coupler": (table["xcout"]["w"], table["xcout"]["l"]),
    }


def lines(path=TOP):
    """Line parameters: base and collector of each stage, in metres and ohms."""
    table = instances(path)
    found = {}
    for kind in ("b", "c"):
        for k in (1, 2, 3):
            name = f"xl{kind}{k}"
            if name not in table:
                raise ValueError(f"vband_top has no {name}")
            found[name] = {key: number(value) for key, value in table[name].items()}
    return found


def wire_loads(path=TOP):
    """Wire-load estimates and supply straps on the stage nodes (cwb, cwc, rcv), as written."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if len(words) == 4 and re.fullmatch(r"(cw[bc]|rcv)[123]", words[0].lower()):
            found[words[0].lower()] = words[3]
    need = [f"{name}{k}" for name in ("cwb", "cwc", "rcv") for k in (1, 2, 3)]
    missing = [name for name in need if name not in found]
    if missing:
        raise ValueError(f"vband_top has no {', '.join(missing)}")
    return found
