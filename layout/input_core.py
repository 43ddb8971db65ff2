# Input core layout
import pya

UNITS = 48
ROW_UNITS = UNITS // 2
ROW_PITCH = 8.0
UNIT_PITCH = 6.7
STAGE_PITCH = 64.0
TAP_PITCH = 32.0
TOP = 512.0
CHANNEL_INNER = -59.0
TRACK_PITCH = 1.6
STAGE_ORIGIN_X = -264.0

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("input_core")

LAYERS = {"M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67, "TM1": 126, "V1": 19, "TV1": 125, "pSD": 14}
layer_index = {name: layout.layer(number, 0) for name, number in LAYERS.items()}
label_index = {name: layout.layer(number, 25) for name, number in LAYERS.items()}

# place each PCell variant once
variants = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
        if variants[key] is None:
            raise SystemExit(f"PCell {name} {params} not found")
    return variants[key]


def place(cell, device, x, y, mirror=False):
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(mirror and pya.DTrans.M90 or pya.DTrans.R0, x, y)))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer_index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(cell, layer, x1, x2, y, width):
    box(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width):
    box(cell, layer, x - width / 2, y1, x + width / 2, y2)


METALS = ["M1", "M2", "M3", "M4", "M5"]


def via(cell, bottom, top_layer, x, y, columns=1, rows=1):
    names = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5"}
    stack = pcell("via_stack", b_layer=names[bottom], t_layer=names[top_layer], vn_columns=columns, vn_rows=rows)
    place(cell, stack, x, y)

    # widen the middle pads of narrow stacks to the minimum metal area
    if rows == 1:
        for middle in METALS[METALS.index(bottom) + 1:METALS.index(top_layer)]:
            hwire(cell, middle, x - 0.5, x + 0.5, y, 0.2)


def label(layer, text, x, y, width=0.6, height=0.6):
    box(top, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    top.shapes(label_index[layer]).insert(pya.DText(text, pya.DTrans(x, y)))


# make the device variants
unit = pcell("npn13G2", Nx=1)
wide = pcell("npn13G2", Nx=10)
tap_strip = pcell("ptap1", w=f"{(ROW_UNITS + 2) * UNIT_PITCH:.1f}u", l="0.6u")
periphery_strip = pcell("ptap1", w="29u", l="0.6u")
r_degeneration = pcell("rppd", w="4u", l="1.27u")
r_tail = pcell("rppd", w="1u", l="3.73u")
r_load = pcell("rppd", w="3u", l="19.7u")
COMMON_L = 13.1
r_common = pcell("rppd", w="4u", l=f"{COMMON_L}u")
KEEP_ALIVE_L = 36.0
r_keep = pcell("rhigh", w="0.5u", l=f"{KEEP_ALIVE_L:.0f}u")
SEGMENT_W, SEGMENT_L = 28.0, 5.1
r_segment = pcell("rppd", w=f"{SEGMENT_W:.0f}u", l=f"{SEGMENT_L}u")
SINK_NX = 2
sink_unit = pcell("npn13G2", Nx=SINK_NX)
SINK_L = 28.25
r_sink = pcell("rppd", w="2u", l=f"{SINK_L}u")

# take the unit pin levels from the PCell
C_Y, B_Y = 1.13, -1.14
STRIP = 3.9
STRIP_M1 = STRIP + 0.3

# draw one gain stage cell, so that all 16 stages are alike
stage = layout.create_cell("gain_stage")

# order rows A1 A2 B1 B2 B2 B1 A2 A1, which puts every position's centroid at the stage centre
POSITIONS = {"a1": ("sn", "vinp", "ea1"), "a2": ("sp", "tapa", "ea2"),
             "b1": ("sp", "vinn", "eb1"), "b2": ("sn", "tapb", "eb2")}
ROW_ORDER = ["a1", "a2", "b1", "b2", "b2", "b1", "a2", "a1"]
OUTER = {"sn": -4.6, "sp": -6.2, "ea1": -7.8, "ea2": -9.4, "eb1": -11.0, "eb2": -12.6}
VSS_X = -14.4
INNER = {"vinp": 172.5, "vinn": 174.1, "tapb": 175.7, "tapa": 177.3}
INNER_EDGE = 179.0
FEED_Y = {"tapb": 26.0, "tapa": 30.0}
VBL_X, VCAS_X, AVDD_X = -50.0, -52.5, -55.0
first, last = UNIT_PITCH, ROW_UNITS * UNIT_PITCH

for row, position in enumerate(ROW_ORDER):
    y = row * ROW_PITCH
    collector, base, emitter = POSITIONS[position]

    # place units, one dummy at each end
    for column in range(ROW_UNITS + 2):
        place(stage, unit, column * UNIT_PITCH, y)
    place(stage, tap_strip, -3.35, y + STRIP)

    # join pins along the row
    box(stage, "M1", first - 0.925, y + 1.01, last + 0.925, y + 1.25)
    box(stage, "M1", first - 0.975, y - 1.26, last + 0.975, y - 1.02)
    box(stage, "M2", first - 0.925, y - 0.785, last + 0.925, y + 0.77)

    # tie the end dummies, which give the outer units inner neighbours, to the strip so LVS drops them
    for dummy in (0.0, (ROW_UNITS + 1) * UNIT_PITCH):
        box(stage, "M1", dummy + 0.6, y - 1.26, dummy + 0.9, y + STRIP_M1)
        box(stage, "V1", dummy + 0.655, y - 0.095, dummy + 0.845, y + 0.095)

    # jump collector and emitter over the dummy to the outer risers
    via(stage, "M1", "M3", first, y + C_Y, 2)
    hwire(stage, "M3", first + 0.35, OUTER[collector] - 0.4, y + C_Y, 0.2)
    via(stage, "M3", "M4", OUTER[collector], y + C_Y)
    via(stage, "M2", "M3", first, y, 2, 2)
    hwire(stage, "M3", first + 0.35, OUTER[emitter] - 0.4, y, 0.6)
    via(stage, "M3", "M4", OUTER[emitter], y)

    # jump the base inward to its riser
    via(stage, "M1", "M3", last, y + B_Y, 2)
    hwire(stage, "M3", last - 0.35, INNER[base] + 0.4, y + B_Y, 0.2)
    via(stage, "M3", "M4", INNER[base], y + B_Y)

    # tie the substrate strip to the VSS riser
    hwire(stage, "M1", -46.0, -3.0, y + STRIP_M1, 0.26)
    via(stage, "M1", "M4", VSS_X, y + STRIP_M1)

# close the implant gaps beside the substrate strips
# The fill stays on the units' outer ring, because a solid pSD over a unit's
# collector makes it unrecognisable to the extractor.
for row in range(len(ROW_ORDER)):
    box(stage, "pSD", -3.35, row * ROW_PITCH + 3.7, (ROW_UNITS + 1) * UNIT_PITCH + 3.35, row * ROW_PITCH + 4.75)
for low, high in ((3.7, 3.95), (11.8, 12.75), (19.7, 20.75), (27.7, 27.95)):
    box(stage, "pSD", -45.03, low, -15.97, high)

# draw the risers
for x in OUTER.values():
    vwire(stage, "M4", x, -2.0, 58.0, 0.8)
vwire(stage, "M4", VSS_X, -3.5, 60.5, 1.2)
for name, x in INNER.items():
    if name.startswith("vin"):
        vwire(stage, "M4", x, -3.5, 60.5, 0.8)
    else:
        vwire(stage, "M4", x, -2.0, 58.0, 0.8)
        hwire(stage, "M5", x - 0.4, INNER_EDGE, FEED_Y[name], 0.6)
        via(stage, "M4", "M5", x, FEED_Y[name])
for x in (VBL_X, VCAS_X, AVDD_X):
    vwire(stage, "M4", x, -3.5, 60.5, 1.5)

# add substrate strips beside tails and cascodes
for row in range(4):
    place(stage, periphery_strip, -45.0, row * ROW_PITCH + STRIP)

# place the tails, 115 uA each
TAIL_A, TAIL_B = -24.0, -40.0
for x in (TAIL_A, TAIL_B):
    place(stage, unit, x, 0.0)
    via(stage, "M1", "M3", x, B_Y)
    box(stage, "M2", x - 0.925, -0.5, x + 4.5, 0.3)
    vwire(stage, "M2", x + 4.5, -2.43, 0.3, 0.3)
    place(stage, r_tail, x + 4.0, -2.0)
    box(stage, "V1", x + 4.405, -2.375, x + 4.595, -2.185)
    box(stage, "M1", x + 4.02, 2.0, x + 4.98, STRIP_M1)
hwire(stage, "M3", VBL_X, TAIL_A + 0.3, B_Y, 0.3)
via(stage, "M3", "M4", VBL_X, B_Y)

# place the degeneration, one resistor a position
DEGENERATION = {"ea1": -28.0, "ea2": -23.0, "eb1": -44.0, "eb2": -39.0}
DEGENERATION_Y = 8.0 - 0.635
for name, x in DEGENERATION.items():
    place(stage, r_degeneration, x, DEGENERATION_Y)
bottom_pin, top_pin = DEGENERATION_Y - 0.28, DEGENERATION_Y + 1.55

# join resistor tops to their tail collectors
for left, tail in ((DEGENERATION["ea1"], TAIL_A), (DEGENERATION["eb1"], TAIL_B)):
    box(stage, "M1", left + 0.02, top_pin - 0.15, left + 8.98, top_pin + 0.15)
    box(stage, "V1", tail - 0.095, top_pin - 0.095, tail + 0.095, top_pin + 0.095)
    box(stage, "V1", tail - 0.095, 1.035, tail + 0.095, 1.225)
    vwire(stage, "M2", tail, 1.03, top_pin + 0.15, 0.3)

# route resistor bottoms to the emitter risers on free M3 levels
EMITTER_ROUTES = {"ea1": (-26.0, 5.8), "ea2": (-21.0, 11.0), "eb1": (-42.0, 3.0), "eb2": (-37.0, 13.8)}
for name, (x, level) in EMITTER_ROUTES.items():
    via(stage, "M1", "M3", x, bottom_pin)
    vwire(stage, "M3", x, min(bottom_pin, level) - 0.15, max(bottom_pin, level) + 0.15, 0.3)
    hwire(stage, "M3", x - 0.15, OUTER[name] + 0.4, level, 0.3)
    via(stage, "M3", "M4", OUTER[name], level)

# place the cascodes on VCAS
CASCODE_X = -41.0
for y, emitter, level in ((16.0, "sn", 19.0), (24.0, "sp", 27.0)):
    place(stage, wide, CASCODE_X, y)
    via(stage, "M2", "M3", -24.2, y)
    vwire(stage, "M3", -24.2, y - 0.15, level + 0.15, 0.3)
    hwire(stage, "M3", -24.35, OUTER[emitter] + 0.4, level, 0.3)
    via(stage, "M3", "M4", OUTER[emitter], level)
    via(stage, "M1", "M3", CASCODE_X, y + B_Y)
    hwire(stage, "M3", VCAS_X, CASCODE_X, y + B_Y, 0.3)
    via(stage, "M3", "M4", VCAS_X, y + B_Y)

# place the loads and common-mode resistor
LOAD_Y = 30.0
LOAD_P, LOAD_N, COMMON = -30.0, -25.0, -38.0
place(stage, r_load, LOAD_P, LOAD_Y)
place(stage, r_load, LOAD_N, LOAD_Y)
place(stage, r_common, COMMON, LOAD_Y)
load_bottom, load_top, common_top = LOAD_Y - 0.28, LOAD_Y + 19.98, LOAD_Y + COMMON_L + 0.28

# take the collectors up to the load bottoms
GP_X, GN_X = -28.5, -22.5
box(stage, "V1", GP_X - 0.095, 25.145, GP_X + 0.095, 25.335)
vwire(stage, "M2", GP_X, 25.095, load_bottom + 0.15, 0.3)
box(stage, "V1", GP_X - 0.095, load_bottom - 0.095, GP_X + 0.095, load_bottom + 0.095)
box(stage, "M1", -23.5, 17.02, GN_X + 0.3, 17.46)
box(stage, "V1", GN_X - 0.095, 17.145, GN_X + 0.095, 17.335)
vwire(stage, "M2", GN_X, 17.095, load_bottom + 0.15, 0.3)
box(stage, "V1", GN_X - 0.095, load_bottom - 0.095, GN_X + 0.095, load_bottom + 0.095)

# join the load tops to the common-mode resistor
box(stage, "M1", LOAD_P + 0.02, load_top - 0.15, LOAD_N + 2.98, load_top + 0.15)
box(stage, "V1", -29.595, load_top - 0.095, -29.405, load_top + 0.095)
hwire(stage, "M2", -36.15, -29.35, load_top, 0.3)
vwire(stage, "M2", -36.0, common_top - 0.15, load_top + 0.15, 0.3)
box(stage, "V1", -36.095, common_top - 0.095, -35.905, common_top + 0.095)

# tie the common-mode resistor to AVDD
via(stage, "M1", "M3", -36.0, load_bottom)
hwire(stage, "M3", AVDD_X, -36.0, load_bottom, 0.3)
via(stage, "M3", "M4", AVDD_X, load_bottom)

# place the keep-alive resistors in the free column between the VSS riser and the units,
# each foot on row 0's substrate strip (VSS) and each head on Metal2 to its collector riser
KEEP_ALIVE = {"sn": (-8.5, 6.0), "sp": (-10.0, 6.8)}
for name, (x, y) in KEEP_ALIVE.items():
    place(stage, r_keep, x, y)
    box(stage, "M1", x + 0.02, STRIP_M1 - 0.13, x + 0.48, y - 0.15)
    head = y + KEEP_ALIVE_L + 0.28
    via(stage, "M1", "M2", x + 0.25, head)
    hwire(stage, "M2", x + 0.25, OUTER[name], head, 0.3)
    via(stage, "M2", "M4", OUTER[name], head)

# place even stages left of the ladder and odd ones mirrored on the right, so each half faces it alike
def stage_origin(k):
    slot = k // 2
    y = TOP - STAGE_PITCH * slot - 60.5
    return (STAGE_ORIGIN_X if k % 2 == 0 else -STAGE_ORIGIN_X), y


def to_top(k, x, y):
    ox, oy = stage_origin(k)
    return (ox + x if k % 2 == 0 else ox - x), oy + y


for k in range(16):
    ox, oy = stage_origin(k)
    place(top, stage, ox, oy, mirror=(k % 2 == 1))
    for name, x in (("P", GP_X), ("N", GN_X)):
        lx, ly = to_top(k, x, 28.0)
        label("M2", f"G{k}{name}", lx, ly, 0.3, 0.6)

# draw the ladder: each segment is four parallel strips 28 um wide, turned so that their
# current runs across the column between five contact bars, which alternate between the upper
# tap (the outer and middle bars) and the lower one; every strip sees the same bars around it
def tap_y(j):
    return TOP - TAP_PITCH * j


SEGMENT_STRIPS = 4
HEAD = 0.43
BAR_GAP = 1.5
BAR_OUT = 1.2
STRIP_PITCH = SEGMENT_L + 2 * HEAD + BAR_GAP
STRIP_LEFT = -(SEGMENT_STRIPS * (SEGMENT_L + 2 * HEAD) + (SEGMENT_STRIPS - 1) * BAR_GAP) / 2 + HEAD
# each bar's extent across the column: the heads, the gap between them and, at the outer
# bars, Metal1 beyond the head for the vias
bar_x = []
for b in range(SEGMENT_STRIPS + 1):
    low = STRIP_LEFT + (b - 1) * STRIP_PITCH + SEGMENT_L if b > 0 else STRIP_LEFT - HEAD - BAR_OUT
    high = STRIP_LEFT + b * STRIP_PITCH if b < SEGMENT_STRIPS else STRIP_LEFT + (b - 1) * STRIP_PITCH + SEGMENT_L + HEAD + BAR_OUT
    bar_x.append((low, high))
LADDER_EDGE = bar_x[-1][1] + 0.3
STRIP_GAP = (TAP_PITCH - 3.0 - SEGMENT_W) / 2
for j in range(16):
    foot = tap_y(j + 1) + 1.5 + STRIP_GAP
    for s in range(SEGMENT_STRIPS):
        # R90 puts the body between x - l and x, and its width from the foot upward
        place_at = STRIP_LEFT + s * STRIP_PITCH + SEGMENT_L
        top.insert(pya.DCellInstArray(r_segment.cell_index(), pya.DTrans(pya.DTrans.R90, place_at, foot)))
    for b, (low, high) in enumerate(bar_x):
        upper = b % 2 == 0
        y1 = foot + 0.02 if upper else tap_y(j + 1)
        y2 = tap_y(j) if upper else foot + SEGMENT_W - 0.02
        box(top, "M1", low, y1, high, y2)
        # strap the bar on Metal2 and Metal3 along the strips, with the vias in the gap beside the heads
        middle = (low + high) / 2 if 0 < b < SEGMENT_STRIPS else (low + BAR_OUT / 2 if b == 0 else high - BAR_OUT / 2)
        box(top, "M2", low, foot + 0.02, high, foot + SEGMENT_W - 0.02)
        box(top, "M3", low, foot + 0.02, high, foot + SEGMENT_W - 0.02)
        rows = int((SEGMENT_W - 1.0) / 0.41)
        via(top, "M1", "M3", middle, foot + SEGMENT_W / 2, 2, rows)
for j in range(17):
    box(top, "M1", -LADDER_EDGE, tap_y(j) - 1.5, LADDER_EDGE, tap_y(j) + 1.5)
    label("M1", "REFT" if j == 0 else f"LT{j}", 0.0, tap_y(j))

# tap decoupling in pF as parallel squares, each at most the kit's 5,625 um2
DECOUPLING = {j: (0.3, 1) for j in range(1, 17)}
DECOUPLING.update({6: (36.0, 5), 7: (2.4, 1), 8: (4.0, 1), 14: (3.5, 1), 15: (6.9, 1), 16: (4.2, 1)})
DECOUPLING.update({j: (1.0, 1) for j in range(9, 14)})


def square_side(j):
    cap, squares = DECOUPLING[j]
    return round((cap * 1e-12 / squares / 1.5e-15) ** 0.5, 1)


# Capacitors too large for the ladder column sit over the stage arrays, which are wired on
# Metal1 to Metal4 alone, so the bottom plates on Metal5 shield them and the core keeps its size.
# Each entry gives the side, the tap's height above its first square's foot (None centres it),
# and the squares as (column, row) from the array's inner edge. LT8 is lowered to clear LT7.
ARRAY_INNER = 94.0
SQUARE_GAP = 3.0
ARRAY_CAPS = {
    6: (-1, None, [(0, 0), (1, 0), (0, 1), (1, 1), (0, -1)]),
    7: (1, None, [(0, 0)]),
    8: (1, 43.6, [(0, 0)]),
    14: (1, None, [(0, 0)]),
    15: (-1, None, [(0, 0)]),
    16: (1, None, [(0, 0)]),
}
CAP_SIDE = {j: ARRAY_CAPS[j][0] if j in ARRAY_CAPS else (-1 if j % 2 else 1) for j in range(1, 17)}
STAGE_VSS_X = -to_top(0, VSS_X, 0.0)[0]


def tie_top_plate(j, outer, width):
    """TopMetal1 from the tap's Metal5 pad to a top plate reaching out to |x| = outer."""
    sign, y = CAP_SIDE[j], tap_y(j)
    box(top, "TM1", sign * outer, y - width / 2, sign * 11.0, y + width / 2)
    box(top, "M5", sign * 14.0, y - 1.5, sign * 11.0, y + 1.5)
    offsets = (-0.42, 0.42) if width > 4.0 else (0.0,)
    for dx in offsets:
        for dy in offsets:
            cx, cy = sign * 12.5 + dx, y + dy
            box(top, "TV1", cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)


# place the small tap capacitors level with each tap, odd taps left and even taps right
for j in range(1, 17):
    if j in ARRAY_CAPS:
        continue
    size = square_side(j)
    cap = pcell("cmim", w=f"{size:.1f}u", l=f"{size:.1f}u")
    sign = CAP_SIDE[j]
    y = tap_y(j)
    inner = 15.6
    x0 = -inner - size if sign < 0 else inner
    place(top, cap, x0, y - size / 2)
    tie_top_plate(j, inner + 3.0, 4.0)

    # tie the bottom plate to VSS
    outer = inner + size + 0.6
    box(top, "M5", sign * (outer - 0.5), y - 1.5, sign * 57.0, y + 1.5)
    via(top, "M4", "M5", sign * 55.5, y, 2, 6)

# place the large tap capacitors over the stage arrays
for j, (sign, rise, grid) in ARRAY_CAPS.items():
    size = square_side(j)
    cap = pcell("cmim", w=f"{size:.1f}u", l=f"{size:.1f}u")
    pitch = size + SQUARE_GAP
    foot = tap_y(j) - (size / 2 if rise is None else rise)
    corners = {(column, row): (ARRAY_INNER + column * pitch, foot + row * pitch) for column, row in grid}

    def plate(*cells):
        """Bottom-plate extent of some squares, as |x| and y bounds."""
        inners = [corners[cell][0] for cell in cells]
        feet = [corners[cell][1] for cell in cells]
        return min(inners) - 0.6, min(feet) - 0.6, max(inners) + size + 0.6, max(feet) + size + 0.6

    for inner, low in corners.values():
        place(top, cap, -inner - size if sign < 0 else inner, low)

    # join neighbouring squares, bottom plates across the gap and top plates by a bridge
    for column, row in grid:
        inner, low = corners[(column, row)]
        for neighbour in ((column + 1, row), (column, row + 1)):
            if neighbour not in corners:
                continue
            x1, y1, x2, y2 = plate((column, row), neighbour)
            box(top, "M5", sign * x1, y1, sign * x2, y2)
            if neighbour[1] == row:
                box(top, "TM1", sign * (inner + size - 5.0), low + size / 2 - 10.0, sign * (inner + pitch + 5.0), low + size / 2 + 10.0)
            else:
                box(top, "TM1", sign * (inner + size / 2 - 10.0), low + size - 5.0, sign * (inner + size / 2 + 10.0), low + pitch + 5.0)
        block = [(column, row), (column + 1, row), (column, row + 1), (column + 1, row + 1)]
        if all(cell in corners for cell in block):
            x1, y1, x2, y2 = plate(*block)
            box(top, "M5", sign * x1, y1, sign * x2, y2)

    # strap the top plate across the channel, wider for LT6's 36 pF
    tie_top_plate(j, ARRAY_INNER + 3.0, 8.0 if len(grid) > 1 else 4.0)

    # tie each row of bottom plates to the stage's VSS riser
    for row in sorted({row for _, row in grid}):
        cells = [cell for cell in grid if cell[1] == row]
        _, low = corners[cells[0]]
        _, _, x2, _ = plate(*cells)
        y = low + size / 2
        box(top, "M5", sign * (x2 - 0.5), y - 1.5, sign * (STAGE_VSS_X + 0.6), y + 1.5)
        via(top, "M4", "M5", sign * STAGE_VSS_X, y, 1, 4)

# take every tap up to its capacitor's side, and to M3 for the channels
for j in range(17):
    for sign in (-1, 1):
        has_cap = j > 0 and CAP_SIDE[j] == sign
        if has_cap or j < 16:
            via(top, "M1", "M5" if has_cap else "M3", sign * 12.5, tap_y(j), 2, 2)
for sign in (-1, 1):
    vwire(top, "M4", sign * 55.5, -40.0, TOP, 3.0)

# route each tap on M3 from the ladder, M4 along the channel and M5 into the stage
for j in range(16):
    for sign in (-1, 1):
        k = j if (j % 2 == 0) == (sign < 0) else 15 - j
        role = "tapb" if k == j else "tapa"
        track = sign * (-CHANNEL_INNER + TRACK_PITCH * j)
        _, feed = to_top(k, 0.0, FEED_Y[role])
        edge, _ = to_top(k, INNER_EDGE, 0.0)
        hwire(top, "M3", sign * 12.5, track + sign * 0.4, tap_y(j), 1.0)
        via(top, "M3", "M4", track, tap_y(j), 2, 2)
        vwire(top, "M4", track, min(feed, tap_y(j)) - 0.5, max(feed, tap_y(j)) + 0.5, 0.8)
        via(top, "M4", "M5", track, feed)
        hwire(top, "M5", edge, track - sign * 0.4, feed, 0.6)

# join the input risers of both halves
for name, level in (("vinp", TOP + 6.0), ("vinn", TOP + 9.0)):
    x, _ = to_top(0, INNER[name], 0.0)
    for sign in (-1, 1):
        vwire(top, "M4", sign * -x, TOP, level + 0.75, 0.8)
        via(top, "M3", "M4", sign * -x, level, 1, 3)
    hwire(top, "M3", x - 0.4, -x + 0.4, level, 1.5)
    label("M3", name.upper(), 0.0, level)

# join the supply and bias lines below the array
BUSES = (("VSS", VSS_X, -40.0, 3.0), ("VBL", VBL_X, -44.0, 1.5), ("VCAS", VCAS_X, -47.0, 1.5), ("AVDD", AVDD_X, -51.0, 3.0))
for name, local_x, level, width in BUSES:
    x, _ = to_top(0, local_x, 0.0)
    for sign in (-1, 1):
        vwire(top, "M4", sign * -x, level - width / 2, 0.0, 1.5 if name != "VSS" else 1.2)
        via(top, "M3", "M4", sign * -x, level, 1, 3 if width > 2 else 2)
    hwire(top, "M3", x - 0.75, -x + 0.75, level, width)
    label("M3", name, 0.0, level)
for sign in (-1, 1):
    via(top, "M3", "M4", sign * 55.5, -40.0, 4, 4)

# place the ladder sink, 20 Nx=2 units on VBH with one dummy at each end
# An Nx=2 unit's origin is its first emitter, 0.925 um left of its centre.
SINK_UNITS = 20
SINK_PITCH = 8.55
SINK_OFFSET = 0.925
SINK_Y = -6.0
SINK_RESISTOR_Y = -40.9
SINK_STRIP = SINK_Y - 4.5
sink_x = [(column - (SINK_UNITS + 1) / 2) * SINK_PITCH for column in range(SINK_UNITS + 2)]
for x in sink_x:
    place(top, sink_unit, x - SINK_OFFSET, SINK_Y)
place(top, pcell("ptap1", w=f"{(SINK_UNITS + 2) * SINK_PITCH:.2f}u", l="0.6u"), sink_x[0] - SINK_PITCH / 2, SINK_STRIP)

# join collectors to LT16 and bases to VBH
first, last = sink_x[1] - SINK_OFFSET, sink_x[-2] - SINK_OFFSET
box(top, "M1", first - 0.925, SINK_Y + 1.02, last + 2.775, SINK_Y + 3.4)
box(top, "M1", -9.98, SINK_Y + 3.4, 9.98, 0.0)
box(top, "M1", first - 0.975, SINK_Y - 1.26, last + 2.825, SINK_Y - 1.02)
label("M1", "VBH", 0.0, SINK_Y - 1.14, 0.6, 0.24)

# tie the dummies to the strip below the row so LVS drops them
for x in (sink_x[0] - SINK_OFFSET, sink_x[-1] - SINK_OFFSET):
    box(top, "M1", x + 0.6, SINK_STRIP + 0.3, x + 0.9, SINK_Y + 1.46)
    box(top, "V1", x + 0.655, SINK_Y - 0.095, x + 0.845, SINK_Y + 0.095)
    via(top, "M1", "M3", x, SINK_STRIP + 0.3)
    vwire(top, "M3", x, -40.0, SINK_STRIP + 0.3, 0.6)

# take each emitter down to its own resistor, whose foot sits on the VSS bus
# The branches are alike, so each emitter is labelled to keep the schematic's names.
resistor_top = SINK_RESISTOR_Y + SINK_L + 0.28
for index, x in enumerate(sink_x[1:-1]):
    place(top, r_sink, x - 1.0, SINK_RESISTOR_Y)
    vwire(top, "M2", x, resistor_top - 0.15, SINK_Y - 0.785, 0.6)
    box(top, "V1", x - 0.095, resistor_top - 0.095, x + 0.095, resistor_top + 0.095)
    label("M2", f"esink{index}", x, resistor_top + 2.0)
    via(top, "M1", "M3", x, SINK_RESISTOR_Y - 0.28, 4)

layout.write("build/gds/input_core.gds")
print(f"wrote input_core: {len(variants)} PCell variants, box {top.dbbox()}")

# write the same drawing as input_core_units, the cell that the mismatch samples simulate
top.name = "input_core_units"
layout.write("build/gds/input_core_units.gds")
print("wrote input_core_units")
