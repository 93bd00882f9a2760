"""Merge the parallel single-finger MOS devices of a Magic extraction into one multi-finger device each."""

import re
import sys
from pathlib import Path

UNITS = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "f": 1e-15}
SUMMED = ("w", "ad", "as", "pd", "ps")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([pufn]?)", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def merge(lines, models=("sg13_lv_nmos", "sg13_lv_pmos")):
    groups, order, kept = {}, [], []
    for line in lines:
        if line.startswith("+"):
            raise ValueError(f"continuation lines are not read: {line.strip()}")
        words = line.split()
        if not (words and words[0][0] in "xX" and len(words) > 5 and words[5] in models):
            kept.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        params = dict(word.split("=", 1) for word in words[6:])
        if "ng" in params and params["ng"] != "1":
            raise ValueError(f"already multi-finger: {line.strip()}")
        values = {key: number(params[key]) for key in SUMMED}
        if drain > source:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        rest = tuple(sorted((key, value) for key, value in params.items() if key not in SUMMED))
        key = (drain, gate, source, bulk, model, rest)
        if key not in groups:
            groups[key] = {name: 0.0 for name in SUMMED} | {"ng": 0}
            order.append(key)
        for name in SUMMED:
            groups[key][name] += values[name]
        groups[key]["ng"] += 1
    merged = []
    for index, key in enumerate(order):
        drain, gate, source, bulk, model, rest = key
        total = groups[key]
        sizes = " ".join(f"{name}={total[name]:.6g}" for name in SUMMED)
        extra = " ".join(f"{name}={value}" for name, value in rest)
        merged.append(f"Xmerged{index} {drain} {gate} {source} {bulk} {model} {sizes} ng={total['ng']} {extra}".rstrip())
    end = max(i for i, line in enumerate(kept) if line.lower().startswith(".ends"))
    return kept[:end] + merged + kept[end:]


if __name__ == "__main__":
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines = source.read_text().splitlines()
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(merge(lines)) + "\n")
