#!/usr/bin/env python3
# ============================================================================
# layout/pi.py : drawn phase interpolator on IHP SG13G2
# ============================================================================
import os
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
if "PDK_ROOT" not in os.environ:
    sys.exit("layout/pi.py: PDK_ROOT is not set")
PDK = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
FIXED_CELLS = PDK / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
OUTPUT = ROOT / "build/gds/pi.gds"

# The kit's PCells, as KLayout's own start-up would load them
for folder in ("python", "python/pycell4klayout-api/source/python"):
    sys.path.append(str(PDK / "libs.tech/klayout" / folder))
import sg13g2_pycell_lib  # noqa: E402,F401

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Nets are collector base emitter (npn), drain gate source (nmos, pmos), the
# two ends (rppd) and top plate then bottom plate (cmim). Bodies are vss and
# vdd, and the substrate is vss. An npn of Nx = n is drawn as n of the kit's
# fixed Nx = 1 cells in parallel, which pass the kit's DRC deck as drawn.
DEVICES = """
Qip1   npn   sumn   ip     tip    1
Qip2   npn   sump   in     tip    1
Qin1   npn   sump   ip     tin    1
Qin2   npn   sumn   in     tin    1
Qqp1   npn   sumn   qp     tqp    1
Qqp2   npn   sump   qn     tqp    1
Qqn1   npn   sump   qp     tqn    1
Qqn2   npn   sumn   qn     tqn    1
Qcip   npn   tip    vcs    cip    2
Qcin   npn   tin    vcs    cin    2
Qcqp   npn   tqp    vcs    cqp    2
Qcqn   npn   tqn    vcs    cqn    2
Rsp    rppd  vcc    sump          4u     2.9u
Rsn    rppd  vcc    sumn          4u     2.9u
Cs     cmim  sump   sumn          16u    16u
Msip   nmos  cip    gip    ibus   32u    0.13u  8
Msin   nmos  cin    gin    ibus   32u    0.13u  8
Msqp   nmos  cqp    gqp    qbus   32u    0.13u  8
Msqn   nmos  cqn    gqn    qbus   32u    0.13u  8
Mdip   nmos  cip    gin    cip    16u    0.13u  4
Mdin   nmos  cin    gip    cin    16u    0.13u  4
Mdqp   nmos  cqp    gqn    cqp    16u    0.13u  4
Mdqn   nmos  cqn    gqp    cqn    16u    0.13u  4
Mfi    nmos  ibus   gfi    nf     1.5u   0.13u  1
Mfq    nmos  qbus   gfq    nf     1.5u   0.13u  1
Mf     nmos  nf     ibias  vss    2u     1u     1
M0i    nmos  ibus   g0i    n0     1.5u   0.13u  1
M0q    nmos  qbus   g0q    n0     1.5u   0.13u  1
M0     nmos  n0     ibias  vss    2u     1u     1
M1i    nmos  ibus   g1i    n1     3u     0.13u  2
M1q    nmos  qbus   g1q    n1     3u     0.13u  2
M1     nmos  n1     ibias  vss    4u     1u     2
M2i    nmos  ibus   g2i    n2     6u     0.13u  2
M2q    nmos  qbus   g2q    n2     6u     0.13u  2
M2     nmos  n2     ibias  vss    8u     1u     4
M3i    nmos  ibus   g3i    n3     12u    0.13u  4
M3q    nmos  qbus   g3q    n3     12u    0.13u  4
M3     nmos  n3     ibias  vss    16u    1u     8
M4i    nmos  ibus   g4i    n4     24u    0.13u  8
M4q    nmos  qbus   g4q    n4     24u    0.13u  8
M4     nmos  n4     ibias  vss    32u    1u     16
Mkip   nmos  cip    ibias  vss    2u     1u     1
Mkin   nmos  cin    ibias  vss    2u     1u     1
Mkqp   nmos  cqp    ibias  vss    2u     1u     1
Mkqn   nmos  cqn    ibias  vss    2u     1u     1
Rf0    rppd  w0     w0f           1u     12.6u
Cf0    cmim  w0f    vss           1.15u  1.15u
Mb0n   nmos  b0     w0f    vss    0.9u   0.13u  1
Mb0p   pmos  b0     w0f    vdd    1.35u  0.13u  1
M0qn   nmos  d0q    b0     vss    0.9u   0.13u  1
M0qp   pmos  d0q    b0     vdd    1.8u   0.13u  1
R0qd   rppd  d0q    g0q           1.5u   57.3u
R0qu   rppd  g0q    vdd           1.5u   46.9u
C0q    cmim  g0q    vss           1.15u  1.15u
M0in   nmos  d0i    w0f    vss    0.9u   0.13u  1
M0ip   pmos  d0i    w0f    vdd    1.35u  0.13u  1
R0id   rppd  d0i    g0i           1.5u   57.3u
R0iu   rppd  g0i    vdd           1.5u   46.9u
C0i    cmim  g0i    vss           1.15u  1.15u
Rf1    rppd  w1     w1f           2u     12.6u
Cf1    cmim  w1f    vss           2u     2.4u
Mb1n   nmos  b1     w1f    vss    1.2u   0.13u  2
Mb1p   pmos  b1     w1f    vdd    1.8u   0.13u  2
M1qn   nmos  d1q    b1     vss    1.2u   0.13u  2
M1qp   pmos  d1q    b1     vdd    2.4u   0.13u  2
R1qd   rppd  d1q    g1q           2u     63.7u
R1qu   rppd  g1q    vdd           2u     52.1u
C1q    cmim  g1q    vss           2u     3u
M1in   nmos  d1i    w1f    vss    1.2u   0.13u  2
M1ip   pmos  d1i    w1f    vdd    1.8u   0.13u  2
R1id   rppd  d1i    g1i           2u     63.7u
R1iu   rppd  g1i    vdd           2u     52.1u
C1i    cmim  g1i    vss           2u     3u
Rf2    rppd  w2     w2f           2u     12.6u
Cf2    cmim  w2f    vss           2u     8u
Mb2n   nmos  b2     w2f    vss    1.92u  0.13u  4
Mb2p   pmos  b2     w2f    vdd    2.88u  0.13u  4
M2qn   nmos  d2q    b2     vss    1.92u  0.13u  4
M2qp   pmos  d2q    b2     vdd    3.84u  0.13u  4
R2qd   rppd  d2q    g2q           3.2u   63.7u
R2qu   rppd  g2q    vdd           3.2u   52.1u
C2q    cmim  g2q    vss           2u     7.4u
M2in   nmos  d2i    w2f    vss    1.92u  0.13u  4
M2ip   pmos  d2i    w2f    vdd    2.88u  0.13u  4
R2id   rppd  d2i    g2i           3.2u   63.7u
R2iu   rppd  g2i    vdd           3.2u   52.1u
C2i    cmim  g2i    vss           2u     7.4u
Rf3    rppd  w3     w3f           4u     12.6u
Cf3    cmim  w3f    vss           2u     16u
Mb3n   nmos  b3     w3f    vss    2.8u   0.13u  8
Mb3p   pmos  b3     w3f    vdd    4.16u  0.13u  8
M3qn   nmos  d3q    b3     vss    2.8u   0.13u  8
M3qp   pmos  d3q    b3     vdd    5.52u  0.13u  8
R3qd   rppd  d3q    g3q           4.6u   63.7u
R3qu   rppd  g3q    vdd           4.6u   52.1u
C3q    cmim  g3q    vss           2u     17.5u
M3in   nmos  d3i    w3f    vss    2.8u   0.13u  8
M3ip   pmos  d3i    w3f    vdd    4.16u  0.13u  8
R3id   rppd  d3i    g3i           4.6u   63.7u
R3iu   rppd  g3i    vdd           4.6u   52.1u
C3i    cmim  g3i    vss           2u     17.5u
Rf4    rppd  w4     w4f           8u     12.6u
Cf4    cmim  w4f    vss           2u     32u
Mb4n   nmos  b4     w4f    vss    4.8u   0.13u  16
Mb4p   pmos  b4     w4f    vdd    7.2u   0.13u  16
M4qn   nmos  d4q    b4     vss    4.8u   0.13u  16
M4qp   pmos  d4q    b4     vdd    9.6u   0.13u  16
R4qd   rppd  d4q    g4q           8u     63.7u
R4qu   rppd  g4q    vdd           8u     52.1u
C4q    cmim  g4q    vss           2u     37u
M4in   nmos  d4i    w4f    vss    4.8u   0.13u  16
M4ip   pmos  d4i    w4f    vdd    7.2u   0.13u  16
R4id   rppd  d4i    g4i           8u     63.7u
R4iu   rppd  g4i    vdd           8u     52.1u
C4i    cmim  g4i    vss           2u     37u
Rfs1   rppd  s1     s1f           8u     12.6u
Cfs1   cmim  s1f    vss           4.5u   4.5u
Mbs1n  nmos  bs1    s1f    vss    9.6u   0.13u  16
Mbs1p  pmos  bs1    s1f    vdd    14.4u  0.13u  16
Mqnn   nmos  dqn    bs1    vss    4.8u   0.13u  16
Mqnp   pmos  dqn    bs1    vdd    9.6u   0.13u  16
Rqnd   rppd  dqn    gqn           8u     64.2u
Rqnu   rppd  gqn    vdd           8u     52.5u
Cqn    cmim  gqn    vss           11u    11u
Mqpn   nmos  dqp    s1f    vss    4.8u   0.13u  16
Mqpp   pmos  dqp    s1f    vdd    7.2u   0.13u  16
Rqpd   rppd  dqp    gqp           8u     64.2u
Rqpu   rppd  gqp    vdd           8u     52.5u
Cqp    cmim  gqp    vss           11u    11u
Rx0    rppd  s0     s0x           1u     12.6u
Cx0    cmim  s0x    vss           1.15u  1.15u
Rx1    rppd  s1     s1x           1u     12.6u
Cx1    cmim  s1x    vss           1.15u  1.15u
My0n   nmos  xb0    s0x    vss    1.2u   0.13u  1
My0p   pmos  xb0    s0x    vdd    2.4u   0.13u  2
My1n   nmos  xb1    s1x    vss    1.2u   0.13u  1
My1p   pmos  xb1    s1x    vdd    2.4u   0.13u  2
Mx1    nmos  xo     s1x    xa     1.2u   0.13u  1
Mx2    nmos  xa     s0x    vss    1.2u   0.13u  1
Mx3    nmos  xo     xb1    xb     1.2u   0.13u  1
Mx4    nmos  xb     xb0    vss    1.2u   0.13u  1
Mx5    pmos  xc     s1x    vdd    2.4u   0.13u  2
Mx6    pmos  xc     s0x    vdd    2.4u   0.13u  2
Mx7    pmos  xo     xb1    xc     2.4u   0.13u  2
Mx8    pmos  xo     xb0    xc     2.4u   0.13u  2
Rx     rppd  xo     x             1.5u   20u
Cx     cmim  x      vss           1.5u   1.5u
Mxan   nmos  xs1    x      vss    1.2u   0.13u  1
Mxap   pmos  xs1    x      vdd    2.4u   0.13u  2
Mxbn   nmos  xs2    xs1    vss    2.4u   0.13u  4
Mxbp   pmos  xs2    xs1    vdd    4.8u   0.13u  4
Mxcn   nmos  xi     xs2    vss    2.4u   0.13u  4
Mxcp   pmos  xi     xs2    vdd    4.8u   0.13u  4
Minn   nmos  din    xi     vss    4.8u   0.13u  16
Minp   pmos  din    xi     vdd    9.6u   0.13u  16
Rind   rppd  din    gin           8u     64.2u
Rinu   rppd  gin    vdd           8u     52.5u
Cin    cmim  gin    vss           2.5u   2.5u
Mipn   nmos  dip    xs2    vss    4.8u   0.13u  16
Mipp   pmos  dip    xs2    vdd    9.6u   0.13u  16
Ripd   rppd  dip    gip           8u     64.2u
Ripu   rppd  gip    vdd           8u     52.5u
Cip    cmim  gip    vss           2.5u   2.5u
Mz1    nmos  fs     s1f    za     3.6u   0.13u  2
Mz2    nmos  za     x      vss    3.6u   0.13u  2
Mz3    nmos  fs     bs1    zb     3.6u   0.13u  2
Mz4    nmos  zb     xs1    vss    3.6u   0.13u  2
Mz5    pmos  zc     s1f    vdd    7.2u   0.13u  4
Mz6    pmos  zc     x      vdd    7.2u   0.13u  4
Mz7    pmos  fs     bs1    zc     7.2u   0.13u  4
Mz8    pmos  fs     xs1    zc     7.2u   0.13u  4
Mbfn   nmos  bf     fs     vss    1.5u   0.13u  1
Mbfp   pmos  bf     fs     vdd    2.25u  0.13u  1
Mfqn   nmos  dfq    bf     vss    1.5u   0.13u  1
Mfqp   pmos  dfq    bf     vdd    3u     0.13u  2
Rfqd   rppd  dfq    gfq           2.5u   38.7u
Rfqu   rppd  gfq    vdd           2.5u   77.4u
Cfq    cmim  gfq    vss           1.15u  1.15u
Mfin   nmos  dfi    fs     vss    1.5u   0.13u  1
Mfip   pmos  dfi    fs     vdd    2.25u  0.13u  1
Rfid   rppd  dfi    gfi           2.5u   38.7u
Rfiu   rppd  gfi    vdd           2.5u   77.4u
Cfi    cmim  gfi    vss           1.15u  1.15u
Qa1    npn   ln     sump   ta     1
Qa2    npn   lp     sumn   ta     1
Rap    rppd  vcc    lp            1u     1.65u
Ran    rppd  vcc    ln            1u     1.65u
Qta    npn   ta     vcs    eta    1
Rta    rppd  eta    vss           1u     3.9u
Qr1    npn   yn     lp     tr     2
Qr2    npn   yp     ln     tr     2
Ryp    rppd  vcc    yp            4u     2u
Ryn    rppd  vcc    yn            4u     2u
Qtr    npn   tr     vcs    etr    4
Rtr    rppd  etr    vss           4u     5u
Qfp    npn   vcc    yp     outp   2
Qfn    npn   vcc    yn     outn   2
Qtp    npn   outp   vcs    etp    2
Rtp    rppd  etp    vss           2u     5.3u
Qtn    npn   outn   vcs    etn    2
Rtn    rppd  etn    vss           2u     5.3u
Mn     nmos  ibias  ibias  vss    2u     1u     1
Qd     npn   vcc    vcc    vd     1
Rd     rppd  vd     vcs           1u     4.5u
Qc     npn   vcs    vcs    vcd    1
Mc     nmos  vcd    vcd    vss    6u     1u     3
Cc     cmim  vcs    vss           8u     8u
Rl     rppd  vcs    vss           1u     115u
"""

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Rows from the bottom up. Every row brings its pins up into one channel of
# horizontal Metal3 tracks above it, and a net that reaches several channels
# rises in its own Metal2 column on the left. An npn entry stands for all of
# its cells and "tap" is a substrate tie. Long resistors are drawn in series
# segments, "R/4" in four, and "C/6" draws a capacitor 6 um high. Devices
# after "|" are drawn mirrored, which makes the core row a mirror image about
# the summing capacitor, so every p net has an n twin of the same shape. A
# "-" mirrors one device, so that a divider's gate end faces its switch.
ROWS = [
    # outputs, restoring stages and input pairs, mirrored about the summing capacitor
    ["tap", "Rtp", "Qtp", "Qfp", "Ryp", "Qr2", "Ran", "Qa1", "Rsp", "Qcip", "Qip1", "Qip2", "Qcin", "Qin1", "Qin2",
     "Cs/6", "|",
     "Qqn1", "Qqn2", "Qcqn", "Qqp1", "Qqp2", "Qcqp", "Rsn", "Qa2", "Rap", "Qr1", "Ryn", "Qfn", "Qtn", "Rtn", "tap"],
    # tails, the cascode base line, the held units and weight bit 3
    ["tap", "Qta", "Rta", "Qtr", "Rtr", "tap", "Qd", "Rd", "Qc", "Mc", "Cc", "Rl", "Mn",
     "Mkip", "Mkin", "Mkqp", "Mkqn",
     "Rf3", "Cf3", "M3in", "M3ip", "Mb3n", "Mb3p", "M3qn", "M3qp", "R3qd", "C3q", "M3q",
     "R3qu", "M3", "-R3iu", "M3i", "C3i", "-R3id"],
    # I sign drivers and switches, and weight bit 2
    ["Minn", "Minp", "Rind", "Cin", "Msin", "Mdip", "Rinu", "-Ripu", "Msip", "Mdin", "Cip", "-Ripd",
     "Rf2", "Cf2", "M2in", "M2ip", "Mb2n", "Mb2p", "M2qn", "M2qp", "R2qd", "C2q", "M2q",
     "R2qu", "M2", "-R2iu", "M2i", "C2i", "-R2id"],
    # s1 xor s0, its filter, the buffers of the I sign and the fixed unit, all
    # low, since their nodes are slow and lightly loaded
    ["Rx0/3", "Cx0", "My0n", "My0p", "Rx1/3", "Cx1", "My1n", "My1p", "Mx1", "Mx2", "Mx3", "Mx4", "Mx5", "Mx6", "Mx7",
     "Mx8", "Rx/4", "Cx", "Mxan", "Mxap", "Mz2", "Mz6", "Mz4", "Mz8", "Mxbn", "Mxbp", "Mxcn", "Mxcp", "Mipn", "Mipp",
     "Mz1", "Mz3", "Mz5", "Mz7", "Mfin", "Mfip", "Mbfn", "Mbfp", "Mfqn", "Mfqp",
     "Rfqd/8", "Cfq", "Mfq", "Rfqu/16", "Mf", "-Rfiu/16", "Mfi", "Cfi", "-Rfid/8"],
    # Q sign and its switches
    ["Rfs1", "Cfs1", "Mbs1n", "Mbs1p", "Mqnn", "Mqnp", "Mqpn", "Mqpp", "Rqnd", "Cqn", "Msqn", "Mdqp", "Rqnu",
     "-Rqpu", "Msqp", "Mdqn", "Cqp", "-Rqpd"],
    # weight bits 0 and 1, in short segments, since their gate capacitors are
    # the smallest and every micrometre of lead adds to them
    ["Rf0/3", "Cf0", "M0in", "M0ip", "Mb0n", "Mb0p", "M0qn", "M0qp", "R0qd/12", "C0q", "M0q",
     "R0qu/10", "M0", "-R0iu/10", "M0i", "C0i", "-R0id/12",
     "Rf1/3", "Cf1", "M1in", "M1ip", "Mb1n", "Mb1p", "M1qn", "M1qp", "R1qd/13", "C1q", "M1q",
     "R1qu/11", "M1", "-R1iu/11", "M1i", "C1i", "-R1id/13"],
    # weight bit 4
    ["Rf4", "Cf4", "M4in", "M4ip", "Mb4n", "Mb4p", "M4qn", "M4qp", "R4qd", "C4q", "M4q",
     "R4qu", "M4", "-R4iu", "M4i", "C4i", "-R4id"],
]

# Matched pairs get neighbouring tracks
PAIRS = [("sump", "sumn"), ("lp", "ln"), ("yp", "yn"), ("outp", "outn"), ("ip", "in"), ("qp", "qn"),
         ("tip", "tin"), ("tqp", "tqn"), ("cip", "cin"), ("cqp", "cqn")]
SUPPLIES = {"vss": 1000, "vcc": 1000, "vdd": 600}
PORTS = "ip in qp qn outp outn s0 s1 w0 w1 w2 w3 w4 ibias vcc vdd vss"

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

VIA = 190                # Via1 to Via4
PAD = 290                # metal around a via, endcaps included
WIRE = 200               # Metal2 to Metal4
TRACK_GAP = 600          # edge to edge between channel tracks
DEVICE_GAP = 800
ROW_GAP = 800
COLUMN_GAP = 1000
TAP = 1000
TALLEST = 13500          # resistor segments and capacitors
TOP_METAL_SPACE = 1640

# A pMOS finger taller than this gives an NWell over 3 um in both directions,
# from which the kit's deck generates buried n-layer that breaks NBL.a beside
# the well tie
PMOS_FINGER = 2300

VIA_STEP = 410           # via pitch in an array


def um(text):
    return round(float(text.rstrip("u")) * 1000)


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
class Block:
    """Shapes, instances and pins of one device, in its own frame."""

    def __init__(self, name):
        self.name = name
        self.shapes = []        # (layer, box)
        self.instances = []     # (cell index, trans)
        self.pins = []          # (net, x, y, pin layer, stub layer)
        self.box = db.Box()
        self.mirrored = False

    def add(self, layer, box):
        self.shapes.append((layer, box))
        self.box += box

    def place(self, cell, trans, layout):
        self.instances.append((cell, trans))
        self.box += layout.cell(cell).bbox().transformed(trans)

    def pin(self, net, x, y, layer, stub):
        self.pins.append((net, x, y, layer, stub))


def square(x, y, size):
    half = size // 2
    return db.Box(x - half, y - half, x + half, y + half)


def via_stack(block, x, y, bottom, top):
    """Vias from one metal up to another at a point, with pads on each metal."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        if low < level < high:
            # a pad that meets no wire must still hold the minimum area
            block.add(METALS[level], db.Box(x - 250, y - PAD // 2, x + 250, y + PAD // 2))
        else:
            block.add(METALS[level], square(x, y, PAD))
    for level in range(low, high):
        block.add(VIAS[level], square(x, y, VIA))


def via_array(shapes, box, via):
    """Fills the overlap of two wires with vias, one at least."""
    columns = max(1, (box.width() - 2 * 50 - VIA) // VIA_STEP + 1)
    rows = max(1, (box.height() - 2 * 50 - VIA) // VIA_STEP + 1)
    x0 = (box.center().x - (columns - 1) * VIA_STEP // 2) // 5 * 5
    y0 = (box.center().y - (rows - 1) * VIA_STEP // 2) // 5 * 5
    for column in range(columns):
        for row in range(rows):
            shapes.append((via, square(x0 + column * VIA_STEP, y0 + row * VIA_STEP, VIA)))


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
    via_stack(block, TAP // 2, TAP // 2, "Metal1", "Metal2")
    block.pin(net, TAP // 2, TAP // 2, "Metal2", "Metal2")
    return block


def mos(layout, kind, drain, gate, source, width, length, fingers):
    """One transistor with its tie. Sources join below on Metal1, drains on
    Metal2 across the fingers, and gates above on a poly bar."""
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
    block.add("Metal1", bar)
    for strip in sources:
        block.add("Metal1", db.Box(strip.left, bar.bottom, strip.right, 0))
    source_x = sources[0].center().x
    via_stack(block, source_x, bar.center().y, "Metal1", "Metal4")
    block.pin(source, source_x, bar.center().y, "Metal4", "Metal4")

    # drains
    drain_y = max(140, min(finger // 2, finger - 160)) // 5 * 5
    for strip in drains:
        x = strip.center().x
        block.add("Metal1", db.Box(x - 145, drain_y - 160, x + 145, drain_y + 160))
        block.add("Via1", square(x, drain_y, VIA))
    block.add("Metal2", db.Box(drains[0].center().x - 145, drain_y - 100, drains[-1].center().x + 145, drain_y + 100))
    drain_x = drains[-1].center().x
    block.pin(drain, drain_x, drain_y, "Metal2", "Metal2")

    # gates
    gate_x = min(polys[0].center().x, drain_x - 1200)
    contacts = [box.center().x for box in polys]
    block.add("GatPoly", db.Box(min(polys[0].left, contacts[0] - 150), finger + 100,
                                max(polys[-1].right, contacts[-1] + 150), finger + 500))
    for x in contacts:
        block.add("Cont", db.Box(x - 80, finger + 245, x + 80, finger + 405))
    block.add("Metal1", db.Box(min(gate_x - 145, contacts[0] - 130), finger + 180,
                               max(contacts[-1] + 130, gate_x + 200), finger + 470))
    via_stack(block, gate_x, finger + 325, "Metal1", "Metal2")
    block.pin(gate, gate_x, finger + 325, "Metal2", "Metal2")

    # tie to the left, in a well of its own drawn around both for a pMOS
    tie = tap(layout, "ntap1" if kind == "pmos" else "ptap1", "vdd" if kind == "pmos" else "vss")
    shift = block.box.left - DEVICE_GAP - tie.box.right
    merge(block, tie, db.Trans(shift, 0))
    if kind == "pmos":
        top = max(finger + 310, TAP + 240)
        block.add("NWell", db.Box(shift - 240, -310, cell.bbox().right, top))
    return block


def merge(block, other, trans):
    for layer, box in other.shapes:
        block.add(layer, box.transformed(trans))
    for cell, place in other.instances:
        block.instances.append((cell, trans * place))
    block.box += other.box.transformed(trans)
    for net, x, y, layer, stub in other.pins:
        point = trans * db.Point(x, y)
        block.pin(net, point.x, point.y, layer, stub)


def npn(layout, fixed, collector, base, emitter):
    """The kit's fixed npn13G2 cell, centred on its emitter."""
    block = Block("npn13G2")
    block.place(fixed, db.Trans(), layout)
    via_stack(block, -600, 1130, "Metal1", "Metal2")
    block.pin(collector, -600, 1130, "Metal2", "Metal2")
    block.pin(emitter, 500, 0, "Metal2", "Metal2")
    via_stack(block, 0, -1140, "Metal1", "Metal4")
    block.pin(base, 0, -1140, "Metal4", "Metal4")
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
    via_stack(block, middle, bottom_y, "Metal1", "Metal4")
    block.pin(first, middle, bottom_y, "Metal4", "Metal4")
    last = (segments - 1) * pitch + middle
    if segments % 2:
        via_stack(block, last, top_y, "Metal1", "Metal2")
        block.pin(second, last, top_y, "Metal2", "Metal2")
    else:
        via_stack(block, last, bottom_y, "Metal1", "Metal4")
        block.pin(second, last, bottom_y, "Metal4", "Metal4")
    return block


def cmim(layout, top, bottom, width, length):
    """A MIM capacitor. Its top plate leaves through TopMetal1 to a Metal5
    island above the bottom plate, and both plates drop to Metal4."""
    block = Block("cmim")
    cell = pcell(layout, "cmim", {"w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u"})
    block.place(cell.cell_index(), db.Trans(), layout)
    middle = width // 10 * 5
    island_y = length + 600 + 300 + 310
    block.add("Metal5", square(middle, island_y, 620))
    block.add("TopVia1", square(middle, island_y, 420))
    block.add("Via4", square(middle, island_y, VIA))
    block.add("Metal4", square(middle, island_y, PAD))
    plate = shapes_of(layout, cell, "TopMetal1")[0]
    block.add("TopMetal1", db.Box(min(plate.left, middle - 820), plate.bottom,
                                  max(plate.right, middle + 820), island_y + 210 + 420))
    block.pin(top, middle, island_y, "Metal4", "Metal4")
    plate_x, plate_y = -300, length + 300
    block.add("Via4", square(plate_x, plate_y, VIA))
    block.add("Metal4", square(plate_x, plate_y, PAD))
    block.pin(bottom, plate_x, plate_y, "Metal4", "Metal4")
    return block


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
def read_devices():
    devices = {}
    for line in DEVICES.strip().splitlines():
        name, kind, *fields = line.split()
        if kind == "npn":
            devices[name] = (kind, fields[:3], [int(fields[3])])
        elif kind in ("nmos", "pmos"):
            devices[name] = (kind, fields[:3], [um(fields[3]), um(fields[4]), int(fields[5])])
        else:
            devices[name] = (kind, fields[:2], [um(fields[2]), um(fields[3])])
    return devices


def blocks_of(layout, fixed, devices, entry):
    if entry == "tap":
        return [tap(layout, "ptap1", "vss")]
    name, _, segments = entry.partition("/")
    kind, nets, sizes = devices[name]
    if kind == "npn":
        return [npn(layout, fixed, *nets) for _ in range(sizes[0])]
    if kind in ("nmos", "pmos"):
        return [mos(layout, kind, *nets, *sizes)]
    if kind == "rppd":
        return [rppd(layout, *nets, *sizes, int(segments or -(-sizes[1] // TALLEST)))]
    return [cmim(layout, *nets, *mim_shape(*sizes, um(segments) if segments else TALLEST))]


def mim_shape(width, length, tallest):
    """Width and height of a capacitor as drawn. Only its area counts, so a
    narrow one is widened to the kit's 1.14 um and a tall one laid down."""
    area = width * length
    height = length if length <= tallest else tallest
    width = max(1140, round(area / height / 5) * 5)
    height = round(area / width / 5) * 5
    return width, height


def draw_block(top, block, trans):
    layout = top.layout()
    for layer, box in block.shapes:
        top.shapes(layout.layer(*LAYER[layer])).insert(box.transformed(trans))
    for cell, place in block.instances:
        top.insert(db.CellInstArray(cell, trans * place))
    pins = []
    for net, x, y, layer, stub in block.pins:
        point = trans * db.Point(x, y)
        pins.append((net, point.x, point.y, layer, stub))
    return pins


def add(top, layer, box):
    top.shapes(top.layout().layer(*LAYER[layer])).insert(box)


def crossing(top, box, lower, upper, via):
    """A via array where two wires cross, with pads for the endcaps."""
    shapes = []
    via_array(shapes, box, via)
    for layer, cut in shapes:
        add(top, layer, cut)
    centre = box.center()
    add(top, lower, square(centre.x, centre.y, PAD))
    add(top, upper, square(centre.x, centre.y, PAD))


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pi")
    kit = db.Layout()
    kit.read(str(FIXED_CELLS))
    fixed = layout.create_cell("npn13G2")
    fixed.copy_tree(kit.cell("npn13G2"))
    devices = read_devices()

    placed = [name.lstrip("-").partition("/")[0] for row in ROWS for name in row if name not in ("tap", "|")]
    missing = sorted(set(devices) - set(placed))
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if missing or twice or set(placed) - set(devices):
        sys.exit(f"layout/pi.py: floor plan and device table disagree: missing {missing}, "
                 f"placed twice {twice}, unknown {sorted(set(placed) - set(devices))}")

    # rows of devices, and one channel of tracks above each
    rows = []
    for row in ROWS:
        blocks, mirrored = [], False
        for entry in row:
            if entry == "|":
                mirrored = True
                continue
            for block in blocks_of(layout, fixed.cell_index(), devices, entry.lstrip("-")):
                block.mirrored = mirrored != entry.startswith("-")
                blocks.append(block)
        rows.append(blocks)
    shared = spine_nets(rows)
    columns, spine_right = spine(shared)
    left = spine_right + 2000
    bottom = 0
    tracks = defaultdict(list)      # net: (channel, box)
    for number, row in enumerate(rows):
        x = left
        pins = []
        for block, after in zip(row, row[1:] + [None]):
            flip = db.Trans(db.Trans.M90, 0, 0) if block.mirrored else db.Trans()
            box = block.box.transformed(flip)
            trans = db.Trans(x - box.left, bottom - box.bottom) * flip
            pins += draw_block(top, block, trans)
            x += block.box.width() + DEVICE_GAP
            if block.name == "cmim" and after and after.name == "cmim":
                x += TOP_METAL_SPACE
        row_top = max(block.box.height() for block in row) + bottom
        bottom = channel(top, number, pins, row_top + 600, columns, tracks) + ROW_GAP

    # risers in the spine
    for net, (x, width) in columns.items():
        boxes = [box for _, box in tracks[net]]
        riser = db.Box(x - width // 2, min(box.bottom for box in boxes), x + width // 2, max(box.top for box in boxes))
        add(top, "Metal2", riser)
        for box in boxes:
            crossing(top, box & riser, "Metal2", "Metal3", "Via2")

    # port labels on the first track of each port
    for port in PORTS.split():
        if not tracks[port]:
            sys.exit(f"layout/pi.py: the port {port} has no track")
        box = min(tracks[port], key=lambda item: item[0])[1]
        top.shapes(layout.layer(*LABEL)).insert(
            db.Text(port, db.Trans(box.right - 150, box.center().y)))
    return layout, top


def spine_nets(rows):
    channels = defaultdict(set)
    for number, row in enumerate(rows):
        for block in row:
            for net, *_ in block.pins:
                channels[net].add(number)
    return [net for net in channels if len(channels[net]) > 1]


def spine(nets):
    """One Metal2 column for each net that reaches several channels, supplies first."""
    columns, x = {}, 1000
    for net in sorted(nets, key=lambda net: (net not in SUPPLIES, net)):
        width = 2 * SUPPLIES[net] if net in SUPPLIES else WIRE
        columns[net] = (x + width // 2, width)
        x += width + COLUMN_GAP
    return columns, x


def channel(top, number, pins, base, columns, tracks):
    """Tracks for the nets of one row, and a stub from every pin up to its track."""
    spans = {}
    for net, x, *_ in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (x, width) in columns.items():
        if net in spans:
            spans[net] = (min(spans[net][0], x), spans[net][1])
    partner = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}

    # short local nets take the low tracks and so the short stubs, and the
    # supplies, which have the most stubs and care least, the top ones
    order = []
    for net in sorted(spans, key=lambda net: (net in SUPPLIES, spans[net][1] - spans[net][0], net)):
        if net in order:
            continue
        order.append(net)
        if partner.get(net) in spans:
            order.append(partner[net])

    y, place = base, {}
    for net in order:
        width = SUPPLIES.get(net, WIRE)
        low, high = spans[net]
        high = max(high, low + 1000)
        box = db.Box(low - PAD // 2, y, high + PAD // 2, y + width)
        add(top, "Metal3", box)
        tracks[net].append((number, box))
        place[net] = box.center().y
        y += width + TRACK_GAP

    for net, x, y0, layer, stub in pins:
        y1 = place[net]
        add(top, stub, db.Box(x - WIRE // 2, y0, x + WIRE // 2, y1))
        add(top, stub, square(x, y1, PAD))
        add(top, "Metal3", square(x, y1, PAD))
        add(top, "Via2" if stub == "Metal2" else "Via3", square(x, y1, VIA))
    return y - TRACK_GAP


def main():
    layout, _ = build()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"layout/pi.py: wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
