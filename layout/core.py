"""Layout of the prescaler's core (ring, dummies and modulus switch) for IHP SG13G2."""

import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

KLAYOUT_PYTHON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[0:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402

# The kit's PyCell library writes and then deletes a fixed file in the temporary folder while it
# loads, so two layout builds at once (the faults check builds its copies in parallel) remove
# each other's file. Each build gets its own folder.
tempfile.tempdir = tempfile.mkdtemp(prefix="core_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

OUTPUT = Path("build/gds/core.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}
LABEL_PURPOSE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# all dimensions in nm
CONTACT, VIA = 160, 190
PITCH = 5720                   # stage cell width
RAIL = 480                     # supply rail height
NMOS_Y = 1140                  # NMOS active bottom
PMOS_TOP = 8800                # PMOS active top
HEIGHT = PMOS_TOP + 730        # stage cell height, VDD rail included
WELL_BOTTOM = 4490

# Metal3 tracks across the row, as y in the stage cell
TRACK = {"en_b": 1770, "NBIAS": 2300, "ring": 2960, "PBIAS": 4470, "EN": 7600}
LOOP = 3940                    # landings of the Metal4 return from stage 5 to stage 1
LOOP_RUN = 6000                # its run along the row, clear of the INJ tree

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYER[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(LAYERS[layer][0], LABEL_PURPOSE)).insert(db.Text(text, x, y))


def poly_contact(cell, x, y):
    square(cell, "GatPoly", x, y, 300)
    square(cell, "Cont", x, y, CONTACT)
    square(cell, "Metal1", x, y, 300)


def via(cell, x, y, lower, upper, top="h", bottom="v", inner="pad"):
    """A via stack from metal `lower` up to metal `upper` (1 to 5). Each end pad runs
    along its wire (h or v) or is a square pad; pads in between are squares, or wide and
    flat where a square would crowd a neighbour. A lone pad must be 390 nm square or
    740 by 200 nm, because a 290 nm one is under the minimum metal area."""
    for level in range(lower, upper):
        square(cell, VIAS[level - 1], x, y, VIA)
    for metal in range(lower, upper + 1):
        narrow = 210 if metal == 1 else 200
        shape = top if metal == upper else bottom if metal == lower else inner
        width, height = {"h": (290, narrow), "v": (narrow, 290), "pad": (390, 390), "wide": (740, 200)}[shape]
        rect(cell, METALS[metal - 1], x - width // 2, y - height // 2, x + width - width // 2,
             y + height - height // 2)


class Device:
    """One PCell transistor, placed. Strips are its source and drain Metal1, gates its poly,
    both in the parent's coordinates and ordered along the device."""

    def __init__(self, cell, kind, w, l, x, y, ng=1, flip=False, turn=False):
        pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        if turn:
            trans = db.Trans(db.Trans.R90, db.Vector(x + 300, y))
        elif flip:
            trans = db.Trans(db.Trans.M0, db.Vector(x, y))
        else:
            trans = db.Trans(db.Vector(x, y))
        cell.insert(db.CellInstArray(pcell.cell_index(), trans))
        along = (lambda box: box.bottom) if turn else (lambda box: box.left)
        self.strips = sorted({trans * shape.box for shape in pcell.each_shape(LAYER["Metal1"])}, key=along)
        self.gates = sorted({trans * shape.box for shape in pcell.each_shape(LAYER["GatPoly"])}, key=along)


def to_rail(cell, strip, rail_y):
    """Extend a source strip to the supply rail at rail_y."""
    rect(cell, "Metal1", strip.left, min(strip.bottom, rail_y), strip.right, max(strip.top, rail_y))


def rails(cell, width, top):
    """VSS rail with its substrate ties at the bottom, VDD rail with its well ties at the top."""
    rect(cell, "Metal1", 0, 0, width, RAIL)
    rect(cell, "Activ", 0, 90, width, 390)
    rect(cell, "pSD", 0, 60, width, 420)
    rect(cell, "Metal1", 0, top - RAIL, width, top)
    rect(cell, "Activ", 0, top - 390, width, top - 90)
    for x in range(170, width - 170, 360):
        square(cell, "Cont", x + 80, 240, CONTACT)
        square(cell, "Cont", x + 80, top - 240, CONTACT)


# ---------------------------------------------------------------------------------------
# stage cell

def stage_cell():
    cell = layout.create_cell("ring_stage")
    rails(cell, PITCH, HEIGHT)
    rect(cell, "NWell", 0, WELL_BOTTOM, PITCH, HEIGHT + 150)
    rect(cell, "pSD", 0, WELL_BOTTOM + 10, PITCH, PMOS_TOP + 300)
    vss, vdd = RAIL // 2, HEIGHT - RAIL // 2

    # The injection, leak and starving devices sit against the rails. The pull-down,
    # pull-up, holds and sense inverter meet at the row's middle, so the ring node and
    # the shared gates span only the gap between the wells.
    middle_n, middle_p = WELL_BOTTOM - 610, WELL_BOTTOM + 310
    inj = Device(cell, "nmos", 2, 0.13, 300, NMOS_Y, ng=2)
    leak = Device(cell, "nmos", 0.15, 2, 1840, NMOS_Y, turn=True)
    down = Device(cell, "nmos", 1, 0.13, 2655, middle_n - 1000)
    holdn = Device(cell, "nmos", 0.15, 0.13, 3725, middle_n - 300)
    sensen = Device(cell, "nmos", 0.22, 0.13, 4855, middle_n - 300)

    # PMOS drawn upside down, placed by their active's top
    starve = Device(cell, "pmos", 8, 0.26, 300, PMOS_TOP, ng=2, flip=True)
    up = Device(cell, "pmos", 1, 0.13, 2655, middle_p + 1000, flip=True)
    holdp = Device(cell, "pmos", 0.15, 0.13, 3725, middle_p + 300, flip=True)
    sensep = Device(cell, "pmos", 0.44, 0.13, 4885, middle_p + 440, flip=True)

    # sources
    for strip in (inj.strips[0], inj.strips[2], leak.strips[0], holdn.strips[1], sensen.strips[0]):
        to_rail(cell, strip, vss)
    for strip in (starve.strips[0], starve.strips[2], holdp.strips[1], sensep.strips[0]):
        to_rail(cell, strip, vdd)

    # pulldown: injection drain, leak drain and pull-down source
    bridge = middle_n - 260, middle_n
    rect(cell, "Metal1", inj.strips[1].left, inj.strips[1].bottom, inj.strips[1].right, bridge[1])
    rect(cell, "Metal1", inj.strips[1].left, bridge[0], down.strips[0].right, bridge[1])

    # pullup, over the starving device's VDD strip in Metal2
    pullup_y = middle_p + 500
    for strip in (starve.strips[1], up.strips[0]):
        via(cell, strip.center().x, pullup_y, 1, 2)
    rect(cell, "Metal2", starve.strips[1].center().x, pullup_y - 100, up.strips[0].center().x, pullup_y + 100)

    # OUT: the pull-down and pull-up drains, and the hold drains beside them
    spine = down.strips[1]
    rect(cell, "Metal1", spine.left, spine.bottom, spine.right, up.strips[1].top)
    for hold in (holdn, holdp):
        rect(cell, "Metal1", spine.left, hold.strips[0].bottom, hold.strips[0].right, hold.strips[0].top)

    rect(cell, "Metal1", sensep.strips[1].left, sensen.strips[1].bottom, sensen.strips[1].right,
         sensep.strips[1].top)

    # gates shared by the inverter pairs, across the gap
    for lower, upper in ((down, up), (sensen, sensep)):
        gate = lower.gates[0]
        rect(cell, "GatPoly", gate.left, gate.top, gate.right, upper.gates[0].bottom)

    # gate contacts
    pins = {}
    # Both injection gates join above the device, and a riser takes INJ up between the ring
    # and PBIAS tracks.
    first, last = inj.gates[0], inj.gates[-1]
    rect(cell, "GatPoly", 300, first.top, last.right, first.top + 300)
    rect(cell, "GatPoly", 300, first.top, 600, first.top + 1300)
    pins["INJ"] = (450, first.top + 1150)

    gate = leak.gates[0]
    pins["NBIAS"] = (gate.right + 150, TRACK["NBIAS"])

    left, right = starve.gates[0], starve.gates[-1]
    rect(cell, "GatPoly", 300, left.bottom - 300, right.right, left.bottom)
    pins["PBIAS"] = (450, left.bottom - 150)

    gate = down.gates[0]
    x, y = down.strips[0].center().x, middle_n + 330
    rect(cell, "GatPoly", x - 150, y - 150, gate.right, y + 150)
    pins["IN"] = (x, y)

    # hold pads beside their gates, away from the gap
    x = holdn.strips[0].center().x
    gate = holdn.gates[0]
    y = gate.bottom - 275
    rect(cell, "GatPoly", x - 150, y - 150, gate.right, gate.bottom)
    pins["HOLDN"] = (x, y)
    gate = holdp.gates[0]
    y = gate.top + 275
    rect(cell, "GatPoly", x - 150, gate.top, gate.right, y + 150)
    pins["HOLDP"] = (x, y)

    for x, y in pins.values():
        poly_contact(cell, x, y)

    # sense inverter's gate from OUT, in the gap
    gate = sensen.gates[0]
    x, y = sensen.strips[0].center().x, middle_n + 460
    rect(cell, "GatPoly", x - 150, y - 150, gate.right, y + 150)
    poly_contact(cell, x, y)
    rect(cell, "Metal1", spine.left, y - 80, x, y + 80)

    # pins up to the Metal3 tracks
    for name in ("NBIAS", "PBIAS"):
        via(cell, *pins[name], 1, 3)
    via(cell, *pins["INJ"], 1, 3, top="pad")

    x, y = pins["IN"]
    via(cell, x, y, 1, 2, top="v")
    rect(cell, "Metal2", x - 100, TRACK["ring"] - 145, x + 100, y + 145)
    pins["OUT"] = (spine.center().x, TRACK["ring"])
    via(cell, *pins["OUT"], 1, 3)

    # holds reach both their track and their rail, and the row picks one
    x, y = pins["HOLDN"]
    via(cell, x, y, 1, 2, top="v")
    rect(cell, "Metal2", x - 100, vss - 145, x + 100, y + 145)
    x, y = pins["HOLDP"]
    via(cell, x, y, 1, 2, top="v")
    rect(cell, "Metal2", x - 100, y - 145, x + 100, vdd + 145)

    pins["SENSE"] = (sensen.strips[1].center().x, middle_p)
    cell.pins = pins
    return cell


# ---------------------------------------------------------------------------------------
# enable inverter, at the left end of the row

def enable_cell():
    cell = layout.create_cell("ring_enable")
    width = 1400
    rails(cell, width, HEIGHT)
    rect(cell, "NWell", 0, WELL_BOTTOM, width, HEIGHT + 150)
    rect(cell, "pSD", 0, WELL_BOTTOM + 10, width, PMOS_TOP + 300)
    vss, vdd = RAIL // 2, HEIGHT - RAIL // 2

    lower = Device(cell, "nmos", 0.3, 0.13, 300, NMOS_Y)
    upper = Device(cell, "pmos", 0.6, 0.13, 300, PMOS_TOP, flip=True)
    to_rail(cell, lower.strips[0], vss)
    to_rail(cell, upper.strips[0], vdd)
    drain = lower.strips[1]
    rect(cell, "Metal1", drain.left, drain.bottom, drain.right, upper.strips[1].top)
    gate = lower.gates[0]
    rect(cell, "GatPoly", gate.left, gate.top, gate.right, upper.gates[0].bottom)

    y = TRACK["EN"]
    rect(cell, "GatPoly", 300, y - 150, gate.right, y + 150)
    poly_contact(cell, 450, y)
    via(cell, 450, y, 1, 3)
    via(cell, drain.center().x, TRACK["en_b"], 1, 3)
    cell.width = width
    return cell


# ---------------------------------------------------------------------------------------
# modulus switch, drawn upright and placed upside down under stage 5, so that its NMOS
# side shares the row's VSS rail

SWITCH_TOP = 5600              # PMOS active top in the switch's own frame


def switch_cell():
    cell = layout.create_cell("modsw")
    width = 3800
    height = SWITCH_TOP + 730
    vss, vdd = RAIL // 2, height - RAIL // 2

    # VDD rail with its well ties; the VSS rail is the row's
    rect(cell, "Metal1", 0, height - RAIL, width, height)
    rect(cell, "Activ", 300, height - 390, width - 300, height - 90)
    for x in range(470, width - 470, 360):
        square(cell, "Cont", x + 80, vdd, CONTACT)
    rect(cell, "NWell", 0, SWITCH_TOP - 2310, width, height + 150)
    rect(cell, "pSD", 0, SWITCH_TOP - 2300, width, SWITCH_TOP + 300)

    mcn = Device(cell, "nmos", 0.3, 0.13, 300, NMOS_Y)
    mcp = Device(cell, "pmos", 0.6, 0.13, 300, SWITCH_TOP, flip=True)
    passn = Device(cell, "nmos", 1, 0.13, 1630, NMOS_Y)
    passp = Device(cell, "pmos", 2, 0.13, 1630, SWITCH_TOP, flip=True)
    hold = Device(cell, "pmos", 1, 0.13, 2700, SWITCH_TOP, flip=True)

    to_rail(cell, mcn.strips[0], vss)
    to_rail(cell, mcp.strips[0], vdd)
    to_rail(cell, hold.strips[1], vdd)

    # mcb, INJ and INJ5 columns
    for lower, upper in ((mcn.strips[1], mcp.strips[1]), (passn.strips[0], passp.strips[0]),
                         (passn.strips[1], passp.strips[1])):
        rect(cell, "Metal1", lower.left, lower.bottom, lower.right, upper.top)
    rect(cell, "Metal1", passp.strips[1].left, hold.strips[0].bottom, hold.strips[0].right, hold.strips[0].top)

    # MC inverter's gate
    gate = mcn.gates[0]
    rect(cell, "GatPoly", gate.left, gate.top, gate.right, mcp.gates[0].bottom)
    mc_y = 2500
    rect(cell, "GatPoly", 300, mc_y - 150, gate.right, mc_y + 150)
    poly_contact(cell, 450, mc_y)

    # pass NMOS gate from MC, pass PMOS gate from mcb, both pads between the mcb and INJ columns
    pad_x = 1370
    gate = passn.gates[0]
    rect(cell, "GatPoly", gate.left, gate.top, gate.right, mc_y + 150)
    rect(cell, "GatPoly", pad_x - 150, mc_y - 150, gate.right, mc_y + 150)
    poly_contact(cell, pad_x, mc_y)
    mcb_y = SWITCH_TOP - 2330
    gate = passp.gates[0]
    rect(cell, "GatPoly", gate.left, mcb_y - 150, gate.right, gate.bottom)
    rect(cell, "GatPoly", pad_x - 150, mcb_y - 150, gate.right, mcb_y + 150)
    poly_contact(cell, pad_x, mcb_y)
    rect(cell, "Metal1", mcn.strips[1].left, mcb_y - 80, pad_x, mcb_y + 80)

    # hold gate from MC
    gate = hold.gates[0]
    hold_y = SWITCH_TOP - 1330
    hold_x = gate.left + 150
    rect(cell, "GatPoly", gate.left, hold_y, gate.right, gate.bottom)
    poly_contact(cell, hold_x, hold_y)

    # MC in Metal2 over the mcb, INJ and INJ5 columns
    for x, y in ((450, mc_y), (pad_x, mc_y), (hold_x, hold_y)):
        via(cell, x, y, 1, 2)
    rect(cell, "Metal2", 450, mc_y - 100, hold_x + 100, mc_y + 100)
    rect(cell, "Metal2", hold_x - 100, mc_y, hold_x + 100, hold_y + 145)

    cell.width, cell.height = width, height
    cell.pins = {"MC": (900, mc_y), "INJ": (passn.strips[0].center().x, 1390),
                 "INJ5": (passn.strips[1].center().x, 1990)}
    for name in ("INJ", "INJ5"):
        via(cell, *cell.pins[name], 1, 4, top="v")
    return cell


# ---------------------------------------------------------------------------------------
# core: enable cell, dummy, five stages, dummy in a row, the switch under stage 5

def tie(cell, x, y, rail_y, lower=3):
    """Tie a dummy's pin at (x, y) on Metal`lower` to the rail at rail_y through Metal4."""
    via(cell, x, y, lower, 4, top="v", bottom="pad")
    rect(cell, "Metal4", x - 100, min(y, rail_y) - 145, x + 100, max(y, rail_y) + 145)
    via(cell, x, rail_y, 1, 4, top="v")


def core():
    stage = stage_cell()
    enable = enable_cell()
    switch = switch_cell()
    top = layout.create_cell("core")
    pins = stage.pins
    vss, vdd = RAIL // 2, HEIGHT - RAIL // 2

    def place(cell, x, y=0, flip=False):
        trans = db.Trans(db.Trans.M0, db.Vector(x, y)) if flip else db.Trans(db.Vector(x, y))
        top.insert(db.CellInstArray(cell.cell_index(), trans))

    place(enable, 0)
    row = enable.width
    origin = [row + PITCH * k for k in range(7)]     # dummy, stages 1 to 5, dummy
    for x in origin:
        place(stage, x)
    stages = origin[1:6]
    right = origin[6] + PITCH

    # row ends: well and implant around the end ties
    for x1, x2 in ((-300, 0), (right, right + 300)):
        rect(top, "NWell", x1, WELL_BOTTOM, x2, HEIGHT + 150)
        rect(top, "pSD", x1, 60, x2, 420)

    # dummies, tied off: IN, NBIAS and HOLDP high, INJ, PBIAS and HOLDN low
    for x in (origin[0], origin[6]):
        tie(top, x + pins["PBIAS"][0], pins["PBIAS"][1], vss)
        via(top, x + pins["INJ"][0], pins["INJ"][1], 3, 4, top="v")
        nbias_x, nbias_y = pins["NBIAS"]
        via(top, x + nbias_x, nbias_y, 3, 4, top="v", bottom="pad")
        rect(top, "Metal4", x + nbias_x - 100, nbias_y - 145, x + nbias_x + 100, vdd + 100)
        rect(top, "Metal4", x + 1400 - 100, vdd - 100, x + nbias_x + 100, vdd + 100)
        via(top, x + 1400, vdd, 1, 4, top="h")
        tie(top, x + pins["IN"][0], LOOP + 100, vdd, lower=2)
        square(top, "Metal3", x + pins["OUT"][0], TRACK["ring"], 390)
        via(top, x + pins["HOLDN"][0], vss, 1, 2, top="v")
        via(top, x + pins["HOLDP"][0], vdd, 1, 2, top="v")

    # holds: stages 1, 3 and 5 held low by en_b, stages 2 and 4 held high by EN
    for number, x in enumerate(stages, 1):
        if number % 2:
            via(top, x + pins["HOLDN"][0], TRACK["en_b"], 2, 3)
            via(top, x + pins["HOLDP"][0], vdd, 1, 2, top="v")
        else:
            via(top, x + pins["HOLDN"][0], vss, 1, 2, top="v")
            via(top, x + pins["HOLDP"][0], TRACK["EN"], 2, 3)

    # Metal3 tracks
    def track(name, x1, x2):
        y = TRACK[name]
        rect(top, "Metal3", x1, y - 100, x2, y + 100)

    track("en_b", 300, stages[4] + pins["HOLDN"][0] + 145)
    track("EN", 300, stages[3] + pins["HOLDP"][0] + 145)
    track("NBIAS", stages[0], stages[4] + pins["NBIAS"][0] + 145)
    track("PBIAS", stages[0], stages[4] + pins["PBIAS"][0] + 145)

    # ring: OUT of each stage to IN of the next, and the loop from stage 5 back to stage 1
    in_x, out_x = pins["IN"][0], pins["OUT"][0]
    for number in range(4):
        via(top, stages[number + 1] + in_x, TRACK["ring"], 2, 3)
        track("ring", stages[number] + out_x - 145, stages[number + 1] + in_x + 145)
    x = stages[4] + out_x
    rect(top, "Metal3", x - 100, TRACK["ring"], x + 100, LOOP + 145)
    via(top, x, LOOP, 3, 4, top="v")
    via(top, stages[0] + in_x, LOOP, 2, 4, top="v")
    for end in (stages[0] + in_x, x):
        rect(top, "Metal4", end - 100, LOOP - 145, end + 100, LOOP_RUN + 100)
    rect(top, "Metal4", stages[0] + in_x - 100, LOOP_RUN - 100, x + 100, LOOP_RUN + 100)

    # switch under stage 5
    switch_x = stages[4] + pins["INJ"][0] - switch.pins["INJ5"][0]
    place(switch, switch_x, RAIL, flip=True)
    below = {name: RAIL - switch.pins[name][1] for name in ("INJ", "INJ5")}

    # INJ: an H-tree, so that every injection gate on INJ lies the same length of wire
    # from the port (at the root). Metal4 joins stages 1 and 2, and 3 and 4, and Metal5
    # joins the two midpoints. The switch is fed from the root on a branch of its own.
    inj_x, inj_y = pins["INJ"]
    gates = [x + inj_x for x in stages[:4]]
    for x in gates:
        via(top, x, inj_y, 3, 4, top="h")
    middles = []
    for first, second in (gates[0:2], gates[2:4]):
        rect(top, "Metal4", first - 145, inj_y - 100, second + 145, inj_y + 100)
        middles.append((first + second) // 2)
        via(top, middles[-1], inj_y, 4, 5, bottom="h")
    rect(top, "Metal5", middles[0] - 145, inj_y - 100, middles[1] + 145, inj_y + 100)
    root = (middles[0] + middles[1]) // 2

    tap_x = switch_x + switch.pins["INJ"][0]
    via(top, tap_x, below["INJ"], 4, 5, bottom="pad")
    rect(top, "Metal5", root - 100, below["INJ"] - 100, root + 100, inj_y)
    rect(top, "Metal5", root - 100, below["INJ"] - 100, tap_x + 145, below["INJ"] + 100)

    # stage 5's gate from INJ5, in Metal5 under the loop
    x = stages[4] + inj_x
    via(top, x, inj_y, 3, 5, top="v", inner="wide")
    via(top, x, below["INJ5"], 4, 5, top="v", bottom="pad")
    rect(top, "Metal5", x - 100, below["INJ5"] - 145, x + 100, inj_y + 145)

    # the switch's VDD rail to the row's, in Metal5
    x = stages[4] + 1500
    switch_vdd = RAIL - (switch.height - RAIL // 2)
    via(top, x, vdd, 1, 5, top="pad")
    via(top, x, switch_vdd, 1, 5, top="pad")
    rect(top, "Metal5", x - 200, switch_vdd, x + 200, vdd)

    # ports
    label(top, "Metal1", "VSS", stages[2], vss)
    label(top, "Metal1", "VDD", stages[2], vdd)
    label(top, "Metal5", "INJ", root, inj_y)
    label(top, "Metal3", "EN", 300, TRACK["EN"])
    label(top, "Metal3", "NBIAS", stages[0], TRACK["NBIAS"])
    label(top, "Metal3", "PBIAS", stages[0], TRACK["PBIAS"])
    label(top, "Metal1", "TAP", stages[0] + pins["SENSE"][0], pins["SENSE"][1])
    mc_x, mc_y = switch.pins["MC"]
    label(top, "Metal2", "MC", switch_x + mc_x, RAIL - mc_y)
    return top


if __name__ == "__main__":
    core()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
