# LMV quadrature core layout
import os
import sys

base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# take the device sizes from cells/lmv_core.sp
PAIR = {"w": "10u", "l": "0.13u", "ng": 4}
COUPLER = {"w": "3.2u", "l": "0.13u", "ng": 2}
GATE_CAP = 16.3
GATE_RES = 9.46
PHASE_RES = 11.2
RES_WIDTH = 0.5

# order the unit rows: pair common-centroid, coupling pair interdigitated, dummies at both ends
PAIR_ORDER = "DABBAABBAD"
COUPLER_ORDER = "DABABBABAD"
PAIR_PITCH = 3.0
COUPLER_PITCH = 2.0

# keep the tank ends of the phase resistors clear of the four crossing tracks at the centre
TANK_HEAD = 2.4

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lmv_core.gds"

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("lmv_core")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
layer = {name: ly.layer(*number) for name, number in LAYERS.items()}
text_layer = {"m1": ly.layer(8, 25), "m2": ly.layer(10, 25), "m3": ly.layer(30, 25),
              "m4": ly.layer(50, 25)}


def pcell(name, params):
    return ly.create_cell(name, "SG13_dev", params)


def box(name, u1, y1, u2, y2, side=1):
    x1, x2 = sorted((side * u1, side * u2))
    top.shapes(layer[name]).insert(pya.DBox(x1, min(y1, y2), x2, max(y1, y2)))


def place(cell, u0, y0, side=1, flip=False, rotate=False):
    # local (x, y) goes to (side * (u0 + x), y0 + (-y if flip else y))
    if rotate:
        trans = pya.DCplxTrans(1, 90, side < 0, side * u0, y0)
    else:
        mirror_x, mirror_y = side < 0, flip
        angle, mirror = {(False, False): (0, False), (True, False): (180, True),
                         (False, True): (0, True), (True, True): (180, False)}[(mirror_x, mirror_y)]
        trans = pya.DCplxTrans(1, angle, mirror, side * u0, y0)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def label(name, net, u, y, side=1):
    top.shapes(text_layer[name]).insert(pya.DText(net, side * u, y))


VIA = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"), "via4": ("m4", "m5")}


def via(name, u, y, side=1, pad=0.4):
    # draw one 0.19 um cut with square pads, wide enough for the minimum metal area
    lower, upper = VIA[name]
    box(name, u - 0.095, y - 0.095, u + 0.095, y + 0.095, side)
    for metal in (lower, upper):
        box(metal, u - pad / 2, y - pad / 2, u + pad / 2, y + pad / 2, side)


def stack(first, last, u, y, side=1):
    names = ["via1", "via2", "via3", "via4"]
    for name in names[names.index(first):names.index(last) + 1]:
        via(name, u, y, side)


def unit_shape(cell):
    # read the S/D strips and the fingers back from the PCell
    def boxes(name):
        region = pya.Region(cell.begin_shapes_rec(layer[name])).merged()
        return sorted((p.bbox().to_dtype(ly.dbu) for p in region.each()), key=lambda b: b.left)
    strips = boxes("m1")
    fingers = boxes("poly")
    width = boxes("activ")[0].height()
    return {"strips": strips, "fingers": fingers, "width": width,
            "length": boxes("activ")[0].width()}


def draw_row(side, cell, order, start, pitch, nets):
    """One row of units centred on y = 0; A gates below, B gates above."""
    shape = unit_shape(cell)
    half = shape["width"] / 2
    strips, fingers = shape["strips"], shape["fingers"]
    sources, drains = strips[0::2], strips[1::2]
    centre = (drains[0].center().x + drains[-1].center().x) / 2
    gate_y = half + 0.33
    tail_y = half - 0.25
    actives = [k for k, kind in enumerate(order) if kind != "D"]
    first, last = start + pitch * actives[0], start + pitch * actives[-1] + shape["length"]

    for k, kind in enumerate(order):
        u0 = start + pitch * k
        place(cell, u0, -half, side)

        # draw gate bars at both ends of every unit, so that A and B units stay alike
        for sign in (1, -1):
            box("poly", u0 + fingers[0].left, sign * (half + 0.13),
                u0 + fingers[-1].right, sign * (half + 0.53), side)
        gate_sign = {"A": -1, "B": 1, "D": 1}[kind]
        contacts = [(fingers[n].right + fingers[n + 1].left) / 2 for n in range(len(fingers) - 1)]
        for x in contacts:
            box("cont", u0 + x - 0.08, gate_sign * gate_y - 0.08, u0 + x + 0.08, gate_sign * gate_y + 0.08, side)
        strap = (min(contacts) - 0.17, max(contacts) + 0.17)
        box("m1", u0 + strap[0], gate_sign * (gate_y - 0.14), u0 + strap[1], gate_sign * (gate_y + 0.14), side)

        if kind == "D":
            # dummy: gate, drain and source tied to the substrate strip above
            box("m1", u0 + strips[0].left, half, u0 + strips[-1].right, nets["tie_y"] + 0.2, side)
            continue

        via("via1", u0 + centre, gate_sign * gate_y, side, pad=0.25)
        for strip in sources:
            x = strip.center().x
            for sign in (1, -1):
                box("via1", u0 + x - 0.095, sign * tail_y - 0.095, u0 + x + 0.095, sign * tail_y + 0.095, side)
                box("m1", u0 + x - 0.105, sign * tail_y - 0.145, u0 + x + 0.105, sign * tail_y + 0.145, side)
        for strip in drains:
            x = strip.center().x
            box("via1", u0 + x - 0.095, -0.095, u0 + x + 0.095, 0.095, side)
            box("m1", u0 + x - 0.105, -0.145, u0 + x + 0.105, 0.145, side)
        box("m2", u0 + drains[0].center().x - 0.25, -0.15, u0 + drains[-1].center().x + 0.25, 0.15, side)
        box("via2", u0 + centre - 0.095, -0.095, u0 + centre + 0.095, 0.095, side)

        # take the drains up to the upper tank bus for A and down to the lower one for B
        riser = 1 if kind == "A" else -1
        box("m3", u0 + centre - 0.2, -riser * 0.2, u0 + centre + 0.2, riser * (nets["bus_y"] + 0.25), side)
        via("via3", u0 + centre, riser * nets["bus_y"], side)

    # join the sources with two tail straps, tied at both ends of the active units
    for sign in (1, -1):
        box("m2", first - 0.5, sign * (tail_y - 0.15), last + 0.5, sign * (tail_y + 0.15), side)
    for u in (first - 0.5, last + 0.2):
        box("m2", u, -tail_y - 0.15, u + 0.3, tail_y + 0.15, side)
    label("m2", nets["tail"], first - 0.35, 0, side)

    # run the gate buses, B above and A below
    for sign in (1, -1):
        box("m2", start, sign * (gate_y - 0.15), start + pitch * (len(order) - 1) + shape["length"],
            sign * (gate_y + 0.15), side)
    return gate_y


def draw_cell(side, nets):
    pair = pcell("nmos", PAIR)
    coupler = pcell("nmos", COUPLER)
    pair_half = unit_shape(pair)["width"] / 2
    bus_y = pair_half + 1.85
    tie_y = pair_half + 1.05
    row_nets = {"bus_y": bus_y, "tie_y": tie_y}

    inner = TANK_HEAD + 0.28
    gate_head = inner + PHASE_RES + 0.28
    coupler_start = gate_head + 1.4
    coupler_end = coupler_start + COUPLER_PITCH * (len(COUPLER_ORDER) - 1) + unit_shape(coupler)["length"]
    pair_start = coupler_end + 1.7
    pair_end = pair_start + PAIR_PITCH * (len(PAIR_ORDER) - 1) + unit_shape(pair)["length"]
    res_u = pair_end + 1.2
    mim_u = res_u + 3.5

    coupler_gate_y = draw_row(side, coupler, COUPLER_ORDER, coupler_start, COUPLER_PITCH,
                              dict(row_nets, tail=nets["ctail"]))
    pair_gate_y = draw_row(side, pair, PAIR_ORDER, pair_start, PAIR_PITCH, dict(row_nets, tail=nets["tail"]))

    # run the tank buses over both rows to the capacitors
    for sign, net, start in ((1, nets["tp"], nets["bus_from"][0]), (-1, nets["tn"], nets["bus_from"][1])):
        box("m4", start, sign * (bus_y - 0.3), mim_u - 1.0, sign * (bus_y + 0.3), side)
        label("m4", net, mim_u - 3.0, sign * bus_y, side)

    # place the phase resistors in line with the coupling gate buses, tank end at the centre
    phase_res = pcell("rppd", {"w": "%gu" % RES_WIDTH, "l": "%gu" % PHASE_RES, "b": 0})
    for sign, gate in ((1, nets["kb"]), (-1, nets["ka"])):
        y = sign * coupler_gate_y
        place(phase_res, inner + PHASE_RES, y - RES_WIDTH / 2, side, rotate=True)
        via("via1", gate_head, y, side)
        box("m2", gate_head - 0.2, y - 0.15, coupler_start, y + 0.15, side)
        label("m2", gate, coupler_start - 0.7, y, side)
        via("via1", TANK_HEAD, y, side)

    # tie the substrate above and below both rows
    tap = pcell("ptap1", {"w": "%.2fu" % (pair_end - coupler_start + 1.4), "l": "0.4u"})
    for sign in (1, -1):
        place(tap, coupler_start - 0.9, sign * tie_y - 0.2, side)
    for u in (coupler_start - 0.8, coupler_end + 0.6, pair_end + 0.25):
        box("m1", u, -tie_y - 0.15, u + 0.4, tie_y + 0.15, side)

    # place the gate coupling capacitors, tank on the top plate and gate on the bottom plate
    cap = pcell("cmim", {"w": "%gu" % GATE_CAP, "l": "%gu" % GATE_CAP})
    gate_res = pcell("rppd", {"w": "%gu" % RES_WIDTH, "l": "%gu" % GATE_RES, "b": 0})
    for sign, gate in ((1, nets["gb"]), (-1, nets["ga"])):
        y = sign * pair_gate_y
        place(cap, mim_u + 0.6, sign * 1.1, side, flip=sign < 0)
        box("m5", mim_u - 2.0, sign * 0.5, mim_u + 0.1, sign * (pair_gate_y + 0.7), side)
        box("m2", pair_end, y - 0.15, mim_u - 0.8, y + 0.15, side)
        stack("via2", "via4", mim_u - 1.1, y, side)
        label("m2", gate, pair_end - 1.0, y, side)

        # bring the top plate down to the tank bus
        box("tm1", mim_u - 2.8, sign * (bus_y - 0.1), mim_u + 1.0, sign * (bus_y + 1.9), side)
        box("m5", mim_u - 2.8, sign * (bus_y - 0.3), mim_u - 1.0, sign * (bus_y + 1.9), side)
        box("m4", mim_u - 2.8, sign * (bus_y - 0.3), mim_u - 1.0, sign * (bus_y + 0.3), side)
        box("topvia1", mim_u - 2.11, sign * (bus_y + 0.69), mim_u - 1.69, sign * (bus_y + 1.11), side)
        for u in (mim_u - 2.4, mim_u - 1.9, mim_u - 1.4):
            box("via4", u - 0.095, sign * bus_y - 0.095, u + 0.095, sign * bus_y + 0.095, side)

        # bias the gate bus from vgp
        place(gate_res, res_u, sign * (pair_gate_y + 0.28), side, flip=sign < 0)
        via("via1", res_u + 0.25, y, side)
        far = sign * (pair_gate_y + 0.28 + GATE_RES + 0.28)
        via("via1", res_u + 0.25, far, side)
        via("via2", res_u + 0.25, far, side)
    far = pair_gate_y + 0.28 + GATE_RES + 0.28
    box("m3", res_u + 0.05, -far - 0.2, res_u + 0.45, far + 0.2, side)
    return {"coupler_start": coupler_start, "coupler_gate_y": coupler_gate_y,
            "res_u": res_u, "vgp_y": far, "bus_y": bus_y, "tie_y": tie_y}


# draw cell I on the left and cell Q as its mirror image
print("drawing cell I")
left = draw_cell(-1, {"tp": "tip", "tn": "tin", "ga": "gia", "gb": "gib", "ka": "kia", "kb": "kib",
                      "tail": "taili", "ctail": "ctaili", "bus_from": (0.4, 0.4)})
print("drawing cell Q")
right = draw_cell(1, {"tp": "tqp", "tn": "tqn", "ga": "gqa", "gb": "gqb", "ka": "kqa", "kb": "kqb",
                      "tail": "tailq", "ctail": "ctailq", "bus_from": (0.0, 1.4)})

label("m1", "vss", -left["coupler_start"], left["tie_y"])

# join vgp across the top
vgp_y = left["vgp_y"]
box("m3", -left["res_u"] - 0.45, vgp_y - 0.2, left["res_u"] + 0.45, vgp_y + 0.2)
label("m3", "vgp", 0, vgp_y)

# cross the tank feeds at the centre. Cell I feeds the cell Q resistors on its own side of
# the axis, and cell Q feeds the cell I resistors across it.
gate_y = left["coupler_gate_y"]
bus_y = left["bus_y"]
for sign in (1, -1):
    # drop tip and tin to Metal4 stubs that reach the cell Q resistors
    y = sign * gate_y
    via("via3", -0.6, sign * bus_y)
    box("m3", -0.8, y, -0.4, sign * (bus_y + 0.2))
    via("via3", -0.6, y)
    box("m4", -0.8, y - 0.2, TANK_HEAD + 0.2, y + 0.2)
    stack("via2", "via3", TANK_HEAD, y)

# run tqp down to the rkia end below and tqn up to the rkib end above
for track, sign in ((0.2, 1), (1.6, -1)):
    via("via3", track, sign * bus_y)
    box("m3", track - 0.2, sign * (bus_y + 0.2), track + 0.2, -sign * gate_y)
    via("via2", track, -sign * gate_y)
    box("m2", -TANK_HEAD - 0.2, -sign * gate_y - 0.15, track + 0.2, -sign * gate_y + 0.15)

# write the core
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print("wrote %s, %.1f x %.1f um" % (OUT, top.dbbox().width(), top.dbbox().height()))
