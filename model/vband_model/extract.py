"""S-parameters of the blocks around each line, simulated on the kit at one corner."""

import numpy as np

from . import spice, top

TRIM_CODE = 8  # code at which every collector is sized
F_START, F_STOP, F_POINTS = 1e9, 110e9, 437  # the sparam bench's grid, 0.25 GHz steps
CELL_PORTS = ("in", "base", "base_cold", "collector", "collector_cold")


def _cell(k, probed, stages, wires):
    """Stage k's cell with its shunt and wire loads; ports at both ends of both lines."""
    w, l = stages["shunt"][k]
    nodes = (f"cin{k}", f"cb{k}", f"bcold{k}", f"cout{k}", f"ccold{k}")
    lines = [f"xcell{k} cin{k} cout{k} cb{k} bcold{k} ccold{k} vb{k + 1} 0 vband_gain_cell",
             f"rcv{k} vcc ccold{k} {wires[f'rcv{k + 1}']}",
             f"xrsh{k} cout{k} ccold{k} 0 rppd w={w} l={l} b=0",
             f"cwb{k} cb{k} 0 {wires[f'cwb{k + 1}']}",
             f"cwc{k} cout{k} 0 {wires[f'cwc{k + 1}']}",
             f"lbch{k} bcold{k} cb{k} 1",
             f"lcch{k} ccold{k} cout{k} 1",
             f"rcin{k} cin{k} 0 1meg"]
    for port, node in enumerate(nodes, start=1):
        if probed:
            lines += [f"cbk{k}{port} p{port} {node} 1", f"v{port} p{port} 0 dc 0 ac 1 portnum {port} z0 50"]
        else:
            lines += [f"cbk{k}{port} t{k}{port} {node} 1", f"rt{k}{port} t{k}{port} 0 50"]
    return "\n".join(lines) + "\n"


def _passives(stages, code_value):
    bits = [(code_value >> k) & 1 for k in range(4)]
    code = "\n".join(f"vcode{k} tc{k} 0 {{{bit}*vdd}}" for k, bit in enumerate(bits))
    w, l = stages["output_coupler"]
    wi, li = stages["input_coupler"]
    return f"""xcout oa ob 0 cap_rfcmim w={w} l={l} wfeed=5u
roa oa 0 1meg
rob ob 0 1meg
v1 oa 0 dc 0 ac 1 portnum 1 z0 50
v2 ob 0 dc 0 ac 1 portnum 2 z0 50
xtrim tnode tg0 tg1 tg2 tg3 ts0 ts1 ts2 ts3 0 vband_trim_bank
xdrive tc0 tc1 tc2 tc3 tg0 tg1 tg2 tg3 ts0 ts1 ts2 ts3 vcc 0 vband_trim_drive
{code}
ltch vcc tnode 1
cbk3 p3 tnode 1
v3 p3 0 dc 0 ac 1 portnum 3 z0 50
xcin ia ib 0 cap_rfcmim w={wi} l={li} wfeed=5u
ria ia 0 1meg
rib ib 0 1meg
v5 ia 0 dc 0 ac 1 portnum 5 z0 50
v6 ib 0 dc 0 ac 1 portnum 6 z0 50
xdet dnode vdet vcc 0 vband_detector
rdc dnode 0 1meg
cbk4 p4 dnode 1
v4 p4 0 dc 0 ac 1 portnum 4 z0 50
"""


def deck(source, part, code_value=TRIM_CODE):
    """part is 0, 1 or 2 (that cell probed, the others terminated) or 'passives'."""
    stages = top.stages()
    if part == "passives":
        body, ports = _passives(stages, code_value), 6
    else:
        wires = top.wire_loads()
        body = "".join(_cell(k, k == part, stages, wires) for k in range(3))
        ports = len(CELL_PORTS)
    pairs = [(i, j) for i in range(1, ports + 1) for j in range(1, ports + 1)]
    names = " ".join(f"s_{i}_{j}" for i, j in pairs)
    noise = " ".join(f"cy_{i}_{j}" for i, j in pairs)
    return f"""vband model extraction
{source.header}
{source.cells}
vcc vcc 0 {{vdd}}
* ibias as on the top-level bench: 100 uA out of the pin with a 100 kohm shunt
xbias ibias vb1 vb2 vb3 vcc 0 vband_bias
iref ibias 0 100u
rref ibias 0 100k

* LINES REPLACED BY CHOKES, PORTS BEHIND DC BLOCKS
{body}
.control
set num_threads=1
op
let stage_ma = 1000*(-i(vcc))
echo "supply_ma = $&stage_ma"
* with noise: cy_i_j is the short-circuit noise current correlation of the ports, A^2/Hz
sp lin {F_POINTS} {F_START} {F_STOP} 1
wrdata sparams.txt {names}
wrdata noise.txt {noise}
let kelvin = $temp + 273.15
echo "kelvin = $&kelvin"
.endc
.end
"""


def y_from_s(s, z0=50.0):
    n = s.shape[-1]
    eye = np.eye(n)
    return np.linalg.solve((eye + s) * z0, eye - s)


def _run(source, part, ports, code_value=TRIM_CODE):
    """Frequencies, Y, the noise correlation Cy and the log of one extraction deck."""
    found, log = spice.run(deck(source, part, code_value), ["sparams.txt", "noise.txt"])
    f, s = spice.read_sparams(found["sparams.txt"], ports)
    f_noise, cy = spice.read_sparams(found["noise.txt"], ports)
    if not np.array_equal(f, f_noise):
        raise RuntimeError("the extraction's noise and S-parameters are on different grids")
    return f, y_from_s(s), cy, log


def _printed(log, name):
    found = [line for line in log.splitlines() if line.startswith(name + " =")]
    if not found:
        raise RuntimeError(f"the extraction printed no {name}")
    return float(found[0].split("=")[1])


def extract(corner_name="tt", code_value=TRIM_CODE, source=None):
    """Y-parameters of the three cells (ports as CELL_PORTS), output coupler (2), trim bank
    at one code and detector, each with its noise correlation under "noise". source defaults
    to the kit at corner_name and make extracted."""
    source = source or spice.local(corner_name)
    cells, cells_cy = [], []
    for k in range(3):
        f, y, cy, log = _run(source, k, len(CELL_PORTS))
        cells.append(y)
        cells_cy.append(cy)
    supply_ma = _printed(log, "supply_ma")
    f, y, cy, log = _run(source, "passives", 6, code_value)
    return {
        "f": f,
        "cells": cells,
        "coupler": y[:, 0:2, 0:2],
        "trim": y[:, 2, 2],
        "detector": y[:, 3, 3],
        "input_coupler": y[:, 4:6, 4:6],
        "noise": {
            "cells": cells_cy,
            "coupler": cy[:, 0:2, 0:2],
            "trim": cy[:, 2, 2].real,
            "detector": cy[:, 3, 3].real,
            "input_coupler": cy[:, 4:6, 4:6],
        },
        "kelvin": _printed(log, "kelvin"),
        "supply_ma": supply_ma,
        "code": code_value,
    }

