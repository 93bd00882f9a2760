import os
import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
LABEL = 25

UNIT = 2.205          # cap_cmim side
FINGER_W = 3.045
FINGER_PITCH = 0.51   # nmos PCell contact-to-contact pitch at l = 0.13
GROUP = 8 * FINGER_PITCH
COLUMN_GAP = 1.5
DRAIN_Y = FINGER_W - 0.3   # drain bus centre
GATE_Y = FINGER_W + 0.34   # gate bar centre
CAP_Y = 5.32          # unit centre above the switch's active bottom
RES_W = 0.75          # bit 0, doubling with each bit
RES_L = 20.0
BOTTOM = -8.6
BITS = 4

# Bias resistors lie along x under the ground bar: (left end of the body, top of the
# body, float end). Each float end sits under its own bit's switch.
RESISTORS = [(2.2, -2.4, "left"), (7.5, -6.3, "left"), (23.8, -2.4, "left"), (46.5, -2.4, "right")]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("vband_trim_bank")


def layer(name, purpose=0):
    number, datatype = LAYERS[name]
    return layout.layer(number, LABEL if purpose == "label" else datatype)


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(x1, y1, x2, y2))


def label(name, text, x, y):
    top.shapes(layer(name, "label")).insert(pya.DText(text, x, y))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# PCELLS
unit_cap = layout.create_cell("cmim", "SG13_dev", {"w": UNIT * 1e-6, "l": UNIT * 1e-6})
float_stack = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal2", "t_layer": "Metal5",
                                                          "vn_columns": 2, "vn_rows": 2})
gate_stack = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal1", "t_layer": "Metal3",
                                                         "vn_columns": 2, "vn_rows": 2})
switches, resistors = [], []
for bit in range(BITS):
    fingers = 8 << bit
    switches.append(layout.create_cell("nmos", "SG13_dev", {"w": fingers * FINGER_W * 1e-6, "l": 0.13e-6,
                                                            "ng": fingers}))
    resistors.append(layout.create_cell("rppd", "SG13_dev", {"w": RES_W * 1e-6 * (1 << bit), "l": RES_L * 1e-6,
                                                             "b": 0}))

# drawn sizes against the schematic
for bit in range(BITS):
    fingers = 8 << bit
    active = pya.Region(switches[bit].begin_shapes_rec(layer("Activ"))).bbox().to_dtype(layout.dbu)
    assert abs(active.height() - FINGER_W) < 1e-3 and abs(active.width() - (0.3 + fingers * FINGER_PITCH)) < 1e-3
    body = pya.Region(resistors[bit].begin_shapes_rec(layout.layer(128, 0))).bbox().to_dtype(layout.dbu)
    assert abs(body.width() - RES_W * (1 << bit)) < 1e-3 and abs(body.height() - RES_L) < 1e-3
mim = pya.Region(unit_cap.begin_shapes_rec(layout.layer(36, 0))).bbox().to_dtype(layout.dbu)
assert abs(mim.width() - UNIT) < 1e-3 and abs(mim.height() - UNIT) < 1e-3
plate = pya.Region(unit_cap.begin_shapes_rec(layer("TopMetal1"))).bbox().to_dtype(layout.dbu).center()

# BIT COLUMNS
# Each bit's switch sits under its own units, eight fingers to a unit. The gate
# leaves on Metal3 at the column's left and runs down to the bottom edge.
centres = []
x = 1.0
for bit in range(BITS):
    units = 1 << bit
    fingers = 8 * units
    width = 0.3 + fingers * FINGER_PITCH
    place(switches[bit], x, 0)

    # drains to the float bus
    for finger in range(1, fingers + 1, 2):
        contact = x + 0.07 + finger * FINGER_PITCH
        box("Metal1", contact - 0.045, DRAIN_Y - 0.25, contact + 0.205, DRAIN_Y + 0.25)
        via1(contact + 0.08, DRAIN_Y)
    box("Metal2", x + 0.07, DRAIN_Y - 0.25, x + width - 0.07, DRAIN_Y + 0.25)

    # sources down to the ground bar
    for finger in range(0, fingers + 1, 2):
        contact = x + 0.07 + finger * FINGER_PITCH
        box("Metal1", contact, -0.25, contact + 0.16, 0.05)

    # gate bar and its Metal3 lead
    first_gate, last_gate = x + 0.34, x + 0.34 + (fingers - 1) * FINGER_PITCH + 0.13
    box("GatPoly", first_gate - 0.1, GATE_Y - 0.24, last_gate + 0.1, GATE_Y + 0.2)
    for finger in range(fingers):
        centre = x + 0.405 + finger * FINGER_PITCH
        box("Cont", centre - 0.08, GATE_Y - 0.08, centre + 0.08, GATE_Y + 0.08)
    box("Metal1", x - 1.0, GATE_Y - 0.13, last_gate + 0.05, GATE_Y + 0.13)
    place(gate_stack, x - 0.75, GATE_Y)
    box("Metal3", x - 0.95, BOTTOM, x - 0.55, GATE_Y + 0.23)
    label("Metal3", f"gate{bit}", x - 0.75, BOTTOM + 0.2)

    # units
    # A 2.205 um unit cannot be centred on the 5 nm grid, so each one is placed by its top
    # plate, which the PCell does centre. The float stack sits just below the MIM.
    for unit in range(units):
        cx = x + 0.15 + (unit + 0.5) * GROUP
        place(unit_cap, cx - plate.x, CAP_Y - plate.y)
        place(float_stack, cx, CAP_Y - plate.y - 0.3)
        box("Metal2", cx - 0.25, DRAIN_Y, cx + 0.25, CAP_Y - plate.y - 0.05)
        centres.append(cx)

    x += width + COLUMN_GAP
right = x - COLUMN_GAP

# BIAS RESISTORS
# The float end climbs on Metal2 to its bit's drain bus and the bias end drops on
# Metal2 to the bottom edge. A head in the upper row takes its via on a short
# Metal1 stub above the implant, clear of the contacts.
for bit, (body_left, body_top, float_end) in enumerate(RESISTORS):
    res_w = RES_W * (1 << bit)
    top.insert(pya.DCellInstArray(resistors[bit].cell_index(),
                                  pya.DTrans(1, False, body_left + RES_L, body_top - res_w)))
    heads = {"left": body_left - 0.215, "right": body_left + RES_L + 0.215}
    for end, head in heads.items():
        if end == float_end:
            if body_top > -2.5:
                box("Metal1", head - 0.215, body_top - res_w + 0.02, head + 0.215, -1.85)
                via_y = -2.05
            else:
                via_y = body_top - res_w / 2
                box("Metal1", head - 0.215, via_y - 0.2, head + 0.215, via_y + 0.2)
            via1(head, via_y)
            box("Metal2", head - 0.2, via_y - 0.15, head + 0.2, DRAIN_Y)
        else:
            via_y = body_top - res_w / 2
            box("Metal1", head - 0.215, via_y - 0.2, head + 0.215, via_y + 0.2)
            via1(head, via_y)
            box("Metal2", head - 0.2, BOTTOM, head + 0.2, via_y + 0.15)
            label("Metal2", f"bias{bit}", head, BOTTOM + 0.2)

# GROUND
# One substrate tie under a Metal1 bar along the whole bank.
tap_length = right - 0.5
tap = layout.create_cell("ptap1", "SG13_dev", {"w": tap_length * 1e-6, "l": 0.78e-6})
place(tap, 0.5, -1.45)
box("Metal1", 0.0, -1.6, right + 0.3, -0.2)
label("Metal1", "gnd", 0.3, -0.9)

# NODE
# The unit top plates join on a TopMetal1 bar, with a TopVia2 over each unit to the
# TopMetal2 strap where the collector line attaches.
box("TopMetal1", centres[0] - 1.0, CAP_Y - 1.0, centres[-1] + 1.0, CAP_Y + 1.0)
for cx in centres:
    box("TopVia2", cx - 0.45, CAP_Y - 0.45, cx + 0.45, CAP_Y + 0.45)
box("TopMetal2", centres[0] - 1.0, CAP_Y - 1.0, centres[-1] + 1.0, CAP_Y + 1.0)
label("TopMetal2", "node", centres[0], CAP_Y)

# OUTPUT
gds = out if "out" in globals() else "build/gds/vband_trim_bank.gds"
os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
layout.write(gds)
bank = top.dbbox()
print(f"{gds}: {bank.width():.2f} x {bank.height():.2f} um, {bank.width() * bank.height():.0f} um2")

if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, 900, 240)
