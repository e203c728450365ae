#!/usr/bin/env python3
# ============================================================================
# layout/pi.py : hand-placed phase interpolator on IHP SG13G2
# ============================================================================
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells/pi.sp"
OUTPUT = ROOT / "build/gds/pi.gds"

MODELS = {"npn13G2": "npn", "sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}
TERMINALS = {"npn": 4, "nmos": 4, "pmos": 4, "rppd": 3, "cmim": 2}
PARAMETERS = {"npn": {"Nx"}, "nmos": {"w", "l", "ng"}, "pmos": {"w", "l", "ng"}, "rppd": {"w", "l"},
              "cmim": {"w", "l"}}


class NetlistError(ValueError):
    pass


def um(text):
    return round(float(text.rstrip("u")) * 1000)


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------
def read_netlist(text):
    """Ports and devices of .subckt pi. Devices map a name (without its X) to
    (kind, nets, sizes): nets are drain gate source, collector base emitter or
    the two ends, and sizes are nm and counts."""
    ports, devices, inside = None, {}, False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if fields[1:2] == ["pi"]:
                ports, inside = fields[2:], True
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        if line.startswith("+") or not line.startswith("X"):
            raise NetlistError(f"line {number}: not a device of the kit: {raw.strip()}")
        models = [field for field in fields if field in MODELS]
        if len(models) != 1:
            raise NetlistError(f"line {number}: no model of the kit: {raw.strip()}")
        kind = MODELS[models[0]]
        at = fields.index(models[0])
        nodes = fields[1:at]
        if len(nodes) != TERMINALS[kind]:
            raise NetlistError(f"line {number}: {len(nodes)} terminals for a {models[0]}")
        values = {}
        for field in fields[at + 1:]:
            key, equals, value = field.partition("=")
            if not equals or not value:
                raise NetlistError(f"line {number}: garbled parameter {field}")
            values[key] = value
        if set(values) != PARAMETERS[kind]:
            raise NetlistError(f"line {number}: parameters {sorted(values)} for a {models[0]}")
        name = fields[0][1:]
        if name in devices:
            raise NetlistError(f"line {number}: {name} given twice")
        try:
            if kind == "npn":
                devices[name] = (kind, nodes[:3], (int(values["Nx"]),))
            elif kind in ("nmos", "pmos"):
                if nodes[3] != ("vss" if kind == "nmos" else "vdd"):
                    raise NetlistError(f"line {number}: the layout ties every body to its rail")
                devices[name] = (kind, nodes[:3], (um(values["w"]), um(values["l"]), int(values["ng"])))
            else:
                devices[name] = (kind, nodes[:2], (um(values["w"]), um(values["l"])))
        except ValueError as error:
            if isinstance(error, NetlistError):
                raise
            raise NetlistError(f"line {number}: garbled size in {raw.strip()}") from error
    if ports is None:
        raise NetlistError("no .subckt pi")
    if inside:
        raise NetlistError(".subckt pi has no .ends")
    return ports, devices


# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------
# Two rows of unit sources, mirrored about the bus channel between them. A
# slot (row, column) holds a source, and a switched unit its I and Q switch
# beside the bus channel. Slots pair up point-symmetrically about the centre,
# (0, c) with (1, C - 1 - c), so a weight of whole pairs has its centroid at
# the centre. Bit 0 and the fixed unit share the centre column, the held
# units sit in the upper row beside it, facing the sign switches, with the
# bias diode and three dummies as their partners, and a dummy closes each end
# of each row.
ARRAY_PITCH = 4600       # column
HELD = ("Mkip", "Mkin", "Mkqp", "Mkqn")


def array_groups(devices):
    """The array's sources by role: bit units, fixed, held, diode, dummies."""
    groups = defaultdict(list)
    switches = {}
    for name, (kind, nets, sizes) in devices.items():
        if kind == "nmos" and nets[0] in ("ibus", "qbus") and sizes == (1500, 130, 1):
            switches.setdefault(nets[2], {})[nets[0]] = (name, nets[1])
    for name, (kind, nets, sizes) in sorted(devices.items()):
        if kind != "nmos" or sizes != (2000, 1000, 1) or nets[2] != "vss":
            continue
        drain, gate, _ = nets
        if drain in switches:
            gates = {gate for _, gate in switches[drain].values()}
            if set(switches[drain]) != {"ibus", "qbus"} or gate != "ibias":
                raise SystemExit(f"layout/pi.py: unit {name} lacks an I or Q switch")
            match = re.fullmatch(r"g([0-9f])i", switches[drain]["ibus"][1])
            if not match or switches[drain]["qbus"][1] != f"g{match[1]}q":
                raise SystemExit(f"layout/pi.py: unit {name} has switch gates {sorted(gates)}")
            groups["fixed" if match[1] == "f" else f"bit{match[1]}"].append(name)
        elif drain in ("cip", "cin", "cqp", "cqn") and gate == "ibias":
            groups["held"].append(name)
        elif drain == gate == "ibias":
            groups["diode"].append(name)
        elif drain == gate == "vss":
            groups["dummy"].append(name)
    return groups, switches


def array_slots(groups):
    """(row, column) of every source of the array; columns -1 and C are the ends."""
    pairs_of = {}
    for bit in range(1, 5):
        units = groups.get(f"bit{bit}", [])
        if len(units) % 2:
            raise SystemExit(f"layout/pi.py: weight bit {bit} has an odd number of units ({len(units)})")
        pairs_of[bit] = [units[index:index + 2] for index in range(0, len(units), 2)]
    count = sum(len(pairs) for pairs in pairs_of.values())
    if count % 2 == 0:
        raise SystemExit(f"layout/pi.py: {count} unit pairs leave no centre column")
    columns = count + 6
    centre = (columns - 1) // 2
    need = {"bit0": 1, "fixed": 1, "held": 4, "diode": 1, "dummy": 9}
    for group, number in need.items():
        if len(groups.get(group, [])) != number:
            raise SystemExit(f"layout/pi.py: the array needs {number} {group} source(s), the schematic has "
                             f"{len(groups.get(group, []))}")
    dummies = list(groups["dummy"])
    slots = {(0, centre): groups["bit0"][0], (1, centre): groups["fixed"][0]}
    order = sorted(groups["held"], key=lambda name: HELD.index(name) if name in HELD else 9)
    for offset, name in zip((-2, -1, 1, 2), order):
        slots[(1, centre + offset)] = name
    slots[(0, centre + 1)] = groups["diode"][0]
    for offset in (-2, -1, 2):
        slots[(0, centre + offset)] = dummies.pop()

    # the remaining pairs from the centre out, the side taken first
    # alternating so that no weight keeps to one side of a row, and the
    # outermost pair spare
    sides = [column for column in range(columns) if abs(column - centre) > 2]
    sides.sort(key=lambda column: (abs(column - centre), (column - centre) * (-1) ** abs(column - centre)))
    spare = sides.pop()
    slots[(0, spare)], slots[(1, columns - 1 - spare)] = dummies.pop(), dummies.pop()
    placed = defaultdict(int)
    for index, column in enumerate(sides):
        bit = max(pairs_of, key=lambda bit: (len(pairs_of[bit]) * (index + 1) / len(sides) - placed[bit], -bit))
        first, second = pairs_of[bit][placed[bit]]
        placed[bit] += 1
        slots[(0, column)], slots[(1, columns - 1 - column)] = first, second
    for row in (0, 1):
        slots[(row, -1)], slots[(row, columns)] = dummies.pop(), dummies.pop()
    return slots, columns


def slot_centre(row, column, columns):
    """Centre of a slot's source gate in nm, against the same point of the
    centre column's lower and upper sources."""
    centre = (columns - 1) // 2
    return (column - centre) * ARRAY_PITCH, (-1 if row == 0 else 1) * source_row()


def source_row():
    """Axis of the array to the middle of a source's channel."""
    return -(array_levels()[4] + SOURCE_HALF)


# ----------------------------------------------------------------------------
# Floor plan of the core
# ----------------------------------------------------------------------------
# From the top: the summing loads, the pair row with an output stage at each
# end, the cascodes under their pairs, the sign switches and their dummies,
# then the array. x = 0 is the axis of the matched halves, and every device
# of the right half is the mirror image of its twin on the left. An HBT is
# placed by its cell's slot in HBT pitches from the axis, any other device by
# the x of its origin in nm, and a leading "-" mirrors the device.
HBT = 7500               # pitch of the fixed npn13G2 cells
TWIST = 700              # crossing of the summing nodes, either side of the axis
PAIRS = [("Qip1", -3.5), ("Qip2", -2.5), ("Qin1", -1.5), ("Qin2", -0.5),
         ("-Qqp2", 0.5), ("-Qqp1", 1.5), ("-Qqn2", 2.5), ("-Qqn1", 3.5)]
CASCODES = [("Qcip", -3.5), ("Qcin", -1.5), ("-Qcqp", 1.5), ("-Qcqn", 3.5)]
# The restoring stages end the pair row. Their followers and tails sit below
# them at the ends of the cascode row, the followers outside the pair row so
# that their bases rise straight to the y nodes.
OUTPUT_STAGE = [("Qa1", -4.5), ("Qr2", -6.5)]
FOLLOWERS = [("Qtp", -5.5), ("Rtp", -51000), ("Qfp", -8.5)]
OUTPUT_TWIN = {"Qa1": "Qa2", "Qr2": "Qr1", "Qfp": "Qfn", "Qtp": "Qtn", "Rtp": "Rtn"}
CORE_END = 68600         # axis to the vss riser at each end of the core
TIE_END = 66000          # axis to each end of the ties along the HBT rows
SIGNS = [("Msip", -27000), ("Mdip", -19500), ("Mdin", -12000), ("Msin", -6500)]
SIGN_TWIN = {"Msip": "Msqn", "Mdip": "Mdqn", "Mdin": "Mdqp", "Msin": "Msqp"}
HELD_RISERS = {"cip": -22000, "cin": -9010, "cqp": 9010, "cqn": 22000}
LOADS = [("Rsp", -25000), ("Csa", -18500), ("Ran", -38000), ("Ryp", -50000)]
LOAD_TWIN = {"Rsp": "Rsn", "Csa": "Csb", "Ran": "Rap", "Ryp": "Ryn"}
# tails and bias in a row of their own below the array, from its left end
BIAS = ["Qtr", "Rtr", "Qta", "Rta", "Qd", "Rd", "Qc", "Mc", "Cc", "Rl"]
BIAS_LEFT = -64000

# ----------------------------------------------------------------------------
# Floor plan of the decode
# ----------------------------------------------------------------------------
# Rows stacked away from the gate lines of the array's channel, below it and
# above it, nearest first, each a row of devices and a channel of tracks
# between the row and the array's channel, in the order written from the row
# outward. The rows above are drawn upside down. Full-swing nets lie nearest
# the devices, then the supplies, and the gate lines, which leave the row for
# the array, outermost with an empty level between them. The rows with the
# smallest gate capacitors lie nearest the array, and the dividers end their
# rows, beside the gate lines' way out.
DECODE_BELOW = [
    (["Rf1", "Cf1", "M1in", "M1ip", "Mb1n", "Mb1p", "M1qn", "M1qp", "Rf0", "Cf0", "M0in", "M0ip", "Mb0n", "Mb0p",
      "M0qn", "M0qp", "R1qd", "C1q", "R1qu", "R1id", "C1i", "R1iu", "R0qd", "C0q", "R0qu", "R0id", "C0i", "R0iu"],
     ["w1f", "b1", "d1q", "d1i", "w1", "w0f", "b0", "d0q", "d0i", "w0", "vss", "vdd",
      "", "g1q", "", "g1i", "", "g0q", "", "g0i"]),
    (["Rf2", "Cf2", "M2in", "M2ip", "Mb2n", "Mb2p", "M2qn", "M2qp", "R2qd", "C2q", "R2qu", "R2id", "C2i", "R2iu"],
     ["w2f", "b2", "d2q", "d2i", "w2", "vss", "vdd", "", "g2q", "", "g2i"]),
    (["Rf3", "Cf3", "M3in", "M3ip", "Mb3n", "Mb3p", "M3qn", "M3qp", "R3qd", "C3q", "R3qu", "R3id", "C3i", "R3iu"],
     ["w3f", "b3", "d3q", "d3i", "w3", "vss", "vdd", "", "g3q", "", "g3i"]),
    (["Rf4", "Cf4", "M4in", "M4ip", "Mb4n", "Mb4p", "M4qn", "M4qp", "R4qd", "C4q", "R4qu", "R4id", "C4i", "R4iu"],
     ["w4f", "b4", "d4q", "d4i", "w4", "vss", "vdd", "", "g4q", "", "g4i"]),
]
DECODE_ABOVE = [
    (["Rx0", "Cx0", "Rx1", "Cx1", "My0n", "My0p", "My1n", "My1p", "Mx1", "Mx2", "Mx3", "Mx4", "Mx5", "Mx6",
      "Mx7", "Mx8", "Rx", "Cx", "Mxan", "Mxap", "Mxbn", "Mxbp", "Mxcn", "Mxcp",
      "Mz1", "Mz2", "Mz3", "Mz4", "Mz5", "Mz6", "Mz7", "Mz8", "Mbfn", "Mbfp", "Mfqn", "Mfqp", "Mfin", "Mfip",
      "Rfqd", "Cfq", "Rfqu", "Rfid", "Cfi", "Rfiu"],
     ["s0x", "s1x", "xb0", "xb1", "xa", "xb", "xc", "xo", "x", "xs1", "xs2", "xi", "za", "zb", "zc", "fs", "bf",
      "dfq", "dfi", "s0", "s1", "s1f", "bs1", "vss", "vdd", "", "gfq", "", "gfi"]),
    (["Minn", "Minp", "Mipn", "Mipp", "Rind", "Cin", "Rinu", "Ripd", "Cip", "Ripu"],
     ["din", "dip", "xi", "xs2", "vss", "vdd", "", "gin", "", "gip"]),
    (["Rfs1", "Cfs1", "Mbs1n", "Mbs1p", "Mqnn", "Mqnp", "Mqpn", "Mqpp", "Rqnd", "Cqn", "Rqnu", "Rqpd", "Cqp", "Rqpu"],
     ["s1f", "bs1", "dqn", "dqp", "s1", "vss", "vdd", "", "gqn", "", "gqp"]),
]
DECODE = DECODE_BELOW + DECODE_ABOVE
# nets shared by two decode rows rise beside the narrowest row between them
DECODE_RISERS = ["xi", "xs2", "s1", "s1f", "bs1"]
BUNDLE_PITCH = 1000      # gate lines rising beside the decode
# from the array outward, the lines with the smallest capacitors first
BUNDLE = ["g0i", "g0q", "gfi", "gfq", "g1i", "g1q", "gip", "gin", "g2i", "g2q", "gqp", "gqn", "g3i", "g3q",
          "g4i", "g4q"]
GATE_LINES = ["g4i", "g3i", "g2i", "g1i", "g0i", "gfi", "gfq", "g0q", "g1q", "g2q", "g3q", "g4q"]
SIGN_GATES = ["gip", "gin", "gqp", "gqn"]
PORTS_ON = {"w0": "w0", "w1": "w1", "w2": "w2", "w3": "w3", "w4": "w4", "s0": "s0", "s1": "s1"}

# ----------------------------------------------------------------------------
# Layers and rules (nm)
# ----------------------------------------------------------------------------
LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
         "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
         "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
         "TopMetal1": (126, 0)}
LABEL = (30, 25)         # Metal3 text
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
SPACE = {"Metal1": 180, "Metal2": 210, "Metal3": 210, "Metal4": 210, "Metal5": 210}

VIA = 190                # Via1 to Via4
PAD = 290                # metal around a via, endcaps included
WIRE = 200               # Metal2 to Metal4
LEVEL = 800              # track pitch in a channel
MARGIN = 700             # device edge to the nearest track edge
DEVICE_GAP = 800
TAP = 1000
TALLEST = 13500          # resistor segments and capacitors
TOP_METAL_SPACE = 1640
SOURCE_HALF = 1000       # a source's origin to the middle of its 2 um channel

# A pMOS finger taller than this gives an NWell over 3 um in both directions,
# from which the kit's deck generates buried n-layer that breaks NBL.a beside
# the well tie
PMOS_FINGER = 2300


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
class Block:
    """Shapes, instances and pins of one device, in its own frame."""

    def __init__(self, name):
        self.name = name
        self.shapes = []        # (layer, box, net)
        self.instances = []     # (cell index, trans)
        self.pins = []          # (net, role, x, y, layer)
        self.box = None

    def add(self, layer, box, net=None):
        self.shapes.append((layer, box, net))
        self.box = box if self.box is None else self.box + box

    def place(self, cell, trans, layout):
        self.instances.append((cell, trans))
        box = layout.cell(cell).bbox().transformed(trans)
        self.box = box if self.box is None else self.box + box

    def pin(self, net, role, x, y, layer):
        self.pins.append((net, role, x, y, layer))


def square(x, y, size):
    half = size // 2
    return db.Box(x - half, y - half, x + half, y + half)


def via_stack(block, x, y, bottom, top, net):
    """Vias from one metal up to another at a point, with pads on each metal."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        if low < level < high:
            # a pad that meets no wire must still hold the minimum area
            block.add(METALS[level], db.Box(x - 250, y - PAD // 2, x + 250, y + PAD // 2), net)
        else:
            block.add(METALS[level], square(x, y, PAD), net)
    for level in range(low, high):
        block.add(VIAS[level], square(x, y, VIA))


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def pcell(layout, name, parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        sys.exit(f"layout/pi.py: the kit's PCell {name} was not found; set KLAYOUT_PATH")
    return cell


def shapes_of(layout, cell, layer):
    index = layout.find_layer(*LAYER[layer])
    if index is None:
        return []
    return sorted((shape.bbox() for shape in db.Region(cell.begin_shapes_rec(index)).merged().each()),
                  key=lambda box: (box.left, box.bottom))


def tap(layout, kind, net):
    """A substrate or well tie, 1 um square, wired up on Metal2."""
    block = Block(kind)
    cell = pcell(layout, kind, {"w": "1u", "l": "1u"})
    block.place(cell.cell_index(), db.Trans(), layout)
    block.add("Metal1", db.Box(80, 30, 920, 970), net)
    via_stack(block, TAP // 2, TAP // 2, "Metal1", "Metal2", net)
    block.pin(net, "tie", TAP // 2, TAP // 2, "Metal2")
    return block


def mos(layout, kind, drain, gate, source, width, length, fingers, tie=True):
    """One transistor, with its tie unless it shares one. Sources join below
    on Metal1, drains on Metal2 across the fingers, and gates above on a poly bar."""
    block = Block(kind)
    cell = pcell(layout, kind, {"w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u", "ng": fingers})
    block.place(cell.cell_index(), db.Trans(), layout)
    finger = width // fingers
    if kind == "pmos" and finger > PMOS_FINGER:
        sys.exit(f"layout/pi.py: a pMOS finger of {finger} nm is wider than {PMOS_FINGER} nm; raise its ng")
    strips = [box for box in shapes_of(layout, cell, "Metal1") if box.bottom >= 0 and box.top <= finger]
    polys = [box for box in shapes_of(layout, cell, "GatPoly")]
    sources, drains = strips[0::2], strips[1::2]

    # sources
    bar = db.Box(sources[0].left, -480, sources[-1].right, -200)
    block.add("Metal1", bar, source)
    for strip in sources:
        block.add("Metal1", db.Box(strip.left, bar.bottom, strip.right, strip.top), source)
    source_x = sources[0].center().x
    via_stack(block, source_x, bar.center().y, "Metal1", "Metal4", source)
    block.pin(source, "s", source_x, bar.center().y, "Metal4")

    # drains
    drain_y = max(140, min(finger // 2, finger - 160)) // 5 * 5
    for strip in drains:
        x = strip.center().x
        block.add("Metal1", db.Box(x - 145, drain_y - 160, x + 145, drain_y + 160), drain)
        block.add("Metal1", strip, drain)
        block.add("Via1", square(x, drain_y, VIA))
    block.add("Metal2", db.Box(drains[0].center().x - 145, drain_y - 100, drains[-1].center().x + 145,
                               drain_y + 100), drain)
    drain_x = drains[-1].center().x
    block.pin(drain, "d", drain_x, drain_y, "Metal2")

    # gates
    gate_x = min(polys[0].center().x, drain_x - 1200)
    contacts = [box.center().x for box in polys]
    block.add("GatPoly", db.Box(min(polys[0].left, contacts[0] - 150), finger + 100,
                                max(polys[-1].right, contacts[-1] + 150), finger + 500))
    for x in contacts:
        block.add("Cont", db.Box(x - 80, finger + 245, x + 80, finger + 405))
    block.add("Metal1", db.Box(min(gate_x - 145, contacts[0] - 130), finger + 180,
                               max(contacts[-1] + 130, gate_x + 200), finger + 470), gate)
    via_stack(block, gate_x, finger + 325, "Metal1", "Metal2", gate)
    block.pin(gate, "g", gate_x, finger + 325, "Metal2")

    # tie to the left, in a well of its own drawn around both for a pMOS
    if tie:
        tie = tap(layout, "ntap1" if kind == "pmos" else "ptap1", "vdd" if kind == "pmos" else "vss")
        shift = block.box.left - DEVICE_GAP - tie.box.right
        merge(block, tie, db.Trans(shift, 0))
        if kind == "pmos":
            top = max(finger + 310, TAP + 240)
            block.add("NWell", db.Box(shift - 240, -310, cell.bbox().right, top))
    return block


def merge(block, other, trans):
    for layer, box, net in other.shapes:
        block.add(layer, box.transformed(trans), net)
    for cell, place in other.instances:
        block.instances.append((cell, trans * place))
    block.box += other.box.transformed(trans)
    for net, role, x, y, layer in other.pins:
        point = trans * db.Point(x, y)
        block.pin(net, role, point.x, point.y, layer)


def npn(layout, fixed, collector, base, emitter):
    """The kit's fixed npn13G2 cell, centred on its emitter. The emitter
    leaves 0.7 um right of centre, clear of the base stack in both directions."""
    block = Block("npn13G2")
    block.place(fixed, db.Trans(), layout)
    block.add("Metal1", db.Box(-925, 1010, 925, 1250), collector)
    block.add("Metal2", db.Box(-925, -785, 925, 770), emitter)
    via_stack(block, -600, 1130, "Metal1", "Metal2", collector)
    block.pin(collector, "c", -600, 1130, "Metal2")
    block.pin(emitter, "e", 700, 0, "Metal2")
    block.add("Metal1", db.Box(-975, -1260, 975, -1020), base)
    via_stack(block, 0, -1140, "Metal1", "Metal4", base)
    block.pin(base, "b", 0, -1140, "Metal4")
    return block


def rppd(layout, first, second, width, length, segments):
    """A poly resistor in series segments side by side, joined at alternate ends."""
    block = Block("rppd")
    piece = round(length / segments / 5) * 5
    cell = pcell(layout, "rppd", {"w": f"{width / 1000:g}u", "l": f"{piece / 1000:g}u"})
    pitch = width + 1000
    for segment in range(segments):
        block.place(cell.cell_index(), db.Trans(segment * pitch, 0), layout)
    bottom_y, top_y = -280, piece + 280
    for segment in range(segments - 1):
        y = top_y if segment % 2 == 0 else bottom_y
        block.add("Metal1", db.Box(segment * pitch + 20, y - 150, (segment + 1) * pitch + width - 20, y + 150))
    middle = width // 2
    via_stack(block, middle, bottom_y, "Metal1", "Metal4", first)
    block.pin(first, "1", middle, bottom_y, "Metal4")
    last = (segments - 1) * pitch + middle
    if segments % 2:
        via_stack(block, last, top_y, "Metal1", "Metal2", second)
        block.pin(second, "2", last, top_y, "Metal2")
    else:
        via_stack(block, last, bottom_y, "Metal1", "Metal4", second)
        block.pin(second, "2", last, bottom_y, "Metal4")
    return block


def cmim(layout, top, bottom, width, length):
    """A MIM capacitor. Its top plate leaves through TopMetal1 to a Metal5
    island above the bottom plate, and both plates drop to Metal4."""
    block = Block("cmim")
    cell = pcell(layout, "cmim", {"w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u"})
    block.place(cell.cell_index(), db.Trans(), layout)
    middle = width // 10 * 5
    island_y = length + 600 + 300 + 310
    block.add("Metal5", square(middle, island_y, 620), top)
    block.add("TopVia1", square(middle, island_y, 420))
    block.add("Via4", square(middle, island_y, VIA))
    block.add("Metal4", square(middle, island_y, PAD), top)
    plate = shapes_of(layout, cell, "TopMetal1")[0]
    block.add("TopMetal1", db.Box(min(plate.left, middle - 820), plate.bottom,
                                  max(plate.right, middle + 820), island_y + 210 + 420))
    block.pin(top, "t", middle, island_y, "Metal4")
    plate_x, plate_y = -300, length + 300
    block.add("Metal5", db.Box(-600, -600, width + 600, length + 600), bottom)
    block.add("Via4", square(plate_x, plate_y, VIA))
    block.add("Metal4", square(plate_x, plate_y, PAD), bottom)
    block.pin(bottom, "b", plate_x, plate_y, "Metal4")
    return block


def mim_shape(width, length, tallest):
    """Width and height of a capacitor as drawn. Only its area counts, so a
    narrow one is widened to the kit's 1.14 um and a tall one laid down."""
    area = width * length
    height = length if length <= tallest else tallest
    width = max(1140, round(area / height / 5) * 5)
    height = round(area / width / 5) * 5
    return width, height


def device_block(layout, fixed, device, tallest=TALLEST, tie=True, segments=None):
    kind, nets, sizes = device
    if kind == "npn":
        blocks = [npn(layout, fixed, *nets) for _ in range(sizes[0])]
        return blocks
    if kind in ("nmos", "pmos"):
        return [mos(layout, kind, *nets, *sizes, tie=tie)]
    if kind == "rppd":
        return [rppd(layout, *nets, *sizes, segments or max(1, -(-sizes[1] // tallest)))]
    return [cmim(layout, *nets, *mim_shape(*sizes, tallest))]


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
class Drawing:
    """The top cell, its placed devices and its wires, every shape with its net."""

    def __init__(self, layout, top, devices):
        self.layout, self.top, self.devices = layout, top, devices
        self.placed = defaultdict(int)
        self.metal = defaultdict(list)      # (layer, net): boxes
        self.spans = {}                     # (net, y): [left, right, width]
        self.pins = {}                      # device: [(net, role, x, y, layer)]
        self.extent = db.Box()
        self.cuts = defaultdict(list)       # (via level, net): centres

    def add(self, layer, box, net=None):
        self.top.shapes(self.layout.layer(*LAYER[layer])).insert(box)
        if net is not None and layer in SPACE:
            self.metal[(layer, net)].append(box)

    def put(self, name, block, x, y, mirror=False, flip=False):
        """A device's block with its origin at (x, y), mirrored in x or y."""
        code = {(False, False): db.Trans.R0, (True, False): db.Trans.M90, (False, True): db.Trans.M0,
                (True, True): db.Trans.R180}[(mirror, flip)]
        trans = db.Trans(code, x, y)
        for layer, box, net in block.shapes:
            self.add(layer, box.transformed(trans), net)
        for cell, place in block.instances:
            self.top.insert(db.CellInstArray(cell, trans * place))
        self.extent += block.box.transformed(trans)
        pins = []
        for net, role, px, py, layer in block.pins:
            point = trans * db.Point(px, py)
            pins.append((net, role, point.x, point.y, layer))
        self.pins.setdefault(name, []).extend(pins)
        return pins

    def device(self, name, x, y, mirror=False, flip=False, tallest=TALLEST, tie=True, pitch=HBT, reverse=False,
               segments=None):
        """Every block of a schematic device, the cells of an npn side by side.
        A resistor may be turned end for end or given its number of segments."""
        if name not in self.devices:
            raise SystemExit(f"layout/pi.py: the floor plan places {name}, which the schematic lacks")
        self.placed[name] += 1
        kind, nets, sizes = self.devices[name]
        device = (kind, nets[::-1] if reverse else nets, sizes)
        blocks = device_block(self.layout, self.fixed, device, tallest, tie, segments)
        pins = []
        for index, block in enumerate(blocks):
            step = -pitch if mirror else pitch
            pins += self.put(name, block, x + index * step, y, mirror, flip)
        return pins

    def connect(self, pin, y, layer=None, piece=None):
        """A straight lead from a pin to the track of its net at y, on the
        pin's metal or, through a via at the pin, on another."""
        net, _, px, py, own = pin
        layer = layer or own
        if layer != own:
            # pads stretched along the wire, since the pin's own pad is too
            # small for the metal's minimum area once the wire leaves it
            self.via(net, px, py, own, layer, db.Box(px - PAD // 2, py - 260, px + PAD // 2, py + 260))
        self.add(layer, db.Box(px - WIRE // 2, min(py, y) - WIRE // 2, px + WIRE // 2, max(py, y) + WIRE // 2), net)
        self.via(net, px, y, layer, "Metal3")
        self.reach(net, y, px, piece=piece)

    def via(self, net, x, y, lower, upper, pad=None):
        """Vias between two metals at a point. A via whose pads would come
        closer than the metal space to another of its net is left out, and
        their pads are joined."""
        low, high = METALS.index(lower), METALS.index(upper)
        if low > high:
            low, high = high, low
        for level in range(low, high + 1):
            if pad is None and low < level < high:
                # a pad that meets no wire must still hold the minimum area
                self.add(METALS[level], db.Box(x - 250, y - PAD // 2, x + 250, y + PAD // 2), net)
            else:
                self.add(METALS[level], pad or square(x, y, PAD), net)
        for level in range(low, high):
            near = [(vx, vy) for vx, vy in self.cuts[(level, net)] if abs(vx - x) < 500 and abs(vy - y) < 500]
            if near:
                vx, vy = near[0]
                bridge = db.Box(min(vx, x) - PAD // 2, min(vy, y) - PAD // 2, max(vx, x) + PAD // 2, max(vy, y) + PAD // 2)
                self.add(METALS[level], bridge, net)
                self.add(METALS[level + 1], bridge, net)
                continue
            self.cuts[(level, net)].append((x, y))
            self.add(VIAS[level], square(x, y, VIA))

    def reach(self, net, y, x, width=WIRE, piece=None):
        """Stretches the track of a net at y, or a separate piece of it, to x."""
        span = self.spans.setdefault((net, y, piece), [x, x, width])
        span[0], span[1], span[2] = min(span[0], x), max(span[1], x), max(span[2], width)

    def riser(self, net, x, levels, layer="Metal2", width=WIRE):
        """A vertical wire joining the tracks of a net at the given levels."""
        self.add(layer, db.Box(x - width // 2, min(levels) - PAD // 2, x + width // 2, max(levels) + PAD // 2), net)
        for y in levels:
            self.via(net, x, y, layer, "Metal3")
            self.reach(net, y, x)

    def tracks(self):
        for (net, y, _), (left, right, width) in self.spans.items():
            if right - left < 1000:
                right = left + 1000
            self.add("Metal3", db.Box(left - PAD // 2, y - width // 2, right + PAD // 2, y + width // 2), net)

    def label(self, net):
        spans = [(y, span) for (name, y, _), span in self.spans.items() if name == net]
        if not spans:
            raise SystemExit(f"layout/pi.py: the port {net} has no track")
        y, (left, right, _) = min(spans, key=lambda item: (item[1][0], item[0]))
        self.top.shapes(self.layout.layer(*LABEL)).insert(db.Text(net, db.Trans(left, y)))

    def conflicts(self):
        """Places where wires of two nets touch or come closer than the metal's space."""
        found = []
        for layer, space in SPACE.items():
            boxes = []
            for (name, net), shapes in self.metal.items():
                if name == layer:
                    boxes += [(box.enlarged(space // 2 - 1, space // 2 - 1), net) for box in shapes]
            boxes.sort(key=lambda item: item[0].left)
            active = []
            for box, net in boxes:
                active = [(other, name) for other, name in active if other.right >= box.left]
                for other, name in active:
                    if name != net and other.overlaps(box):
                        centre = (other & box).center()
                        found.append(f"{layer} {net} / {name} at {centre.x / 1000:.2f}, {centre.y / 1000:.2f} um")
                active.append((box, net))
        return found


def channel(levels, bottom):
    """y of each level of a channel above a row whose top is at bottom; an
    empty name keeps a level free."""
    return {net: bottom + MARGIN + index * LEVEL for index, net in enumerate(levels) if net}


def floor_plan(devices):
    """Every device that the floor plan places, once for each time it does."""
    groups, switches = array_groups(devices)
    slots, _ = array_slots(groups)
    names = list(slots.values())
    for name in slots.values():
        drain = devices[name][1][0]
        names += [switch for switch, _ in switches.get(drain, {}).values()]
    for table, twins in ((SIGNS, SIGN_TWIN), (OUTPUT_STAGE, OUTPUT_TWIN), (FOLLOWERS, OUTPUT_TWIN), (LOADS, LOAD_TWIN)):
        for name, _ in table:
            names += [name, twins[name]]
    names += [name.lstrip("-") for name, _ in PAIRS + CASCODES] + BIAS
    names += [name for row, _ in DECODE for name in row]
    return names


def check_floor_plan(devices):
    names = floor_plan(devices)
    missing = sorted(set(devices) - set(names))
    twice = sorted({name for name in names if names.count(name) > 1})
    unknown = sorted(set(names) - set(devices))
    if missing or twice or unknown:
        raise SystemExit(f"layout/pi.py: floor plan and schematic disagree: not placed {missing}, "
                         f"placed twice {twice}, not in the schematic {unknown}")


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pi")
    kit = db.Layout()
    kit.read(str(FIXED_CELLS))
    fixed = layout.create_cell("npn13G2")
    fixed.copy_tree(kit.cell("npn13G2"))
    ports, devices = read_netlist(SCHEMATIC.read_text())
    check_floor_plan(devices)
    draw = Drawing(layout, top, devices)
    draw.fixed = fixed.cell_index()

    draw_array(draw, devices)
    core = draw_core(draw, devices)
    draw_decode(draw, devices, core)
    draw.tracks()

    missing = sorted(set(devices) - set(draw.placed))
    twice = sorted(name for name, count in draw.placed.items() if count > 1)
    if missing or twice:
        raise SystemExit(f"layout/pi.py: floor plan and schematic disagree: not placed {missing}, placed twice {twice}")
    for port in ports:
        draw.label(port)
    return layout, draw


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------
# Channel B, on the axis, holds the gate lines and, on each side of them, a
# copy of each bus for the switch row on that side, so that no bus lead
# crosses a gate line. The lower half is drawn first and the upper one as
# its mirror image.
GATE_PITCH = 1200        # gate lines, 1 um apart
BUS_GAP = 1800           # gate lines to the nearer bus
BUS_PITCH = 2400         # between the two buses of one side
SWITCH_Q = 1800          # Q switch right of the I switch
SOURCE_X = 2000          # source's origin in its column
SWITCH_X = 1000          # I switch's origin in its column
LOCAL_GAP = 1600         # unit nodes to the ibias line


def array_levels():
    """Heights of the array's tracks and rows below its axis; the upper half
    negates them."""
    gates = {net: round((index - (len(GATE_LINES) - 1) / 2) * GATE_PITCH) for index, net in enumerate(GATE_LINES)}
    edge = max(gates.values()) + BUS_GAP
    buses = {("qbus", 0): -edge, ("ibus", 0): -edge - BUS_PITCH, ("qbus", 1): edge, ("ibus", 1): edge + BUS_PITCH}
    switch_dy = -edge - BUS_PITCH - WIRE // 2 - 600 - 2000
    unit_top = switch_dy - 480 - MARGIN
    local = {"n": unit_top, "ibias": unit_top - LOCAL_GAP}
    source_dy = local["ibias"] - 100 - 600 - 2500
    rail = source_dy - 480 - MARGIN - 100
    return gates, buses, switch_dy, local, source_dy, rail


def draw_array(draw, devices):
    groups, switches = array_groups(devices)
    slots, columns = array_slots(groups)
    centre = (columns - 1) // 2
    gates, buses, switch_dy, local, source_dy, rail = array_levels()
    held_levels = {"cip": -rail + 1200, "cqn": -rail + 1200, "cin": -rail + 2000, "cqp": -rail + 2000,
                   "ibus": -rail + 3200, "qbus": -rail + 3200}
    left_x = (-1 - centre) * ARRAY_PITCH - 2500
    right_x = (columns - centre) * ARRAY_PITCH + 5000

    for (row, column), name in sorted(slots.items()):
        sign = 1 if row else -1
        x = (column - centre) * ARRAY_PITCH - ARRAY_PITCH // 2
        flip = bool(row)
        pins = draw.device(name, x + SOURCE_X, -source_dy if row else source_dy, flip=flip)
        kind, (drain, gate, source), _ = devices[name]
        for pin in pins:
            net, role = pin[0], pin[1]

            # ties and sources drop to the rail; a dummy's gate and drain
            # meet on a short piece of vss at the unit node level
            if role in ("s", "tie"):
                draw.connect(pin, sign * -rail)
            elif net == "vss":
                draw.connect(pin, sign * -local["n"], piece=(row, column))
                if role == "d":
                    draw.connect(pin, sign * -rail)
            elif net == "ibias":
                draw.connect(pin, sign * -local["ibias"])
            elif net in HELD_RISERS:
                draw.connect(pin, held_levels[net])
            else:
                draw.connect(pin, sign * -local["n"])
        if drain not in switches:
            continue
        for index, bus_net in enumerate(("ibus", "qbus")):
            switch, gate_net = switches[drain][bus_net]
            # the upper row's leads cross the channel on Metal4, clear of the lower row's
            y = -switch_dy if row else switch_dy
            for pin in draw.device(switch, x + SWITCH_X + index * SWITCH_Q, y, flip=flip, tie=False):
                if pin[1] == "s":
                    draw.connect(pin, sign * -local["n"])
                elif pin[0] in gates:
                    draw.connect(pin, gates[pin[0]], "Metal4" if row else "Metal2")
                else:
                    draw.connect(pin, buses[(pin[0], row)], "Metal4" if row else "Metal2")

    # rails end on vss risers at both edges, ibias joins its two tracks at
    # the right edge, away from the decode, and each bus its two copies at
    # its own edge
    draw.riser("vss", left_x - 1600, [rail, -rail], width=600)
    draw.riser("vss", right_x + 1600, [rail, -rail], width=600)
    draw.riser("ibias", right_x, [local["ibias"], -local["ibias"]])
    draw.riser("ibus", left_x - 600, [buses[("ibus", 0)], buses[("ibus", 1)], held_levels["ibus"]])
    draw.riser("qbus", right_x - 1000, [buses[("qbus", 0)], buses[("qbus", 1)], held_levels["qbus"]])
    draw.array = {"bus": gates, "rail": -rail, "held": held_levels, "bottom": rail - 300,
                  "centre_column": centre, "columns": columns, "slots": slots}



# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
def draw_core(draw, devices):
    held = draw.array["held"]
    sign_dy = max(held.values()) + WIRE // 2 + MARGIN + 480
    sign_pins = []
    for name, x in SIGNS:
        for twin, mirror, position in ((name, False, x), (SIGN_TWIN[name], True, -x)):
            sign_pins += draw.device(twin, position, sign_dy, mirror=mirror)
    sign_top = sign_dy + 4500
    c_levels = ["vss", "gip", "gin", "gqp", "gqn", "cip", "cin"]
    c_channel = channel(c_levels, sign_top)
    c_channel.update({"cqn": c_channel["cip"], "cqp": c_channel["cin"], "etp": c_channel["cip"],
                      "etn": c_channel["cip"]})
    for pin in sign_pins:
        net, role = pin[0], pin[1]
        if role == "s" and net in ("ibus", "qbus"):
            draw.connect(pin, held[net])
        elif role == "tie":
            draw.connect(pin, c_channel["vss"])
        else:
            draw.connect(pin, c_channel[net])
    for net, x in HELD_RISERS.items():
        draw.riser(net, x, [held[net], c_channel[net]])

    # cascodes under their pairs
    cascode_y = c_channel["cin"] + WIRE // 2 + MARGIN + 3330
    p_levels = ["vcs", "tip", "vcc", "ta", "tr", "outp", "vss", "ip", "in"]
    p_channel = channel(p_levels, cascode_y + 3780)
    p_channel.update({"qp": p_channel["ip"], "qn": p_channel["in"], "outn": p_channel["outp"]})
    for tail in ("tin", "tqp", "tqn"):
        p_channel[tail] = p_channel["tip"]
    for name, slot in CASCODES:
        mirror = name.startswith("-")
        for pin in draw.device(name.lstrip("-"), round(slot * HBT), cascode_y, mirror=mirror):
            if pin[1] == "e":
                draw.connect(pin, c_channel[pin[0]])
            else:
                draw.connect(pin, p_channel[pin[0]])

    # followers and their tails, the base of each rising to its y node
    follower_pins = []
    for name, slot in FOLLOWERS:
        for twin, mirror in ((name, False), (OUTPUT_TWIN[name], True)):
            if devices[twin][0] == "npn":
                x = round(slot * HBT) * (-1 if mirror else 1)
                follower_pins += draw.device(twin, x, cascode_y, mirror=mirror)
            else:
                x = slot * (-1 if mirror else 1)
                follower_pins += draw.device(twin, x, cascode_y - 2500, mirror=mirror, segments=2)
    # tails and bias in a row below the array, under its lower rail, with
    # their lines rising right of the array to the cascode row's channel
    rail = -draw.array["rail"]
    z_levels = ["vss", "vcc", "vcs", "ta", "tr", "eta", "etr", "vd", "vcd"]
    z_channel = {net: rail - index * LEVEL for index, net in enumerate(z_levels)}
    top = min(z_channel.values()) - WIRE // 2 - MARGIN
    x = BIAS_LEFT
    for name in BIAS:
        draw.placed[name] += 1
        for block in device_block(draw.layout, draw.fixed, devices[name], tallest=12000):
            box = block.box
            for pin in draw.put(name, block, x - box.left, top - box.top):
                draw.connect(pin, z_channel[pin[0]])
            x += box.width() + DEVICE_GAP
    if x > CORE_END:
        raise SystemExit(f"layout/pi.py: the bias row ends at {x / 1000:.1f} um, past the core's end")
    for index, net in enumerate(("vcs", "ta", "tr", "vcc")):
        draw.riser(net, CORE_END + 2500 + index * 1200, [z_channel[net], p_channel[net]])
    core_right = CORE_END + 2500 + 3 * 1200

    # pairs, and the output stages at the two ends
    pair_y = p_channel["in"] + WIRE // 2 + MARGIN + 3330
    s_levels = ["vss", "sum1", "sum2", "vss", "l", "y"]
    s_channel = channel(s_levels, pair_y + 3780)

    # sump runs low on the left and high on the right, sumn the other way
    # round, and they cross over at the axis, so each sees both levels alike
    def s_level(net, x):
        if net not in ("sump", "sumn"):
            return s_channel[net]
        return s_channel["sum1" if (net == "sump") == (x < 0) else "sum2"]

    for net, level in (("ln", "l"), ("lp", "l"), ("yp", "y"), ("yn", "y")):
        s_channel[net] = s_channel[level]
    for pin in follower_pins:
        net, role = pin[0], pin[1]
        if net in ("vss", "etp", "etn"):
            draw.connect(pin, c_channel[net])
        elif role == "b" and net != "vcs":
            draw.connect(pin, s_channel[net])
        else:
            draw.connect(pin, p_channel[net])
    for name, slot in PAIRS:
        mirror = name.startswith("-")
        for pin in draw.device(name.lstrip("-"), round(slot * HBT), pair_y, mirror=mirror):
            draw.connect(pin, s_level(pin[0], pin[2]) if pin[1] == "c" else p_channel[pin[0]])
    for name, slot in OUTPUT_STAGE:
        for twin, mirror, position in ((name, False, round(slot * HBT)), (OUTPUT_TWIN[name], True, -round(slot * HBT))):
            for pin in draw.device(twin, position, pair_y, mirror=mirror):
                net, role = pin[0], pin[1]
                if role == "e":
                    draw.connect(pin, p_channel[net])
                else:
                    draw.connect(pin, s_level(net, pin[2]))

    # substrate ties along the HBT rows, under the vss tracks of the
    # channels above the cascodes and the pairs, tied up at every gap
    # between two HBT cells
    for y in (p_channel["vss"], s_channel["vss"]):
        cell = pcell(draw.layout, "ptap1", {"w": f"{2 * TIE_END / 1000:g}u", "l": "1u"})
        draw.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(-TIE_END, y - 500)))
        for slot in range(-(TIE_END // HBT), TIE_END // HBT + 1):
            draw.via("vss", slot * HBT, y, "Metal1", "Metal3")
            draw.reach("vss", y, slot * HBT)

    # summing loads
    load_y = s_channel["y"] + WIRE // 2 + MARGIN + 300
    t_channel = {"vcc": load_y + 11500}
    for name, x in LOADS:
        for twin, mirror, position in ((name, False, x), (LOAD_TWIN[name], True, -x)):
            kind = devices[twin][0]
            for pin in draw.device(twin, position, load_y + (280 if kind == "rppd" else 600),
                                   mirror=mirror, tallest=8000, reverse=kind == "rppd"):
                net = pin[0]
                draw.connect(pin, t_channel["vcc"] if net == "vcc" else s_level(net, pin[2]))

    low, high, middle = s_channel["sum1"], s_channel["sum2"], (s_channel["sum1"] + s_channel["sum2"]) // 2
    for net, start, end, layer in (("sump", low, high, "Metal4"), ("sumn", high, low, "Metal2")):
        draw.via(net, -TWIST, start, "Metal3", layer)
        draw.via(net, TWIST, end, "Metal3", layer)
        half = PAD // 2
        draw.add(layer, db.Box(-TWIST - half, min(start, middle) - half, -TWIST + half, max(start, middle) + half), net)
        draw.add(layer, db.Box(-TWIST - half, middle - half, TWIST + half, middle + half), net)
        draw.add(layer, db.Box(TWIST - half, min(end, middle) - half, TWIST + half, max(end, middle) + half), net)
        draw.reach(net, start, -TWIST)
        draw.reach(net, end, TWIST)

    # supplies at the ends of the core
    left_end = -CORE_END
    right_end = CORE_END
    vss_levels = [c_channel["vss"], p_channel["vss"], s_channel["vss"]]
    for x in (left_end, right_end):
        draw.riser("vss", x, vss_levels + [draw.array["rail"]], width=600)
        draw.riser("vcc", x + (1200 if x > 0 else -1200), [p_channel["vcc"], t_channel["vcc"]], width=600)
    return {"c": c_channel, "left": left_end - 2000, "bottom": draw.array["bottom"], "vss_x": left_end,
            "vss_span": (draw.array["rail"], s_channel["vss"])}


# ----------------------------------------------------------------------------
# Decode
# ----------------------------------------------------------------------------
def draw_decode(draw, devices, core):
    """Rows of the decode left of the core, inside a substrate-tie ring, and
    the gate lines from their rows to the array and the sign switches."""
    bundle = {net: core["left"] - 1500 - index * BUNDLE_PITCH for index, net in enumerate(BUNDLE)}
    shield_x = min(bundle.values()) - 1500
    right = shield_x - 2500
    for names, _ in DECODE:
        for name in names:
            if name not in devices:
                raise SystemExit(f"layout/pi.py: the floor plan places {name}, which the schematic lacks")

    # each side from the array's gate lines outward; the upper rows upside down
    draw.decode_tracks = defaultdict(list)
    spans = []                  # (bottom, top, left) of every row
    shared = defaultdict(list)
    gates = draw.array["bus"].values()
    for rows, sign, start in ((DECODE_BELOW, -1, min(gates) - LEVEL), (DECODE_ABOVE, 1, max(gates) + LEVEL)):
        edge = start
        for names, levels in rows:
            blocks = [(name, block) for name in names for block in device_block(draw.layout, draw.fixed, devices[name])]
            width = sum(block.box.width() + DEVICE_GAP for _, block in blocks)
            height = max(block.box.height() for _, block in blocks)
            tracks = {net: edge + sign * (len(levels) - 1 - index) * LEVEL for index, net in enumerate(levels) if net}
            inner = edge + sign * (len(levels) - 1) * LEVEL + sign * (WIRE // 2 + MARGIN)
            x = right - width
            pins = []
            for name, block in blocks:
                box = block.box
                if sign < 0:
                    pins += draw.put(name, block, x - box.left, inner - box.top)
                else:
                    pins += draw.put(name, block, x - box.left, inner + box.top, flip=True)
                x += box.width() + DEVICE_GAP
            for name in names:
                draw.placed[name] += 1
            for pin in pins:
                if pin[0] not in tracks:
                    raise SystemExit(f"layout/pi.py: decode net {pin[0]} has no level in its row")
                draw.connect(pin, tracks[pin[0]])
            for net, level in tracks.items():
                draw.decode_tracks[net].append(level)
                if net in bundle:
                    draw.riser(net, bundle[net], [level])
                if net in DECODE_RISERS:
                    shared[net].append(level)
            far = inner + sign * height
            spans.append((min(edge, far), max(edge, far), right - width))
            edge = far + sign * 1300

    # nets shared by rows rise beside the narrowest row they pass, and the
    # supplies at the decode's left edge
    for index, net in enumerate(DECODE_RISERS):
        low, high = min(shared[net]), max(shared[net])
        left = min(row_left for bottom, top, row_left in spans if bottom < high and top > low)
        draw.riser(net, left - 2000 - index * 1500, shared[net])
    x = min(row_left for _, _, row_left in spans) - 2000 - len(DECODE_RISERS) * 1500
    for net in ("vss", "vdd"):
        draw.riser(net, x, draw.decode_tracks[net], width=600)
        x -= 1500
    first_bottom = min(bottom for bottom, _, _ in spans)
    y = max(top for _, top, _ in spans)

    # substrate-tie ring, its sides joined on Metal1 across the corners and
    # tied to the shield through vias along the right side
    bottom, top = first_bottom - 1500, y + 1500
    left = x - 500
    sides = [(left - 1000, bottom, 1000, top - bottom), (shield_x - 500, bottom, 1000, top - bottom),
             (left + 1000, bottom, shield_x - left - 2500, 1000), (left + 1000, top - 1000, shield_x - left - 2500, 1000)]
    for x0, y0, width, height in sides:
        cell = pcell(draw.layout, "ptap1", {"w": f"{width / 1000:g}u", "l": f"{height / 1000:g}u"})
        draw.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x0, y0)))
    for y0 in (bottom, top - 1000):
        draw.add("Metal1", db.Box(left - 920, y0 + 80, shield_x - 420, y0 + 920), "vss")
    shield_levels = draw.decode_tracks["vss"]
    for y0 in range(min(shield_levels) + 1000, min(max(shield_levels), top - 1000) - 1000, 2000):
        draw.via("vss", shield_x, y0, "Metal1", "Metal2")

    # gate lines into the array and the sign row, behind the vss shield
    bus = draw.array["bus"]
    for net in GATE_LINES:
        draw.riser(net, bundle[net], draw.decode_tracks[net] + [bus[net]])
    for net in SIGN_GATES:
        draw.riser(net, bundle[net], draw.decode_tracks[net] + [core["c"][net]])
    draw.riser("vss", shield_x, draw.decode_tracks["vss"], width=600)

    # one vss track of the decode goes on to the core's vss riser, at a
    # height where it meets no track of the sign row's channel
    low, high = core["vss_span"]
    joins = [y for y in draw.decode_tracks["vss"] if low + 1000 < y < high - 1000
             and all(abs(y - level) > 1000 for level in core["c"].values())]
    if not joins:
        raise SystemExit("layout/pi.py: no decode vss track reaches the core's vss riser")
    draw.riser("vss", core["vss_x"], joins[:1], width=600)


# ----------------------------------------------------------------------------
# Wiring figures from an extraction
# ----------------------------------------------------------------------------
SUPPLIES = ("vss", "vdd", "vcc")
SWING = 1.2              # V, a full-swing decode net
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    text = text.lower()
    try:
        return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)
    except (ValueError, IndexError) as error:
        raise NetlistError(f"garbled capacitance {text}") from error


def couplings(text):
    """Capacitance between each pair of nets of an extracted netlist, in F."""
    pairs = defaultdict(float)
    found = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or not re.fullmatch(r"C\w*", fields[0]):
            continue
        if len(fields) < 4:
            raise NetlistError(f"garbled capacitor: {line}")
        found = True
        first, second = sorted(fields[1:3])
        pairs[(first, second)] += farads(fields[3])
    if not found:
        raise NetlistError("the extraction holds no capacitor")
    return pairs


def wiring(pairs):
    """Total wiring capacitance of every net."""
    total = defaultdict(float)
    for (first, second), value in pairs.items():
        total[first] += value
        total[second] += value
    return total


def between(pairs, net, others):
    return sum(value for (first, second), value in pairs.items()
               if (first == net and second in others) or (second == net and first in others))


def decode_nets(devices):
    """Nets of the decode that swing rail to rail: every net of its devices
    but the supplies and the filtered gate lines."""
    names = {name for names, _ in DECODE for name in names}
    nets = {net for name in names for net in devices[name][1]}
    return nets - set(SUPPLIES) - set(GATE_LINES) - set(SIGN_GATES)


def figures(pairs, devices):
    total = wiring(pairs)
    swinging = decode_nets(devices)
    rows = {}
    for net in ("sump", "sumn", "ibus", "qbus", "ibias", "cip", "cin", "cqp", "cqn"):
        rows[net] = total.get(net, 0.0)
    rows["sump - sumn"] = abs(rows["sump"] - rows["sumn"])
    rows["ibias to a bus"] = max(between(pairs, "ibias", {"ibus"}), between(pairs, "ibias", {"qbus"}))
    for bus in ("ibus", "qbus"):
        rows[f"kick into {bus}"] = between(pairs, bus, swinging) * SWING
    return rows


AIMS = {"sump - sumn": 0.5e-15, "ibus": 30e-15, "qbus": 30e-15, "ibias": 30e-15, "ibias to a bus": 2e-15,
        "cip": 10e-15, "cin": 10e-15, "cqp": 10e-15, "cqn": 10e-15, "kick into ibus": 1e-15,
        "kick into qbus": 1e-15}


def report(path):
    _, devices = read_netlist(SCHEMATIC.read_text())
    rows = figures(couplings(Path(path).read_text()), devices)
    for name, value in rows.items():
        unit = "fC" if name.startswith("kick") else "fF"
        aim = f"under {AIMS[name] * 1e15:g} {unit}" if name in AIMS else ""
        verdict = "" if name not in AIMS else ("met" if value < AIMS[name] else "missed")
        print(f"{name:16} {value * 1e15:8.2f} {unit}  {aim:14} {verdict}")
    return rows


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--report":
        report(sys.argv[2])
        return
    layout, draw = build()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"layout/pi.py: wrote {OUTPUT.relative_to(ROOT)}")
    found = draw.conflicts()
    for line in found[:40]:
        print(f"layout/pi.py: too close: {line}")
    if found:
        sys.exit(f"layout/pi.py: {len(found)} places where two nets touch or crowd")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--report"]:
        main()
        sys.exit(0)
    import klayout.db as db

    if "PDK_ROOT" not in os.environ:
        sys.exit("layout/pi.py: PDK_ROOT is not set")
    PDK = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    FIXED_CELLS = PDK / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
    for folder in ("python", "python/pycell4klayout-api/source/python"):
        sys.path.append(str(PDK / "libs.tech/klayout" / folder))
    import sg13g2_pycell_lib  # noqa: E402,F401
    main()
