# ==============================================================================
# niscal_core.py  Drawn core: LNA, varactor and peak detector
# ==============================================================================

import math
import os
import struct
import sys
import zlib
from pathlib import Path

KLAYOUT_TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [str(KLAYOUT_TECH / "python"),
                str(KLAYOUT_TECH / "python/pycell4klayout-api/source/python")]

import klayout.db as db            # noqa: E402
import klayout.lay as lay          # noqa: E402
import sg13g2_pycell_lib           # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/niscal_core.gds"
PNG = ROOT / "doc/niscal_core_layout.png"

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Taken from circuits/lna.sp, varactor.sp and peakdet.sp, in um. A MOS has w,
# l, ng and a count of parallel units (the schematic's m), an rppd has w, l and
# bends, and a MIM has its side. The sample path (ISN, ISP, RS, SN, SP, CP) is
# the track path mirrored, so the track path's entries serve both.

VARACTOR_FINGERS = 20

SIZES = {
    # lna
    "M1":   dict(w=20.0,  l=0.13, ng=2, count=10),
    "M2":   dict(w=128.0, l=0.13, ng=4),
    "Rb":   dict(w=0.5,   l=9.75, b=0),
    "RL":   dict(w=4.0,   l=4.35, b=0),
    "Cdc":  dict(side=74.8),
    "Cdec": dict(side=60.0),
    # varactor
    "Mv":   dict(w=12.0,  l=0.24, ng=2, count=VARACTOR_FINGERS // 2),
    "Rv":   dict(w=0.5,   l=4.8,  b=3),
    "Cc":   dict(side=math.sqrt(VARACTOR_FINGERS * 135.0)),
    "Cb":   dict(side=math.sqrt(VARACTOR_FINGERS * 120.0)),
    # peakdet
    "MF":   dict(w=8.0,   l=0.35, ng=4),
    "ML":   dict(w=1.0,   l=1.0,  ng=1),
    "MEN":  dict(w=2.0,   l=0.13, ng=1),
    "CF":   dict(side=20.0),
    "ITN":  dict(w=0.5,   l=0.13, ng=1),
    "ITP":  dict(w=1.0,   l=0.13, ng=1),
    "RT":   dict(w=1.0,   l=8.0,  b=0),
    "TN":   dict(w=1.0,   l=0.5,  ng=1),
    "TP":   dict(w=4.0,   l=0.13, ng=4),
    "CH":   dict(side=20.0),
}

# ------------------------------------------------------------------------------
# Layers and spacings
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "MIM": (36, 0),
    "PolyRes": (128, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}

CONT, CONT_SPACE = 0.16, 0.18
VIA, VIA_SPACE = 0.19, 0.22
BAR = 0.36                       # default bar of a transistor unit
GAP = 0.40                       # gap between the bars of a unit
TAP = 1.0                        # ptap1 and ntap1 width
PLATE = 0.6                      # Metal5 bottom plate beyond the MIM
RAIL = 2.0
STRIP, STRIP_GAP = 20.0, 0.6     # Metal4 wider than 30 um needs slits

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("niscal_core")

# ==============================================================================
# Helpers
# ==============================================================================


def um(value):
    return f"{value:.4f}u"


def rect(cell, layer, x0, y0, x1, y1):
    cell.shapes(ly.layer(*LAYERS[layer])).insert(
        db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def place(cell, child, x=0.0, y=0.0, rot=0, mirror=False, count=1, pitch=(0.0, 0.0)):
    trans = db.DCplxTrans(1.0, rot, mirror, x, y)
    if count == 1:
        cell.insert(db.DCellInstArray(child.cell_index(), trans))
    else:
        cell.insert(db.DCellInstArray(child.cell_index(), trans,
                                      db.DVector(*pitch), db.DVector(0, 0), count, 1))


def pcell(kind, **params):
    return ly.create_cell(kind, "SG13_dev", params)


def via(cell, x, y, bottom, top_layer, cols=2, rows=2):
    stack = pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=cols, vn_rows=rows,
                  vt1_columns=max(1, cols // 2), vt1_rows=max(1, rows // 2))
    place(cell, stack, x, y)


def via1_fill(cell, box, margin=0.1, end=None):
    """Via1 cuts filling the overlap of a Metal1 and a Metal2 box."""
    pitch = VIA + VIA_SPACE
    end = margin if end is None else end
    cols = int((box.width() - 2 * margin + VIA_SPACE) / pitch)
    rows = int((box.height() - 2 * end + VIA_SPACE) / pitch)
    x0 = box.center().x - (cols * pitch - VIA_SPACE) / 2
    y0 = box.center().y - (rows * pitch - VIA_SPACE) / 2
    for i in range(cols):
        for j in range(rows):
            rect(cell, "Via1", x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + VIA, y0 + j * pitch + VIA)


def label(name, layer, x, y, size=0.3):
    number = LAYERS[layer][0]
    half = size / 2
    top.shapes(ly.layer(number, 2)).insert(db.DBox(x - half, y - half, x + half, y + half))
    top.shapes(ly.layer(number, 25)).insert(db.DText(name, db.DTrans(x, y)))


def boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[layer]))).merged()
    return sorted((poly.bbox().to_dtype(ly.dbu) for poly in region.each()), key=lambda b: b.left)


def moved(box, x, y, mirror=False):
    if mirror:
        return db.DBox(box.left + x, y - box.top, box.right + x, y - box.bottom)
    return box.moved(x, y)


def tap(cell, kind, x0, y0, x1, y1):
    place(cell, pcell(kind, w=um(x1 - x0), l=um(y1 - y0)), x0, y0)
    return db.DBox(x0, y0, x1, y1)


def mim(cell, side, x, y):
    """cap_cmim by its MIM corner, side on the 10 nm grid; returns the MIM box."""
    side = round(side, 2)
    place(cell, pcell("cmim", w=um(side), l=um(side)), x, y)
    return db.DBox(x, y, x + side, y + side)


def rppd(cell, size, x, y, rot=0):
    """rppd by its body origin; returns its two Metal1 ends."""
    device = pcell("rppd", w=um(size["w"]), l=um(size["l"]), b=str(size["b"]))
    place(cell, device, x, y, rot)
    trans = db.DCplxTrans(1.0, rot, False, x, y)
    return [trans * box for box in boxes(device, "Metal1")]


# ------------------------------------------------------------------------------
# Transistor unit
# ------------------------------------------------------------------------------
# One PCell with its own straps. The poly fingers are joined by a bar on top
# and contacted to a Metal1 gate bar. The even diffusion strips go down to a
# Metal1 bar, and the odd ones go up through Via1 to a Metal2 bar above the gate.
# Every bar spans the unit's pitch, so units placed side by side form buses.
# A tied unit (the varactor) takes every strip down.

def mos_unit(name, kind, size, tie=False, bar=BAR):
    unit = ly.create_cell(name)
    device = pcell(kind, w=um(size["w"]), l=um(size["l"]), ng=str(size["ng"]))
    place(unit, device)
    active = boxes(device, "Activ")[0]
    finger = active.height()
    strips = [b for b in boxes(device, "Metal1") if abs(b.height() - finger) < 1e-3]
    gates = boxes(device, "GatPoly")
    x0, x1 = active.left - 0.3, active.right + 0.3

    # gate bar
    middle = (gates[0].left + gates[-1].right) / 2
    poly_x0, poly_x1 = min(gates[0].left, middle - 0.15), max(gates[-1].right, middle + 0.15)
    poly_y0 = finger + 0.18
    rect(unit, "GatPoly", poly_x0, poly_y0, poly_x1, poly_y0 + BAR)
    count = max(1, int((poly_x1 - poly_x0 - 0.14 + CONT_SPACE) / (CONT + CONT_SPACE)))
    start = middle - (count * CONT + (count - 1) * CONT_SPACE) / 2
    cont_y = poly_y0 + (BAR - CONT) / 2
    for k in range(count):
        cx = start + k * (CONT + CONT_SPACE)
        rect(unit, "Cont", cx, cont_y, cx + CONT, cont_y + CONT)
    gate = db.DBox(x0, cont_y - 0.05, x1, cont_y + CONT + 0.05)
    rect(unit, "Metal1", gate.left, gate.bottom, gate.right, gate.top)

    # even strips down
    low = db.DBox(x0, -0.18 - GAP - bar, x1, -0.18 - GAP)
    rect(unit, "Metal1", low.left, low.bottom, low.right, low.top)
    for k, strip in enumerate(strips):
        if k % 2 == 0 or tie:
            rect(unit, "Metal1", strip.left, low.top, strip.right, 0.0)

    # odd strips up
    high = db.DBox(x0, gate.top + GAP, x1, gate.top + GAP + bar)
    if not tie:
        rect(unit, "Metal2", high.left, high.bottom, high.right, high.top)
        for strip in strips[1::2]:
            cx = strip.center().x
            rect(unit, "Metal1", cx - 0.105, 0.0, cx + 0.105, finger)
            rect(unit, "Metal2", cx - 0.12, 0.0, cx + 0.12, high.top)
            via1_fill(unit, db.DBox(cx - 0.105, 0.0, cx + 0.105, finger), margin=0.0, end=0.05)
    return unit, dict(gate=gate, low=low, high=high, x0=x0, x1=x1, width=x1 - x0,
                      finger=finger, middle=(x0 + x1) / 2)


# ==============================================================================
# Row A: C_dc, LNA column, C_c, varactor and C_b
# ==============================================================================

# ------------------------------------------------------------------------------
# C_dc and its shield
# ------------------------------------------------------------------------------
# The schematic puts C_dc's top plate on in, so its Metal5 bottom plate is the
# gate node. A slotted Metal4 plate on in is drawn under it, so the plate's
# substrate capacitance falls on in and the gate node sees the shield across
# C_dc instead.

cdc = mim(top, SIZES["Cdc"]["side"], 6.0, 0.0)
shield = db.DBox(cdc.left - 5.0, cdc.bottom - PLATE - 3.0, cdc.right + PLATE + 1.0, cdc.top + PLATE + 3.0)
rect(top, "Metal4", shield.left, shield.bottom, shield.left + 4.0, shield.top)
y = shield.bottom
while y < shield.top - 1.0:
    rect(top, "Metal4", shield.left, y, shield.right, min(y + STRIP, shield.top))
    y += STRIP + STRIP_GAP

# in down to the shield
in_y = cdc.center().y
rect(top, "TopMetal1", shield.left, in_y - 4.0, cdc.left + 2.0, in_y + 4.0)
rect(top, "Metal5", shield.left, in_y - 4.0, cdc.left - PLATE - 1.5, in_y + 4.0)
for k in range(3):
    via(top, shield.left + 1.2, in_y - 2.4 + 2.4 * k, "Metal4", "TopMetal1")
label("in", "TopMetal1", shield.left + 1.5, in_y, 1.0)

# ------------------------------------------------------------------------------
# LNA column
# ------------------------------------------------------------------------------
# M1 is one array of its two-finger units, gate bus on top and fed from the left
# end next to C_dc. The cascode stands on M1's drain bus, and R_L on the
# cascode's drain bus.

m1_unit, m1 = mos_unit("M1_unit", "nmos", SIZES["M1"], bar=1.0)
m2_unit, m2 = mos_unit("M2_unit", "nmos", SIZES["M2"], bar=1.0)

column_x = cdc.right + PLATE + 3.0
array_x = column_x + 3.0 - m1["x0"]
array_y = 4.5
array_right = array_x + m1["x0"] + SIZES["M1"]["count"] * m1["width"]
place(top, m1_unit, array_x, array_y, count=SIZES["M1"]["count"], pitch=(m1["width"], 0.0))

# gate bus and feed up to Metal5
gate_bus = moved(m1["gate"], 0.0, array_y)
rect(top, "Metal1", column_x, gate_bus.bottom, array_right, gate_bus.top)
gate_feed = db.DBox(column_x - 1.5, gate_bus.bottom - 1.2, column_x + 1.2, gate_bus.top)
rect(top, "Metal1", gate_feed.left, gate_feed.bottom, gate_feed.right, gate_feed.top)
for k in range(2):
    via(top, gate_feed.left + 0.6 + 1.2 * k, gate_feed.center().y, "Metal1", "Metal5")
rect(top, "Metal5", cdc.right, gate_feed.bottom - 0.6, gate_feed.right, gate_feed.top + 0.6)

# source bus
src_bus = db.DBox(column_x + 1.5, array_y + m1["low"].bottom, array_right, array_y + m1["low"].top)
rect(top, "Metal1", src_bus.left, src_bus.bottom, src_bus.right, src_bus.top)
label("src", "Metal1", src_bus.center().x, src_bus.center().y)

# cascode on the d1 bus
m2_x = (array_x + m1["x0"] + array_right) / 2 - m2["middle"]
m2_y = array_y + m1["high"].bottom - m2["low"].bottom
place(top, m2_unit, m2_x, m2_y)
via1_fill(top, db.DBox(m2_x + m2["x0"], array_y + m1["high"].bottom, m2_x + m2["x1"], array_y + m1["high"].top))
m2_top = m2_y + m2["finger"]

# cascode gate to vdd
m2_gate = moved(m2["gate"], m2_x, m2_y)
vdd_feeds = [m2_gate.left - 0.9]
rect(top, "Metal1", vdd_feeds[0] - 0.3, m2_gate.bottom, m2_gate.left, m2_gate.top)
via(top, vdd_feeds[0], m2_gate.center().y, "Metal1", "Metal2")
feed_tops = [m2_gate.center().y]

# R_L from the out bar to vdd
out_bar = moved(m2["high"], m2_x, m2_y)
rl_low, rl_high = sorted(rppd(top, SIZES["RL"], out_bar.right + 3.0, out_bar.center().y + 0.28),
                         key=lambda b: b.bottom)
rect(top, "Metal2", out_bar.left, out_bar.bottom, rl_low.right, out_bar.top)
via1_fill(top, rl_low, margin=0.05)
via(top, rl_high.center().x, rl_high.center().y, "Metal1", "Metal2", 4, 1)
vdd_feeds.append(rl_high.center().x)
feed_tops.append(rl_high.center().y)
label("out", "Metal2", out_bar.right + 2.4, out_bar.center().y)

# R_b from the gate feed up to vbias
rb_low, rb_high = sorted(rppd(top, SIZES["Rb"], column_x - 0.25, gate_bus.top + 1.0), key=lambda b: b.bottom)
rect(top, "Metal1", rb_low.left, gate_feed.top - 0.1, rb_low.right, rb_low.top)
label("vbias", "Metal1", rb_high.center().x, rb_high.center().y, 0.2)

# substrate ties
array_tie = tap(top, "ptap1", src_bus.left, src_bus.bottom - 1.5, array_right, src_bus.bottom - 0.5)
cascode_tie = tap(top, "ptap1", m2_x + m2["x0"] - 2.6, m2_y + 0.5, m2_x + m2["x0"] - 2.6 + TAP, m2_top - 0.5)

# ------------------------------------------------------------------------------
# C_c and the gate strap
# ------------------------------------------------------------------------------

cc = mim(top, SIZES["Cc"]["side"], array_right + PLATE + 3.0, 0.0)
strap_y = gate_feed.center().y
via(top, cdc.right + 3.3, strap_y, "Metal5", "TopMetal1")
rect(top, "TopMetal1", cdc.right + 2.0, strap_y - 1.05, cc.left + 2.0, strap_y + 1.05)
label("gate", "TopMetal1", (cdc.right + cc.left) / 2, strap_y, 0.8)

# ------------------------------------------------------------------------------
# Varactor array and R_v
# ------------------------------------------------------------------------------
# The unit is turned so that its gate bar faces C_c. The gate bars stack into
# the vg bus on C_c's plate, and the tied diffusion bars into the vtune bus.

mv_unit, mv = mos_unit("Mv_unit", "nmos", SIZES["Mv"], tie=True)
mv_x = cc.right + PLATE + 2.5 + mv["gate"].top
mv_y0 = cc.top - 3.0 - SIZES["Mv"]["count"] * mv["width"]
mv_y1 = cc.top - 3.0
place(top, mv_unit, mv_x, mv_y0 - mv["x0"], rot=90, count=SIZES["Mv"]["count"], pitch=(0.0, mv["width"]))

# vg bus onto C_c's bottom plate
vg_bus = db.DBox(mv_x - mv["gate"].top - 0.6, mv_y0, mv_x - mv["gate"].bottom, mv_y1)
rect(top, "Metal1", vg_bus.left, vg_bus.bottom, vg_bus.right, vg_bus.top)
rect(top, "Metal5", cc.right, vg_bus.bottom, vg_bus.right, vg_bus.top)
y = vg_bus.bottom + 1.0
while y < vg_bus.top - 0.5:
    via(top, vg_bus.center().x, y, "Metal1", "Metal5")
    y += 2.0

# vtune bus and the varactor's substrate tie
vtune_bus = db.DBox(mv_x - mv["low"].top, mv_y0, mv_x - mv["low"].bottom + 0.5, mv_y1)
rect(top, "Metal1", vtune_bus.left, vtune_bus.bottom, vtune_bus.right, vtune_bus.top)
varactor_tie = tap(top, "ptap1", vtune_bus.right + 0.6, mv_y0, vtune_bus.right + 0.6 + TAP, mv_y1)

# R_v turned over, both ends on top
rv_x = varactor_tie.right + 0.7 + 2.74
rv_vg, rv_vdd = sorted(rppd(top, SIZES["Rv"], rv_x, mv_y1 + 0.5, rot=180), key=lambda b: b.left)
via(top, rv_vg.center().x, rv_vg.center().y, "Metal1", "Metal2", 1, 2)
rect(top, "Metal1", vg_bus.left, vg_bus.top, vg_bus.left + 0.6, rv_vg.top)
via(top, vg_bus.left + 0.3, rv_vg.center().y, "Metal1", "Metal2")
rect(top, "Metal2", vg_bus.left + 0.1, rv_vg.center().y - 0.2, rv_vg.center().x, rv_vg.center().y + 0.2)
via(top, rv_vdd.center().x, rv_vdd.center().y, "Metal1", "Metal2")
vdd_feeds.append(rv_vdd.center().x)
feed_tops.append(rv_vdd.center().y)

# ------------------------------------------------------------------------------
# C_b
# ------------------------------------------------------------------------------
# vtune reaches C_b's top plate on Metal4 and a Metal5 island off its plate.

cb = mim(top, SIZES["Cb"]["side"], rv_x + 6.2, 0.0)
vtune_y = min((mv_y0 + mv_y1) / 2, cb.top - 2.0)
island = db.DBox(cb.left - PLATE - 3.6, vtune_y - 1.2, cb.left - PLATE - 1.2, vtune_y + 1.2)
rect(top, "Metal5", island.left, island.bottom, island.right, island.top)
via(top, island.center().x, vtune_y, "Metal4", "TopMetal1")
rect(top, "TopMetal1", island.left, vtune_y - 1.2, cb.left + 2.0, vtune_y + 1.2)
via(top, vtune_bus.center().x, vtune_y, "Metal1", "Metal4")
rect(top, "Metal4", vtune_bus.left, vtune_y - 0.4, island.right, vtune_y + 0.4)
label("vtune", "Metal4", vtune_bus.right + 2.0, vtune_y, 0.4)

# ------------------------------------------------------------------------------
# Bottom vss rail
# ------------------------------------------------------------------------------

vss_rail = db.DBox(column_x - 2.0, -4.5, cb.right + PLATE, -2.5)
rect(top, "Metal1", vss_rail.left, vss_rail.bottom, vss_rail.right, vss_rail.top)
tap(top, "ptap1", vss_rail.left, vss_rail.bottom + 0.5, vss_rail.right, vss_rail.top - 0.5)
for x in (array_tie.left + 0.5, array_tie.right - 0.5):
    rect(top, "Metal1", x - 0.5, vss_rail.top, x + 0.5, array_tie.top)
rect(top, "Metal5", cb.left, vss_rail.bottom, cb.right, cb.bottom)
x = cb.left + 2.0
while x < cb.right - 1.0:
    via(top, x, vss_rail.center().y, "Metal1", "Metal5")
    x += 4.0

# ==============================================================================
# Supply channel
# ==============================================================================
# Feeds keep their rail's layer, vss on Metal3 and vdd on Metal2, so that a
# feed from either row can cross the other rail.

row_a = top.dbbox()
core_left, core_right = row_a.left, row_a.right + 1.0
vss_main = db.DBox(core_left, row_a.top + 1.0, core_right, row_a.top + 1.0 + RAIL)
vdd_main = db.DBox(core_left, vss_main.top + 0.8, core_right, vss_main.top + 0.8 + RAIL)
rect(top, "Metal3", vss_main.left, vss_main.bottom, vss_main.right, vss_main.top)
rect(top, "Metal2", vdd_main.left, vdd_main.bottom, vdd_main.right, vdd_main.top)
label("vss", "Metal3", core_left + 1.0, vss_main.center().y, 1.0)
label("vdd", "Metal2", core_left + 1.0, vdd_main.center().y, 1.0)
row_b = vdd_main.top + 2.0

# row A feeds
for x, y in zip(vdd_feeds, feed_tops):
    rect(top, "Metal2", x - 0.3, y, x + 0.3, vdd_main.top)
for tie in (cascode_tie, varactor_tie):
    x = tie.center().x
    rect(top, "Metal3", x - 0.3, vss_rail.bottom, x + 0.3, vss_main.top)
    via(top, x, vss_rail.center().y, "Metal1", "Metal3")
    y = tie.bottom + 1.0
    while y <= tie.top - 1.0:
        via(top, x, y, "Metal1", "Metal3")
        y += 5.0

# ==============================================================================
# Row B: detector and supply decoupling
# ==============================================================================

# ------------------------------------------------------------------------------
# Detector units and levels
# ------------------------------------------------------------------------------
# The follower is mirrored, so its drain bar lies next to the vdd rail and its
# source bar, the fol bar, meets the load's. The enable switch is mirrored onto
# the load's drain bar. Both paths take fol at the fol bar's level.

follower, mf = mos_unit("MF_unit", "nmos", SIZES["MF"])
load, ml = mos_unit("ML_unit", "nmos", SIZES["ML"])
enable, men = mos_unit("MEN_unit", "nmos", SIZES["MEN"])
pass_n, tn = mos_unit("TN_unit", "nmos", SIZES["TN"])
pass_p, tp = mos_unit("TP_unit", "pmos", SIZES["TP"])
inv_n, itn = mos_unit("ITN_unit", "nmos", SIZES["ITN"])
inv_p, itp = mos_unit("ITP_unit", "pmos", SIZES["ITP"])

mf_y = 0.5 + mf["high"].top
fol_y = mf_y - mf["low"].center().y
centre_half = max(mf["width"], ml["width"], men["width"]) / 2

# ------------------------------------------------------------------------------
# Detector path
# ------------------------------------------------------------------------------
# One cell holds the track path, its axis at x = 0 and its foot at row B's
# bottom. The sample path is the same cell mirrored about the axis, so that
# hold and prev see equal parasitics.

path = ly.create_cell("detector_path")

# rppd from fol up to the switches
rt_fol, rt_head = sorted(rppd(path, SIZES["RT"], -centre_half - 12.0, fol_y + 0.28), key=lambda b: b.bottom)
rect(path, "Metal1", rt_fol.left, rt_fol.bottom, 0.0, rt_fol.top)

# switches at the rppd's head
switch_y = rt_head.center().y - tn["low"].center().y
tn_x = rt_head.left - 1.5 - tn["x1"]
tp_x = tn_x + tn["x0"] - 2.1 - tp["x1"]
place(path, pass_n, tn_x, switch_y)
place(path, pass_p, tp_x, switch_y)
tn_low, tp_low = moved(tn["low"], tn_x, switch_y), moved(tp["low"], tp_x, switch_y)
tn_gate, tp_gate = moved(tn["gate"], tn_x, switch_y), moved(tp["gate"], tp_x, switch_y)
tn_high, tp_high = moved(tn["high"], tn_x, switch_y), moved(tp["high"], tp_x, switch_y)
rect(path, "Metal1", tn_low.right, rt_head.bottom, rt_head.right, rt_head.top)
rect(path, "Metal1", tp_low.right, tn_low.bottom, tn_low.left, tn_low.top)
rect(path, "Metal2", tp_high.right, tn_high.bottom, tn_high.left, tn_high.top)

# inverter under the switches
itp_x = tp_high.right - 0.3 - itp["x1"]
itp_y = tn_low.bottom - 1.0 - itp["high"].top
itn_x = itp_x + itp["x1"] + 2.0 - itn["x0"]
itn_y = itp_y + itp["gate"].bottom - itn["gate"].bottom
place(path, inv_p, itp_x, itp_y)
place(path, inv_n, itn_x, itn_y)
itp_gate, itn_gate = moved(itp["gate"], itp_x, itp_y), moved(itn["gate"], itn_x, itn_y)
itp_high, itn_high = moved(itp["high"], itp_x, itp_y), moved(itn["high"], itn_x, itn_y)
itp_low, itn_low = moved(itp["low"], itp_x, itp_y), moved(itn["low"], itn_x, itn_y)
rect(path, "Metal1", itp_gate.right, itp_gate.bottom, itn_gate.left, itp_gate.top)
rect(path, "Metal2", itp_high.right, itp_high.bottom, itn_high.left, itp_high.top)

# track to both gate bars
track_x = tn_gate.left - 0.6
rect(path, "Metal1", track_x - 0.35, tn_gate.bottom, tn_gate.left, tn_gate.top)
via(path, track_x, tn_gate.center().y, "Metal1", "Metal3", 3, 1)
via(path, track_x, itp_gate.center().y, "Metal1", "Metal3", 3, 1)
rect(path, "Metal1", itn_gate.left, itn_gate.bottom, track_x + 0.35, itn_gate.top)
rect(path, "Metal3", track_x - 0.3, 0.0, track_x + 0.3, tn_gate.center().y + 0.1)

# track_b up to the pMOS switch
track_b_x = tp_gate.right + 0.3
rect(path, "Metal1", tp_gate.right, tp_gate.bottom, track_b_x + 0.2, tp_gate.top)
rect(path, "Metal2", track_b_x - 0.2, itp_high.bottom, track_b_x + 0.2, tp_gate.top + 0.02)
rect(path, "Via1", track_b_x - VIA / 2, tp_gate.center().y - VIA / 2,
     track_b_x + VIA / 2, tp_gate.center().y + VIA / 2)

# well, taps and inverter supplies
nwell = db.DBox(tp_low.left - 2.2, itp_low.bottom - 1.9, track_b_x + 0.5, tp_high.bottom)
rect(path, "NWell", nwell.left, nwell.bottom, nwell.right, nwell.top)
ntap = tap(path, "ntap1", nwell.left + 0.4, itp_low.bottom - 1.4, itp_low.right, itp_low.bottom - 0.4)
rect(path, "Metal1", itp_low.left, ntap.top - 0.2, itp_low.right, itp_low.bottom)
path_vdd = ntap.left + 0.6
via(path, path_vdd, ntap.center().y, "Metal1", "Metal2")
rect(path, "Metal2", path_vdd - 0.3, 0.0, path_vdd + 0.3, ntap.center().y)
ptap = tap(path, "ptap1", itn_low.left, itn_low.bottom - 2.0, tn_low.right, itn_low.bottom - 1.0)
rect(path, "Metal1", itn_low.left, ptap.top - 0.2, itn_low.right, itn_low.bottom)
path_vss = ptap.right - 0.6
via(path, path_vss, ptap.center().y, "Metal1", "Metal3")
rect(path, "Metal3", path_vss - 0.3, 0.0, path_vss + 0.3, ptap.center().y)

# C_H and its plates
ch = mim(path, SIZES["CH"]["side"], nwell.left - 1.5 - PLATE - SIZES["CH"]["side"], 3.0)
hold_y = tp_high.center().y
hold_x = ch.right + PLATE + 1.1
rect(path, "Metal2", hold_x - 0.4, tp_high.bottom, tp_high.left, tp_high.top)
rect(path, "Metal5", hold_x - 0.8, hold_y - 0.8, hold_x + 0.8, hold_y + 0.8)
via(path, hold_x, hold_y, "Metal2", "TopMetal1")
rect(path, "TopMetal1", ch.right - 4.0, min(hold_y - 0.9, ch.top - 4.0), hold_x + 0.9, hold_y + 0.9)
ch_vss = ch.left + 3.5
rect(path, "Metal5", ch_vss - 1.5, 0.3, ch_vss + 1.5, ch.bottom)
via(path, ch_vss, 1.2, "Metal3", "Metal5")
rect(path, "Metal3", ch_vss - 0.4, 0.0, ch_vss + 0.4, 1.2)

# ------------------------------------------------------------------------------
# Detector centre
# ------------------------------------------------------------------------------

axis = out_bar.right + 1.2 - 0.8 - mf["width"] / 2
mf_y += row_b
ml_y = mf_y - mf["low"].top - ml["low"].bottom
men_y = ml_y + ml["high"].bottom + men["high"].top
mf_x, ml_x, men_x = axis - mf["middle"], axis - ml["middle"], axis - men["middle"]
place(top, follower, mf_x, mf_y, mirror=True)
place(top, load, ml_x, ml_y)
place(top, enable, men_x, men_y, mirror=True)
mf_high, mf_gate = moved(mf["high"], mf_x, mf_y, True), moved(mf["gate"], mf_x, mf_y, True)
ml_gate = moved(ml["gate"], ml_x, ml_y)
men_gate, men_low = moved(men["gate"], men_x, men_y, True), moved(men["low"], men_x, men_y, True)
rect(top, "Metal2", mf_high.left, vdd_main.top - 0.5, mf_high.right, mf_high.top)

# out from the cascode on Metal4
out_x = mf_gate.right + 0.8
rect(top, "Metal1", mf_gate.right - 0.1, mf_gate.bottom, out_x + 0.35, mf_gate.top)
via(top, out_x, mf_gate.center().y, "Metal1", "Metal4", 3, 1)
via(top, out_x, out_bar.center().y, "Metal2", "Metal4", 3, 1)
rect(top, "Metal4", out_x - 0.3, out_bar.center().y, out_x + 0.3, mf_gate.center().y)

# bias and enable gates
rect(top, "Metal1", axis - centre_half - 1.1, ml_gate.bottom, ml_gate.left + 0.1, ml_gate.top)
label("det_bias", "Metal1", axis - centre_half - 0.8, ml_gate.center().y, 0.2)
rect(top, "Metal1", men_gate.right - 0.1, men_gate.bottom, axis + centre_half + 1.1, men_gate.top)
label("en", "Metal1", axis + centre_half + 0.8, men_gate.center().y, 0.2)

# tie row, vss and C_F's bottom plate
centre_vss = axis - centre_half - 1.1
centre_tie = tap(top, "ptap1", centre_vss - 1.0, men_low.top + 0.5, axis + centre_half + 2.0, men_low.top + 1.5)
rect(top, "Metal1", men_low.left, men_low.bottom, men_low.right, centre_tie.bottom + 0.2)
cf = mim(top, SIZES["CF"]["side"], axis - SIZES["CF"]["side"] / 2, centre_tie.top + 1.5)
via(top, centre_vss, centre_tie.center().y, "Metal1", "Metal5")
rect(top, "Metal5", centre_vss - 0.5, centre_tie.center().y - 0.5, centre_vss + 0.5, cf.bottom)
rect(top, "Metal3", centre_vss - 0.3, vss_main.bottom, centre_vss + 0.3, centre_tie.center().y)

# C_F's top plate down to the fol bar
fol_x = axis + centre_half + 4.0
rect(top, "Metal1", fol_x - 0.3, row_b + fol_y, fol_x + 0.3, centre_tie.top)
rect(top, "Metal5", fol_x - 0.9, centre_tie.top - 1.3, fol_x + 0.9, cf.bottom - PLATE - 0.6)
via(top, fol_x, centre_tie.top - 0.4, "Metal1", "TopMetal1")
rect(top, "TopMetal1", fol_x - 1.1, centre_tie.top - 1.3, fol_x + 1.1, cf.bottom + 3.0)

# ------------------------------------------------------------------------------
# Both paths
# ------------------------------------------------------------------------------

place(top, path, axis, row_b)
place(top, path, axis, row_b, rot=180, mirror=True)
for side, control, held in ((1, "track", "hold"), (-1, "sample", "prev")):
    label(control, "Metal3", axis + side * track_x, row_b + 1.0)
    label(held, "Metal2", axis + side * (tp_high.left - 0.5), row_b + hold_y)
    for x in (path_vss, ch_vss):
        rect(top, "Metal3", axis + side * x - 0.3, vss_main.bottom, axis + side * x + 0.3, row_b)
    rect(top, "Metal2", axis + side * path_vdd - 0.3, vdd_main.bottom, axis + side * path_vdd + 0.3, row_b)

# ------------------------------------------------------------------------------
# Supply decoupling
# ------------------------------------------------------------------------------

cdec = mim(top, SIZES["Cdec"]["side"], core_right - 6.0 - SIZES["Cdec"]["side"], row_b + PLATE)
rect(top, "Metal5", cdec.left, vss_main.bottom, cdec.right, cdec.bottom)
x = cdec.left + 2.0
while x < cdec.right - 1.0:
    via(top, x, vss_main.center().y, "Metal3", "Metal5", 3, 3)
    x += 4.0
cdec_island = db.DBox(cdec.right + PLATE + 1.0, vdd_main.bottom, cdec.right + PLATE + 4.0, cdec.bottom + 3.0)
rect(top, "Metal5", cdec_island.left, cdec_island.bottom, cdec_island.right, cdec_island.top)
via(top, cdec_island.center().x, vdd_main.center().y, "Metal2", "Metal5", 3, 3)
via(top, cdec_island.center().x, cdec_island.top - 1.2, "Metal5", "TopMetal1")
rect(top, "TopMetal1", cdec.right - 3.0, cdec_island.top - 2.4, cdec_island.right, cdec_island.top)

# ==============================================================================
# Output
# ==============================================================================

GDS.parent.mkdir(parents=True, exist_ok=True)
ly.write(str(GDS))
print(f"wrote {GDS.relative_to(ROOT)}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

# picture of the main layers
shown = {LAYERS[name] for name in ("Activ", "GatPoly", "NWell", "MIM", "PolyRes", "Metal1",
                                   "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")}
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(GDS), True)
view.load_layer_props(str(KLAYOUT_TECH / "tech/sg13g2.lyp"))
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in shown
view.max_hier()
view.zoom_fit()
view.save_image(str(PNG), 1000, 620)

# generator named in a tEXt chunk
chunk = b"tEXt" + b"Software\0" + b"layout/niscal_core.py"
image = PNG.read_bytes()
PNG.write_bytes(image[:33] + struct.pack(">I", len(chunk) - 4) + chunk
                + struct.pack(">I", zlib.crc32(chunk)) + image[33:])
print(f"wrote {PNG.relative_to(ROOT)}")
