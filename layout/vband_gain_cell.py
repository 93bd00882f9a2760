import os
import pya

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("vband_gain_cell")

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "TopMetal1.pin": (126, 2), "TopMetal2.pin": (134, 2),
}


def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, x, y, rotation=0, mirror=False):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, mirror, x, y)))


def stack(x, y, bottom, top_layer, columns=2, top_columns=1):
    cell = pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=2,
                 vt1_columns=top_columns, vt1_rows=1, vt2_columns=1, vt2_rows=1)
    place(cell, x, y)
    return cell.dbbox().moved(x, y)


def port(name, metal, x1, y1, x2, y2):
    box(metal + ".pin", x1, y1, x2, y2)
    text = pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
    top.shapes(layout.layer(*LAYERS[metal + ".pin"])).insert(text)


# FLOORPLAN
# Base cold end on the left, collector cold end on the right (mirror images), device and
# coupler in the channel between the bypass capacitors, line taps on the bottom edge.
width = 109.4
center = width / 2
overhang = 0.6                            # Metal5 plate beyond the MIM
plate_inset = overhang + 0.36             # TopMetal1 plate inside the Metal5
bypass_span = 36.0 + 2 * overhang
damping_span = 50.0 + 2 * overhang
ground_top = 13.3
line_width = 4.0

# CAPACITORS
bypass = pcell("cmim", w=36e-6, l=36e-6)
damping = pcell("cmim", w=50e-6, l=50e-6)
place(bypass, overhang, overhang)
place(bypass, width - bypass_span + overhang, overhang)
place(damping, overhang, bypass_span + overhang)
place(damping, width - damping_span + overhang, bypass_span + overhang)

# DEVICE
# Mirrored, so that the base strip faces the coupler and the collector strip the bottom edge.
npn = pcell("npn13G2", Nx=6)
device_x, device_y = center - 4.625, 7.4
place(npn, device_x, device_y, mirror=True)
device = npn.dbbox().transformed(pya.DTrans(0, True, device_x, device_y))

box("Metal1", device_x - 0.975, device_y + 1.02, device_x + 10.225, device_y + 3.8)
box("Metal1", device_x - 0.925, device_y - 4.4, device_x + 10.175, device_y - 1.02)

# emitter strap to ground on both sides
for side in (-1, 1):
    outer = center + side * 10.2
    box("Metal2", center + side * 5.55, device_y - 0.77, outer, device_y + 0.785)
    for column in range(3):
        for row in (-1, 0, 1):
            x = outer - side * (0.2 + column * 0.41)
            y = device_y + row * 0.41
            box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

# LOW METAL GROUND
hole = pya.DBox(device.left - 0.5, device.bottom - 1.5, device.right + 0.5, device.top + 1.0)
ground = pya.Region(pya.DBox(40.5, 0.6, width - 40.5, ground_top).to_itype(layout.dbu))
ground -= pya.Region(hole.to_itype(layout.dbu))
top.shapes(layout.layer(*LAYERS["Metal1"])).insert(ground)

tap_side = pcell("ptap1", w=1e-6, l=7e-6)
tap_bottom = pcell("ptap1", w=14e-6, l=1e-6)
place(tap_side, hole.left - 1.5, hole.bottom + 0.5)
place(tap_side, hole.right + 0.5, hole.bottom + 0.5)
place(tap_bottom, center - 7.0, hole.bottom - 1.6)

# bypass bottom plates tied down to the band
for side in (-1, 1):
    plate_edge = center + side * (center - bypass_span + overhang)
    reach = center + side * (center - bypass_span - 5.6)
    box("Metal5", plate_edge, overhang, reach, 12.5)
    for step in range(6):
        stack(reach + side * 0.9, 1.6 + 2.0 * step, "Metal1", "Metal5")

# INPUT COUPLER
coupler = pcell("rfcmim", w=7e-6, l=7e-6, wfeed=5e-6)
coupler_x, coupler_y = center - 3.5, ground_top + 12.6
place(coupler, coupler_x, coupler_y, rotation=3)

# BASE TAP
# The coupler's Metal5 feed comes down onto the base stack, and TopMetal2 leaves it to the
# left of the device for the base line.
base_via = stack(center, device_y + 3.0, "Metal1", "TopMetal2", columns=4, top_columns=2)
box("Metal5", center - 2.5, base_via.bottom + 0.3, center + 2.5, ground_top)
bline_x = 40.2
box("TopMetal2", bline_x, base_via.bottom, center + 1.0, base_via.top)
box("TopMetal2", bline_x, 0.0, bline_x + line_width, base_via.top)

# COLLECTOR TAP
collector_via = stack(center, device_y - 3.4, "Metal1", "TopMetal2", columns=4, top_columns=2)
box("TopMetal2", center - line_width / 2, 0.0, center + line_width / 2, collector_via.top)

# DAMPERS
damper = pcell("rppd", w=4e-6, l=0.6e-6, b=0)
damper_y = 29.5
for side in (-1, 1):
    def x(offset):
        return center + side * (center - offset)

    # turned on its side, terminals toward the bypass plate and the damping plate
    place(damper, x(41.2) + 0.3, damper_y, rotation=1)
    cold_terminal = x(40.62)
    damp_terminal = x(41.78)

    cold = stack(x(38.3), 31.5, "Metal1", "TopMetal1")
    damp = stack(x(44.0), 31.5, "Metal1", "TopMetal1")
    box("Metal1", cold.center().x, 31.2, cold_terminal, 31.8)
    box("Metal1", damp.center().x, 31.2, damp_terminal, 31.8)
    box("TopMetal1", x(bypass_span - 1.0), cold.bottom, cold.right if side < 0 else cold.left, cold.top)
    box("TopMetal1", damp.left, damp.bottom, damp.right, bypass_span + plate_inset + 0.4)

# BASE FEED
feed = pcell("rppd", w=1e-6, l=3.6e-6, b=0)
place(feed, 39.0, 24.0)
box("Metal1", 39.02, 27.73, 40.77, 28.03)
box("Metal1", 40.47, 27.73, 40.77, damper_y + 0.3)
box("Metal1", 39.02, 22.6, 39.98, 23.87)
for row in range(2):
    y = 22.8 + row * 0.41
    box("Via1", 39.405, y, 39.595, y + 0.19)
box("Metal2", 39.1, 0.0, 39.9, 23.5)

# PORTS
port("in", "TopMetal1", coupler_x + 1.0, coupler_y + 3.0, coupler_x + 6.0, coupler_y + 5.6)
port("out", "TopMetal2", center - line_width / 2, 0.0, center + line_width / 2, 2.0)
port("bline", "TopMetal2", bline_x, 0.0, bline_x + line_width, 2.0)
port("bcold", "TopMetal1", 10.0, 10.0, 12.0, 12.0)
port("ccold", "TopMetal1", width - 12.0, 10.0, width - 10.0, 12.0)
port("vb", "Metal2", 39.1, 0.0, 39.9, 1.0)
port("gnd", "Metal1", 41.5, 12.0, 44.0, 13.0)

# OUTPUT
out = globals().get("out", "build/gds/vband_gain_cell.gds")
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
print(f"{out}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")

png = globals().get("png")
if png:
    view = pya.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, 720, 600)
    print(f"{png}: {os.path.getsize(png)} bytes")
