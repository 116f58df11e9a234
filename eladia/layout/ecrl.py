# ----------------------------------------------------------------------
# ecrl.py   Raw layouts of the drawn cells from plans
# ----------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..cells import NFET, PFET
from ..kit import BOUNDARY, DIFF, LI1, LI1_LABEL, LICON1, MCON, MET1, POLY
from .finish import PIN_TRACK_MARGIN

DBU = 0.001

# ----------------------------------------------------------------------
# Rules and row figures, in um
# ----------------------------------------------------------------------

SITE   = 0.46
HEIGHT = 2.72

CONTACT        = 0.17     # licon.1, mcon.1
CONTACT_GATE   = 0.055    # licon.11
DIFF_ENCLOSURE = 0.04     # licon.5a
POLY_ENCLOSURE = 0.05     # licon.8
POLY_END       = 0.08     # licon.8a
LI1_END        = 0.08     # li.5
MET1_SIDE      = 0.03     # met1.4
MET1_END       = 0.06     # met1.5
MET1_SPACE     = 0.14     # met1.2
GATE_LENGTH    = 0.15
GATE_EXTENSION = 0.13     # poly.8
POLY_SPACE     = 0.21     # poly.2
LI1_SPACE      = 0.17     # li.3
CHANNEL        = 0.42
FINGERS        = (1, 2, 3)  # fingers of CHANNEL a device may be drawn as
DIFF_SPACE     = 0.27     # difftap.3

# Clearance to the cell side that the kit's own cells keep, so that any
# neighbour meets ours at full spacing
SIDE_CLEARANCE = {
    DIFF: 0.135,
    POLY: 0.105,
    LI1:  0.085,
    MET1: 0.07,
}

# The n row sits on its lowest legal line and the p row on its highest,
# opening a band between them for two rows of gate contacts and one li1
# track. The upper contacts stay low enough for psdm to clear them by
# licon.9 without rising above where the kit's cells start theirs.
N_BOTTOM   = 0.235
P_BOTTOM   = 2.065
N_LICON    = 0.335
P_LICON    = 2.19
LOW        = 0.845        # n gate contacts
UPPER      = 1.345        # p gate contacts
RAIL_LI1   = -0.085
N_TOP      = N_BOTTOM + CHANNEL + GATE_EXTENSION    # end of an n gate
P_FOOT     = P_BOTTOM - GATE_EXTENSION              # end of a p gate
METAL      = 0.14         # met1.1, width of a wire between landing pads

# li1 pad heights over each row of gate contacts
PAD_LI1 = {
    LOW:   (0.755, 1.095),
    UPPER: (1.265, 1.595),
}

# met1 routing tracks of the hd platform, which a pin must reach with an mcon
TRACKS = tuple(round(0.17 + 0.34 * step, 3) for step in range(7))

# li1 heights the plans draw to
FOOT   = N_LICON - LI1_END                # foot of an output climb
KNEE   = N_LICON + CONTACT + LI1_END      # top of an n contact
SHELF  = P_LICON - LI1_END                # bottom of a p contact
HEAD   = P_LICON + CONTACT + LI1_END      # top of a p contact
TRACK  = (1.765, 1.935)                   # band track over the p pads
PC_LI1 = (SHELF, 2.46)
P_PAD  = PAD_LI1[UPPER]                   # li1 of a p gate contact
REACH  = TRACKS[3] + CONTACT / 2          # an input column up to the 1.19 um track
CLIMB  = TRACKS[5] + CONTACT / 2          # an output column up to the 1.87 um track
P_MCON = SHELF + CONTACT / 2              # lowest mcon on a p contact, clear of VPWR
N_PAD  = PAD_LI1[LOW]                     # li1 of an n gate contact
UNDER  = LOW + CONTACT / 2                # a strap's run under the band


class DrawError(RuntimeError):
    pass


def um(value):
    return int(round(value / DBU))


# ----------------------------------------------------------------------
# Plans
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Contact:
    net: str
    x:   float


@dataclass(frozen=True)
class Gate:
    device: str
    x:      float


@dataclass(frozen=True)
class Pad:
    """A poly contact of a gate, its licon centred at x in a contact row.

    The gates in joins share the contact through poly that the plan draws,
    as do the other fingers of a device drawn as several.
    """
    device: str
    x:      float
    level:  float
    joins:  tuple = ()
    finger: int = 0


@dataclass(frozen=True)
class Plan:
    sites:    int
    nfets:    tuple
    pfets:    tuple
    pads:     tuple
    li1:      tuple       # (net, left, bottom, right, top)
    crossing: tuple       # (net, ((x, y) of the first mcon, turns, the second mcon))
    labels:   tuple       # (net, x, y)
    poly:     tuple = ()  # (net, left, bottom, right, top)
    wires:    tuple = ()  # further met1 wires, each drawn as a crossing


def pair(y_n, y):
    """Cross-coupled pull-ups Y_N, MP2, PC, MP1, Y, each gate hard by
    its output contact. The p row runs opposite to the n row, so each
    pull-up's gate contact lies on the side of the output that drives it."""
    offset = CONTACT / 2 + CONTACT_GATE + GATE_LENGTH / 2
    return (Contact("Y_N", y_n), Gate("MP2", y_n + offset), Contact("PC", (y + y_n) / 2),
            Gate("MP1", y - offset), Contact("Y", y))


def column(net, x, bottom=LOW - LI1_END, top=REACH):
    """A li1 column of one contact's width, centred at x."""
    return (net, x - CONTACT / 2, bottom, x + CONTACT / 2, top)


def bent(net, pad, x):
    """An input whose gate contact sits under a pull-up contact, carried
    across to a column of its own at x."""
    return ((net, pad - CONTACT / 2, LOW - LI1_END, x + CONTACT / 2, LOW + CONTACT + LI1_END),
            column(net, x))


def crossing(x):
    """Y_N from its column at x back to its p contact at the left end."""
    return ("Y_N", ((x, TRACKS[5]), (0.295, TRACKS[5]), (0.295, P_MCON)))


# Y climbs the left edge to the MP2 contact and crosses to its p contact
# at the right end of the p row over the li1 track. Y_N climbs a column at
# the right to the MP1 contact and crosses back to its p contact at the
# left end on one met1 wire along the 1.87 um track. Each input column
# reaches both the 0.85 um and the 1.19 um track, and each output column
# the same two, so a pin beside another on the next track still has a
# height of its own.
PAIR_LI1 = (("Y",  0.085, FOOT,      0.255, TRACK[1]),
            ("Y",  0.085, P_PAD[0],  0.595, P_PAD[1]),
            ("Y",  0.085, TRACK[0],  1.29,  TRACK[1]),
            ("Y",  1.12,  TRACK[0],  1.29,  HEAD),
            ("PC", 0.665, PC_LI1[0], 0.835, PC_LI1[1]))

BUF_1 = Plan(
    sites=4,
    nfets=(Contact("Y", 0.295), Gate("MN1", 0.51), Contact("VGND", 0.75),
           Gate("MN2", 0.99), Contact("Y_N", 1.205)),
    pfets=pair(0.295, 1.205),
    pads=(Pad("MN1", 0.51, LOW), Pad("MN2", 1.19, LOW),
          Pad("MP2", 0.51, UPPER), Pad("MP1", 1.55, UPPER)),
    li1=PAIR_LI1 + bent("A_N", 0.51, 0.85) + (
        column("A", 1.19),
        ("Y_N", 1.12, FOOT, 1.635, KNEE),
        column("Y_N", 1.55, FOOT, CLIMB)),
    crossing=crossing(1.55),
    labels=(("A_N", 0.51, 0.93), ("A", 1.19, 0.93), ("Y", 0.17, 1.00),
            ("Y_N", 1.55, 1.00), ("PC", 0.75, 2.21)),
)

# The n chain runs Y, A, n1, B, VGND, A_N, Y_N, B_N, VGND. The gap between
# B and A_N holds one wide VGND contact, which keeps the B gate clear of
# the A_N gate contact by the poly spacing. Y_N climbs straight up from
# its contact between the A_N and B_N columns.
NAND2_1 = Plan(
    sites=6,
    nfets=(Contact("Y", 0.295), Gate("MN1", 0.51), Gate("MN2", 1.28), Contact("VGND", 1.5675),
           Gate("MN3", 1.855), Contact("Y_N", 2.07), Gate("MN4", 2.285), Contact("VGND", 2.50)),
    pfets=pair(0.295, 1.205),
    pads=(Pad("MN1", 0.51, LOW), Pad("MN2", 1.19, LOW), Pad("MN3", 1.73, LOW),
          Pad("MN4", 2.41, LOW), Pad("MP2", 0.51, UPPER), Pad("MP1", 2.07, UPPER)),
    li1=PAIR_LI1 + bent("A", 0.51, 0.85) + (
        column("B", 1.19),
        column("A_N", 1.73),
        column("B_N", 2.41),
        column("Y_N", 2.07, FOOT, CLIMB)),
    crossing=crossing(2.07),
    labels=(("A", 0.51, 0.93), ("B", 1.19, 0.93), ("A_N", 1.73, 0.93), ("B_N", 2.41, 0.93),
            ("Y", 0.17, 1.00), ("Y_N", 2.07, 1.00), ("PC", 0.75, 2.21)),
)

# Heights of the poly and li1 that the plans draw beyond the gate contacts
OVER     = UPPER + CONTACT + POLY_ENCLOSURE + POLY_SPACE  # strap over an upper gate contact
ROOF     = CLIMB + LI1_SPACE                              # li1 track over the climbs
LOW_LANE = TRACKS[1] - CONTACT / 2                        # foot of an mcon on the 0.51 um track
MID_LANE = TRACKS[4] - CONTACT / 2                        # foot of an mcon on the 1.53 um track


def tied(net, x, pad):
    """A gate at x carried up and across into the low contact at pad."""
    half = GATE_LENGTH / 2
    return ((net, x - half, N_TOP, x + half, LOW + CONTACT),
            (net, min(x, pad) - half, LOW - POLY_ENCLOSURE, max(x, pad) + half,
             LOW + CONTACT + POLY_ENCLOSURE))


def strap(net, left, right):
    """Two gates joined by poly that rises over the contacts between them."""
    half = GATE_LENGTH / 2
    top = OVER + GATE_LENGTH
    return ((net, left - half, N_TOP, left + half, top),
            (net, left - half, OVER, right + half, top),
            (net, right - half, N_TOP, right + half, top))


# The four stacks fill eight sites at the least pitch, so the B and B_N
# gates beside each VGND contact share one gate contact and the A_N gates
# are joined by a strap over the second A contact. The first A contact is
# boxed in by the Y contact below it, so the A contacts are joined by met1
# along the 1.53 um track and the Y contacts along the 0.51 um track. Y
# reaches its p contact over the top from the right edge. The pair stands
# right of the first two cells' so that the MP1 gate drops straight onto
# its contact between the B column and the rising A_N gate. The B_N column
# stands right of its contact so that its mcon on the 1.19 um track clears
# the landing pad of the A wire.
XOR2_1 = Plan(
    sites=8,
    nfets=(Contact("Y", 0.26), Gate("MN1", 0.475), Gate("MN2", 0.835), Contact("VGND", 1.05),
           Gate("MN8", 1.265), Gate("MN7", 1.625), Contact("Y_N", 1.84), Gate("MN5", 2.055),
           Gate("MN6", 2.415), Contact("VGND", 2.63), Gate("MN4", 2.845), Gate("MN3", 3.205),
           Contact("Y", 3.42)),
    pfets=pair(0.455, 1.365),
    pads=(Pad("MN1", 0.27, LOW), Pad("MN2", 1.05, LOW, joins=("MN8",)),
          Pad("MN5", 2.29, UPPER), Pad("MN6", 2.63, LOW, joins=("MN4",)),
          Pad("MN3", 3.10, UPPER, joins=("MN7",)),
          Pad("MP2", 0.61, UPPER), Pad("MP1", 1.15, UPPER)),
    poly=tied("B", 1.265, 1.05) + tied("B_N", 2.845, 2.63) + strap("A_N", 1.625, 3.205),
    li1=(
        ("Y",   0.175, FOOT,      0.695, KNEE),
        ("Y",   0.525, FOOT,      0.695, P_PAD[1]),
        ("Y",   3.335, FOOT,      3.595, LOW_LANE + CONTACT),
        ("Y",   3.425, FOOT,      3.595, ROOF + CONTACT),
        ("Y",   1.28,  ROOF,      3.595, ROOF + CONTACT),
        ("Y_N", 1.065, MID_LANE,  1.925, MID_LANE + CONTACT),
        ("B",   0.965, N_PAD[0],  1.585, N_PAD[0] + CONTACT),
        ("PC",  0.825, PC_LI1[0], 0.995, PC_LI1[1]),
        column("A", 0.27, top=MID_LANE + CONTACT),
        column("A", 2.29, top=MID_LANE + CONTACT),
        column("A_N", 3.10, top=MID_LANE + CONTACT),
        column("B", 1.50),
        column("B_N", 2.76),
        column("Y_N", 1.84, FOOT, CLIMB)),
    crossing=("Y_N", ((1.84, TRACKS[5]), (0.455, TRACKS[5]), (0.455, P_MCON))),
    wires=(("Y", ((0.61, TRACKS[1]), (3.42, TRACKS[1]))),
           ("A", ((0.27, TRACKS[4]), (2.29, TRACKS[4])))),
    labels=(("A", 0.27, 0.93), ("A_N", 3.10, 0.93), ("B", 1.50, 0.93), ("B_N", 2.76, 0.93),
            ("Y", 0.61, 1.00), ("Y_N", 1.84, 1.00), ("PC", 0.91, 2.21)),
)

# ----------------------------------------------------------------------
# Interface cells
# ----------------------------------------------------------------------

def run(net, *points):
    """Poly one gate length wide through its turns, on one gate net."""
    half = GATE_LENGTH / 2
    shapes = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise DrawError(f"the {net} poly turns off the grid at ({x1}, {y1})")
        shapes.append((net, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))
    return tuple(shapes)


def through(*columns):
    """Poly joining an n gate to the p gate above it, (net, x) each."""
    return sum((run(net, (x, N_TOP), (x, P_FOOT)) for net, x in columns), ())


# The buffer's pair with a static inverter on its own islands to the right,
# MNI and MPI on one gate column. MN2's gate runs under Y_N on a strap to
# that column, so A has its one contact there. A_N is shut in by Y and Y_N
# as in the buffer and reaches the inverter's A_N column on a met1 wire
# along the 1.19 um track. The inverter stands 0.27 um clear of Y_N, and
# A's li1 reaches right, so that the mcons of Y_N and A land clear of the
# landing pad of that wire.
CMOS2AD_1 = Plan(
    sites=6,
    nfets=(Contact("Y", 0.295), Gate("MN1", 0.51), Contact("VGND", 0.75), Gate("MN2", 0.99),
           Contact("Y_N", 1.205), Contact("A_N", 1.99), Gate("MNI", 2.205), Contact("VGND", 2.42)),
    pfets=pair(0.295, 1.205) + (Contact("A_N", 1.99), Gate("MPI", 2.205), Contact("VPWR", 2.42)),
    pads=(Pad("MN1", 0.51, LOW), Pad("MNI", 2.33, LOW, joins=("MPI", "MN2")),
          Pad("MP2", 0.51, UPPER), Pad("MP1", 1.55, UPPER)),
    li1=PAIR_LI1 + bent("A_N", 0.51, 0.85) + (
        ("Y_N", 1.12, FOOT, 1.635, KNEE),
        column("Y_N", 1.55, FOOT, CLIMB),
        column("A_N", 1.99, FOOT, HEAD),
        ("A", 2.245, N_PAD[0], 2.585, P_PAD[1])),
    crossing=crossing(1.55),
    labels=(("A", 2.33, 1.00), ("Y", 0.17, 1.00), ("Y_N", 1.55, 1.00), ("PC", 0.75, 2.21)),
    poly=through(("A", 2.205)) + run("A", (0.99, N_TOP), (0.99, UNDER), (2.205, UNDER)),
    wires=(("A_N", ((0.85, TRACKS[3]), (1.99, TRACKS[3]))),),
)

# Two NOR gates on shared gate columns A_N, QB, Q, A, then the output
# inverter. The p row parts between the NOR gates, where Q and QB have
# their p contacts. Q runs out low to the Q gate and over the top to its
# p contact, QB crosses between them to the QB gate of the first NOR, so
# the latch closes on li1 alone. QB reaches the inverter's gate along the
# band track over the A column, which leaves the inverter a wide VGND
# contact.
AD2CMOS_1 = Plan(
    sites=8,
    nfets=(Contact("VGND", 0.295), Gate("MN1", 0.51), Contact("Q", 0.725), Gate("MN2", 0.94),
           Contact("VGND", 1.415), Gate("MN4", 1.89), Contact("QB", 2.105), Gate("MN3", 2.32),
           Contact("VGND", 2.60), Gate("MN5", 2.895), Contact("Y", 3.125)),
    pfets=(Contact("VPWR", 0.295), Gate("MP1", 0.51), Gate("MP2", 0.94), Contact("Q", 1.155),
           Contact("QB", 1.675), Gate("MP4", 1.89), Gate("MP3", 2.32), Contact("VPWR", 2.60),
           Gate("MP5", 2.895), Contact("Y", 3.125)),
    pads=(Pad("MN1", 0.34, LOW, joins=("MP1",)), Pad("MN4", 1.70, LOW, joins=("MP4",)),
          Pad("MN3", 2.445, LOW, joins=("MP3",)), Pad("MP2", 1.10, UPPER, joins=("MN2",)),
          Pad("MP5", 2.785, UPPER, joins=("MN5",))),
    li1=(column("A_N", 0.34, N_PAD[0], P_PAD[1]),
         ("Q",  0.64,  FOOT,      0.81,  TRACK[1]),
         ("Q",  0.64,  TRACK[0],  1.24,  TRACK[1]),
         ("Q",  1.07,  TRACK[0],  1.24,  HEAD),
         ("Q",  0.64,  N_PAD[0],  1.785, N_PAD[1]),
         ("QB", 1.015, P_PAD[0],  2.19,  P_PAD[1]),
         ("QB", 1.59,  P_PAD[0],  1.76,  HEAD),
         ("QB", 2.02,  FOOT,      2.19,  TRACK[1]),
         ("QB", 2.02,  TRACK[0],  2.87,  TRACK[1]),
         ("QB", 2.70,  P_PAD[0],  2.87,  TRACK[1]),
         column("A", 2.445, N_PAD[0], P_PAD[1]),
         column("Y", 3.125, FOOT, HEAD)),
    crossing=(),
    labels=(("A_N", 0.34, 1.00), ("A", 2.445, 1.00), ("Y", 3.125, 1.00)),
    poly=through(("A_N", 0.51), ("QB", 0.94), ("Q", 1.89), ("A", 2.32), ("QB", 2.895)),
)

PLANS = {
    "el_ecrl_buf_1":   BUF_1,
    "el_ecrl_nand2_1": NAND2_1,
    "el_ecrl_xor2_1":  XOR2_1,
    "el_cmos2ad_1":    CMOS2AD_1,
    "el_ad2cmos_1":    AD2CMOS_1,
}


# ----------------------------------------------------------------------
# Fingered plans
# ----------------------------------------------------------------------

# Each evaluation device of the buffer folds round its output, which
# climbs between its two fingers and carries the pull-up contact of its
# gate net. The fingers of MN1 and MN2 join on poly at the height of the
# n gate contacts, under that climb, with the A_N contact at the left end
# and the A contact right of the Y_N climb. The pair stands one contact
# pitch right of the first buffer's so that MP2 drops straight onto the
# Y climb.
BUF_1_N2 = Plan(
    sites=6,
    nfets=(Contact("VGND", 0.295), Gate("MN1", 0.51), Contact("Y", 0.725), Gate("MN1", 0.94),
           Contact("VGND", 1.155), Gate("MN2", 1.55), Contact("Y_N", 1.765), Gate("MN2", 1.98),
           Contact("VGND", 2.195)),
    pfets=pair(0.51, 1.42),
    pads=(Pad("MN1", 0.34, LOW), Pad("MN2", 2.11, LOW, finger=1),
          Pad("MP2", 0.725, UPPER), Pad("MP1", 1.765, UPPER)),
    poly=tied("A_N", 0.94, 0.34) + tied("A", 1.55, 2.11),
    li1=(column("Y", 0.725, FOOT, TRACK[1]),
         ("Y",   0.64,  TRACK[0],  1.505, TRACK[1]),
         ("Y",   1.335, TRACK[0],  1.505, HEAD),
         ("PC",  0.88,  PC_LI1[0], 1.05,  PC_LI1[1]),
         column("A_N", 0.34, N_PAD[0]),
         column("A", 2.11, N_PAD[0]),
         column("Y_N", 1.765, FOOT, CLIMB)),
    crossing=("Y_N", ((1.765, TRACKS[5]), (0.51, TRACKS[5]), (0.51, P_MCON))),
    labels=(("A_N", 0.34, 0.93), ("A", 2.11, 0.93), ("Y", 0.725, 1.00),
            ("Y_N", 1.765, 1.00), ("PC", 0.965, 2.21)),
)

# Figures of the folded pull-ups
PITCH   = CONTACT + 2 * CONTACT_GATE + GATE_LENGTH             # contact to contact across a gate
LANDING = CONTACT / 2 + MET1_END                                # half a landing pad along its wire
PC_EDGE = PIN_TRACK_MARGIN                                      # PC met1 kept this far from a side
DROP    = TRACKS[3] + 2 * (CONTACT / 2 + MET1_SIDE) + MET1_SPACE  # mcon clear of a pad on 1.19 um


def folded_pair(left):
    """Pull-ups of two fingers each, folded round their outputs.

    The row runs PC, MP2, Y_N, MP2, PC, MP1, Y, MP1, PC at the least pitch,
    so PC lands on three contacts and each output on one.
    """
    row = []
    for step, net in enumerate(("PC", "Y_N", "PC", "Y", "PC")):
        x = left + step * PITCH
        if step:
            row.append(Gate("MP2" if step < 3 else "MP1", round(x - PITCH / 2, 3)))
        row.append(Contact(net, round(x, 3)))
    return tuple(row)


def hung(net, x, pad):
    """A p gate at x carried down and across into the upper contact at pad."""
    half = GATE_LENGTH / 2
    return ((net, x - half, UPPER, x + half, P_FOOT),
            (net, min(x, pad) - half, UPPER - POLY_ENCLOSURE, max(x, pad) + half,
             UPPER + CONTACT + POLY_ENCLOSURE))


def contact_of(row, net):
    return next(item.x for item in row if isinstance(item, Contact) and item.net == net)


def pc_bus(row):
    """PC's contacts joined along the 2.21 um met1 track, one mcon on each."""
    xs = [item.x for item in row if isinstance(item, Contact) and item.net == "PC"]
    return tuple(("PC", ((first, TRACKS[6]), (second, TRACKS[6]))) for first, second in zip(xs, xs[1:]))


def folded_li1(row):
    """Y from the left edge along the 1.53 um lane up to its contact, and
    Y_N down from its contact to an mcon on the 1.87 um track."""
    y_n, y = contact_of(row, "Y_N"), contact_of(row, "Y")
    half = CONTACT / 2
    return (("Y",   0.085,      FOOT,                 0.255,      MID_LANE + CONTACT),
            ("Y",   0.085,      MID_LANE,             y + half,   MID_LANE + CONTACT),
            ("Y",   y - half,   MID_LANE,             y + half,   HEAD),
            ("Y_N", y_n - half, TRACKS[5] - half,     y_n + half, SHELF))


# Two-finger pull-ups put PC on three p contacts, which li1 cannot join
# under the VPWR strip, so a met1 bus on the PC track joins them. Each
# output lands on one contact between the fingers of the pull-up it
# drives. Y runs along the 1.53 um lane under the Y_N contact, and Y_N
# leaves its contact downward to the crossing along the 1.87 um track.
# The PC landing pads stand only 0.11 um above the crossing's, so each
# landing pad of the crossing stands a full met1 space to the side of
# them, at the Y_N contact and one pitch past the last PC contact.
FOLDED = folded_pair(PC_EDGE + LANDING)
Y_N_P  = contact_of(FOLDED, "Y_N")
BEYOND = round(FOLDED[-1].x + PITCH, 3)

BUF_1_P2 = Plan(
    sites=6,
    nfets=BUF_1.nfets,
    pfets=FOLDED,
    pads=(Pad("MN1", 0.51, LOW), Pad("MN2", 1.19, LOW),
          Pad("MP2", 0.51, UPPER), Pad("MP1", BEYOND, UPPER, finger=1)),
    poly=hung("Y", FOLDED[3].x, 0.51) + hung("Y_N", FOLDED[5].x, BEYOND),
    li1=folded_li1(FOLDED) + bent("A_N", 0.51, 0.85) + (
        column("A", 1.19),
        ("Y_N", 1.12, FOOT, BEYOND + CONTACT / 2, KNEE),
        column("Y_N", BEYOND, FOOT, CLIMB)),
    crossing=("Y_N", ((BEYOND, TRACKS[5]), (Y_N_P, TRACKS[5]))),
    wires=pc_bus(FOLDED),
    labels=(("A_N", 0.51, 0.93), ("A", 1.19, 0.93), ("Y", 0.17, 1.00),
            ("Y_N", BEYOND, 1.00), ("PC", FOLDED[0].x, TRACKS[6])),
)

# The NAND keeps its n row, so Y_N climbs at 2.07 um under the last PC
# contact. Its crossing lands lower on that climb, a met1 space over a
# landing pad on the 1.19 um track, and rises to the 1.87 um track flush
# with the left edge of its landing pad. A rise from the pad's centre
# would leave a notch of met1 under the crossing narrower than met1.2.
RISE     = 2.07 - LANDING + METAL / 2
DROPPED  = ("Y_N", ((2.07, DROP), (RISE, DROP), (RISE, TRACKS[5]), (Y_N_P, TRACKS[5])))

NAND2_1_P2 = Plan(
    sites=6,
    nfets=NAND2_1.nfets,
    pfets=FOLDED,
    pads=(Pad("MN1", 0.51, LOW), Pad("MN2", 1.19, LOW), Pad("MN3", 1.73, LOW),
          Pad("MN4", 2.41, LOW), Pad("MP2", 0.51, UPPER), Pad("MP1", 2.07, UPPER, finger=1)),
    poly=hung("Y", FOLDED[3].x, 0.51) + hung("Y_N", FOLDED[5].x, 2.07),
    li1=folded_li1(FOLDED) + bent("A", 0.51, 0.85) + (
        column("B", 1.19),
        column("A_N", 1.73),
        column("B_N", 2.41),
        column("Y_N", 2.07, FOOT, DROP + CONTACT / 2)),
    crossing=DROPPED,
    wires=pc_bus(FOLDED),
    labels=(("A", 0.51, 0.93), ("B", 1.19, 0.93), ("A_N", 1.73, 0.93), ("B_N", 2.41, 0.93),
            ("Y", 0.17, 1.00), ("Y_N", 2.07, 1.00), ("PC", FOLDED[0].x, TRACKS[6])),
)

# The interface cell takes the NAND's Y_N climb and crossing beside the
# folded pair, and its inverter stands a diffusion space past the pair.
# A keeps its poly run under Y_N to the inverter's gate column, and the
# A_N wire along the 1.19 um track passes under the crossing's landing
# pad.
INVERTER = round(FOLDED[-1].x + 2 * (CONTACT / 2 + DIFF_ENCLOSURE) + DIFF_SPACE, 3)
INVERTER_GATE = round(INVERTER + PITCH / 2, 3)

CMOS2AD_1_P2 = Plan(
    sites=8,
    nfets=CMOS2AD_1.nfets[:5] + (Contact("A_N", INVERTER), Gate("MNI", INVERTER_GATE),
                                 Contact("VGND", INVERTER + PITCH)),
    pfets=FOLDED + (Contact("A_N", INVERTER), Gate("MPI", INVERTER_GATE),
                    Contact("VPWR", INVERTER + PITCH)),
    pads=(Pad("MN1", 0.51, LOW), Pad("MNI", INVERTER + 0.34, LOW, joins=("MPI", "MN2")),
          Pad("MP2", 0.51, UPPER), Pad("MP1", 2.07, UPPER, finger=1)),
    poly=(hung("Y", FOLDED[3].x, 0.51) + hung("Y_N", FOLDED[5].x, 2.07)
          + through(("A", INVERTER_GATE))
          + run("A", (0.99, N_TOP), (0.99, UNDER), (INVERTER_GATE, UNDER))),
    li1=folded_li1(FOLDED) + bent("A_N", 0.51, 0.85) + (
        ("Y_N", 1.12, FOOT, 2.155, KNEE),
        column("Y_N", 2.07, FOOT, DROP + CONTACT / 2),
        column("A_N", INVERTER, FOOT, HEAD),
        ("A", INVERTER + 0.255, N_PAD[0], INVERTER + 0.595, P_PAD[1])),
    crossing=DROPPED,
    wires=pc_bus(FOLDED) + (("A_N", ((0.85, TRACKS[3]), (INVERTER, TRACKS[3]))),),
    labels=(("A", INVERTER + 0.34, 1.00), ("Y", 0.17, 1.00), ("Y_N", 2.07, 1.00),
            ("PC", FOLDED[0].x, TRACKS[6])),
)

def pitched(left, nets, devices):
    """Contacts at the least pitch from left, a gate between each two."""
    row = []
    for step, net in enumerate(nets):
        x = round(left + step * PITCH, 3)
        if step:
            row.append(Gate(devices[step - 1], round(x - PITCH / 2, 3)))
        row.append(Contact(net, x))
    return tuple(row)


def contacts_of(row, net):
    return [item.x for item in row if isinstance(item, Contact) and item.net == net]


def gates_of(row, device):
    return [item.x for item in row if isinstance(item, Gate) and item.device == device]


# The series pair of the NAND folds MN1 round Y and MN2 round a VGND
# contact, so their fingers meet n1 on three contacts. The parallel pair
# folds each device round a Y_N contact on an island of its own. n1 is
# joined on met1 at the top of its contacts, low enough that the A
# contact can stand over the first. The Y_N contacts are joined over the
# VGND contact between them at the height of the n gate contacts. The
# pair stands as in the wide buffer tree so that MP2 drops straight onto
# the Y climb.
N_MCON   = KNEE - CONTACT / 2                                 # mcon at the top of an n contact
SERIES   = pitched(0.295, ("n1", "Y", "n1", "VGND", "n1"), ("MN1", "MN1", "MN2", "MN2"))
PARALLEL = round(SERIES[-1].x + 2 * (CONTACT / 2 + DIFF_ENCLOSURE) + DIFF_SPACE, 3)
SHUNT    = pitched(PARALLEL, ("VGND", "Y_N", "VGND", "Y_N", "VGND"), ("MN3", "MN3", "MN4", "MN4"))

SERIES_N1   = contacts_of(SERIES, "n1")
SERIES_VGND = contact_of(SERIES, "VGND")
SHUNT_Y_N   = contacts_of(SHUNT, "Y_N")
SHUNT_VGND  = contacts_of(SHUNT, "VGND")

NAND2_1_N2 = Plan(
    sites=10,
    nfets=SERIES + SHUNT,
    pfets=pair(0.51, 1.42),
    pads=(Pad("MN1", SERIES_N1[0], LOW), Pad("MN2", SERIES_VGND, LOW),
          Pad("MN3", SHUNT_VGND[0], LOW), Pad("MN4", SHUNT_VGND[-1], LOW, finger=1),
          Pad("MP2", 0.725, UPPER), Pad("MP1", SHUNT_Y_N[0], UPPER)),
    poly=(tied("A", gates_of(SERIES, "MN1")[1], SERIES_N1[0])
          + tied("B", gates_of(SERIES, "MN2")[1], SERIES_VGND)
          + tied("A_N", gates_of(SHUNT, "MN3")[1], SHUNT_VGND[0])
          + tied("B_N", gates_of(SHUNT, "MN4")[0], SHUNT_VGND[-1])),
    li1=(column("Y", 0.725, FOOT, TRACK[1]),
         ("Y",   0.64,  TRACK[0],  1.505, TRACK[1]),
         ("Y",   1.335, TRACK[0],  1.505, HEAD),
         ("PC",  0.88,  PC_LI1[0], 1.05,  PC_LI1[1]),
         column("A",   SERIES_N1[0],   N_PAD[0], MID_LANE + CONTACT),
         column("B",   SERIES_VGND,    N_PAD[0]),
         column("A_N", SHUNT_VGND[0],  N_PAD[0]),
         column("B_N", SHUNT_VGND[-1], N_PAD[0]),
         column("Y_N", SHUNT_Y_N[0],   FOOT,     CLIMB),
         column("Y_N", SHUNT_Y_N[1],   FOOT,     N_PAD[0] + CONTACT),
         ("Y_N", SHUNT_Y_N[0] - CONTACT / 2, N_PAD[0], SHUNT_Y_N[1] + CONTACT / 2, N_PAD[0] + CONTACT)),
    crossing=("Y_N", ((SHUNT_Y_N[0], TRACKS[5]), (0.51, TRACKS[5]), (0.51, P_MCON))),
    wires=(("n1", ((SERIES_N1[0], N_MCON), (SERIES_N1[1], N_MCON))),
           ("n1", ((SERIES_N1[1], N_MCON), (SERIES_N1[2], N_MCON)))),
    labels=(("A", SERIES_N1[0], 1.00), ("B", SERIES_VGND, 0.93), ("A_N", SHUNT_VGND[0], 0.93),
            ("B_N", SHUNT_VGND[-1], 0.93), ("Y", 0.725, 1.00), ("Y_N", SHUNT_Y_N[0], 1.00),
            ("PC", 0.965, 2.21)),
)

# Pull-ups of three fingers share one p diffusion, MP2 round two Y_N
# contacts and MP1 round two Y contacts. Y climbs the left edge and runs
# along the 1.53 um lane to its first contact, and joins its second under
# the last PC contact. The Y_N climb stands one pitch past the row. Its
# crossing along the 1.87 um track lands on both Y_N contacts, each
# landing pad a met1 space to the side of the PC landing pads.
TRIPLED = pitched(0.295, ("Y_N", "PC", "Y_N", "PC", "Y", "PC", "Y"),
                  ("MP2", "MP2", "MP2", "MP1", "MP1", "MP1"))
PAST    = round(TRIPLED[-1].x + PITCH, 3)

TRIPLED_Y_N = contacts_of(TRIPLED, "Y_N")
TRIPLED_MP2 = gates_of(TRIPLED, "MP2")
TRIPLED_MP1 = gates_of(TRIPLED, "MP1")


def tripled_li1(row):
    """Y from the left edge along the 1.53 um lane to its first contact and
    on to its second along the band track, and each Y_N contact down to an
    mcon on the 1.87 um track."""
    first, second = contacts_of(row, "Y")
    half = CONTACT / 2
    legs = tuple(("Y_N", x - half, TRACKS[5] - half, x + half, SHELF) for x in contacts_of(row, "Y_N"))
    return (("Y", 0.085,         FOOT,     0.255,         MID_LANE + CONTACT),
            ("Y", 0.085,         MID_LANE, first + half,  MID_LANE + CONTACT),
            ("Y", first - half,  MID_LANE, first + half,  HEAD),
            ("Y", first - half,  TRACK[0], second + half, TRACK[1]),
            ("Y", second - half, TRACK[0], second + half, HEAD)) + legs


BUF_1_P3 = Plan(
    sites=8,
    nfets=BUF_1.nfets,
    pfets=TRIPLED,
    pads=(Pad("MN1", 0.51, LOW), Pad("MN2", 1.19, LOW),
          Pad("MP2", 0.51, UPPER), Pad("MP1", PAST, UPPER, finger=2)),
    poly=(hung("Y", TRIPLED_MP2[1], 0.51) + hung("Y", TRIPLED_MP2[2], 0.51)
          + hung("Y_N", TRIPLED_MP1[0], PAST) + hung("Y_N", TRIPLED_MP1[1], PAST)),
    li1=bent("A_N", 0.51, 0.85) + tripled_li1(TRIPLED) + (
        column("A", 1.19),
        ("Y_N", 1.12, FOOT, PAST + CONTACT / 2, KNEE),
        column("Y_N", PAST, FOOT, CLIMB)),
    crossing=("Y_N", ((PAST, TRACKS[5]), (TRIPLED_Y_N[1], TRACKS[5]))),
    wires=(("Y_N", ((TRIPLED_Y_N[1], TRACKS[5]), (TRIPLED_Y_N[0], TRACKS[5]))),) + pc_bus(TRIPLED),
    labels=(("A_N", 0.51, 0.93), ("A", 1.19, 0.93), ("Y", 0.17, 1.00),
            ("Y_N", PAST, 1.00), ("PC", contact_of(TRIPLED, "PC"), TRACKS[6])),
)

FINGERED = {
    ("el_ecrl_buf_1",   (("MP1", 1), ("MP2", 1), ("MN1", 2), ("MN2", 2))): BUF_1_N2,
    ("el_ecrl_buf_1",   (("MP1", 2), ("MP2", 2), ("MN1", 1), ("MN2", 1))): BUF_1_P2,
    ("el_ecrl_buf_1",   (("MP1", 3), ("MP2", 3), ("MN1", 1), ("MN2", 1))): BUF_1_P3,
    ("el_ecrl_nand2_1", (("MP1", 2), ("MP2", 2), ("MN1", 1), ("MN2", 1),
                         ("MN3", 1), ("MN4", 1))): NAND2_1_P2,
    ("el_ecrl_nand2_1", (("MP1", 1), ("MP2", 1), ("MN1", 2), ("MN2", 2),
                         ("MN3", 2), ("MN4", 2))): NAND2_1_N2,
    ("el_cmos2ad_1",    (("MP1", 2), ("MP2", 2), ("MPI", 1), ("MNI", 1), ("MN1", 1),
                         ("MN2", 1))): CMOS2AD_1_P2,
}


def fingers(device):
    """Number of CHANNEL-wide fingers that make up a device's width."""
    count = round(device.width / CHANNEL)
    if count not in FINGERS or abs(count * CHANNEL - device.width) > 1e-6:
        raise DrawError(f"{device.name} is {device.width} um wide, not {FINGERS[0]} to "
                        f"{FINGERS[-1]} fingers of {CHANNEL} um")
    return count


def finger_counts(cell):
    return tuple((device.name, fingers(device)) for device in cell.devices)


def plan_of(cell):
    if cell.name not in PLANS:
        raise DrawError(f"{cell.name} has no ECRL layout plan; planned cells are "
                        f"{', '.join(sorted(PLANS))}")
    counts = finger_counts(cell)
    if all(count == 1 for _, count in counts):
        return PLANS[cell.name]
    try:
        return FINGERED[cell.name, counts]
    except KeyError:
        wide = ", ".join(f"{name} {count}" for name, count in counts if count > 1)
        raise DrawError(f"{cell.name} has no plan with the fingers {wide}") from None


# ----------------------------------------------------------------------
# Plan checks
# ----------------------------------------------------------------------

def terminals(device):
    return {device.drain, device.source}


def side_net(row, index, step, devices):
    """Net of the diffusion on one side of the gate at index."""
    neighbour = row[index + step]
    if isinstance(neighbour, Contact):
        return neighbour.net
    shared = terminals(devices[row[index].device]) & terminals(devices[neighbour.device])
    if len(shared) != 1:
        raise DrawError(f"{row[index].device} and {neighbour.device} share no single net")
    return shared.pop()


def islands(row):
    """A row split into diffusion islands; two contacts side by side part them."""
    parts = [[row[0]]]
    for before, item in zip(row, row[1:]):
        if isinstance(before, Contact) and isinstance(item, Contact):
            parts.append([])
        parts[-1].append(item)
    return parts


def check_plan(cell, plan):
    devices = {device.name: device for device in cell.devices}
    seen = []
    reach = CONTACT / 2 + DIFF_ENCLOSURE
    for row, model in ((plan.nfets, NFET), (plan.pfets, PFET)):
        xs = [item.x for item in row]
        if xs != sorted(xs):
            raise DrawError(f"{cell.name}: a row is not in left to right order")
        if not isinstance(row[0], Contact) or not isinstance(row[-1], Contact):
            raise DrawError(f"{cell.name}: a diffusion row must end in contacts")
        for left, right in zip(islands(row), islands(row)[1:]):
            gap = (right[0].x - reach) - (left[-1].x + reach)
            if gap < DIFF_SPACE - 1e-9:
                raise DrawError(f"{cell.name}: diffusion islands at {left[-1].x} and "
                                f"{right[0].x} um stand {gap:.3f} um apart, under {DIFF_SPACE} um")
        for index, item in enumerate(row):
            if not isinstance(item, Gate):
                continue
            device = devices.get(item.device)
            if device is None or device.model != model:
                raise DrawError(f"{cell.name}: {item.device} is no {model} of the cell")
            sides = {side_net(row, index, -1, devices), side_net(row, index, 1, devices)}
            if sides != terminals(device):
                raise DrawError(f"{cell.name}: {item.device} sits between {sorted(sides)}, "
                                f"not its drain {device.drain} and source {device.source}")
            seen.append(item.device)
    wanted = sorted(name for name, count in finger_counts(cell) for _ in range(count))
    if sorted(seen) != wanted:
        raise DrawError(f"{cell.name}: the plan draws the gates {sorted(seen)}, "
                        f"the cell's fingers are {wanted}")
    for pad in plan.pads:
        if not 0 <= pad.finger < seen.count(pad.device):
            raise DrawError(f"{cell.name}: the {pad.device} contact is on finger {pad.finger}, "
                            f"which the plan does not draw")
    padded = sorted(name for pad in plan.pads for name in (pad.device,) + pad.joins)
    if padded != sorted(devices):
        raise DrawError(f"{cell.name}: gate contacts on {padded}, one per device needed")
    for pad in plan.pads:
        for name in pad.joins:
            if devices[name].gate != devices[pad.device].gate:
                raise DrawError(f"{cell.name}: {name} joins the {devices[pad.device].gate} "
                                f"contact of {pad.device} with its gate on {devices[name].gate}")
    labelled = sorted(net for net, _, _ in plan.labels)
    if labelled != sorted(cell.ports):
        raise DrawError(f"{cell.name}: labels {labelled}, ports {sorted(cell.ports)}")


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

class Canvas:

    def __init__(self, width):
        self.width = width
        self.shapes = {}
        self.texts = []
        self.nets = []            # (net, li1 box)
        self.gates = []           # (device, probe inside its channel)
        self.pads = []            # (net, licon box on poly)

    def rect(self, layer, left, bottom, right, top, net=None):
        box = db.Box(um(left), um(bottom), um(right), um(top))
        self.shapes.setdefault(layer, []).append(box)
        if net is not None:
            self.nets.append((net, box))

    def region(self, layer):
        result = db.Region(self.shapes.get(layer, []))
        result.merge()
        return result


def draw_row(canvas, row, bottom, licon, rail):
    """Diffusion, gates and contacts of one row; gate ends by device."""
    reach = CONTACT / 2 + DIFF_ENCLOSURE
    top = bottom + CHANNEL
    for island in islands(row):
        canvas.rect(DIFF, island[0].x - reach, bottom, island[-1].x + reach, top)
    ends = {}
    for item in row:
        if isinstance(item, Gate):
            ends.setdefault(item.device, []).append((item.x, bottom - GATE_EXTENSION, top + GATE_EXTENSION))
            canvas.rect(POLY, item.x - GATE_LENGTH / 2, bottom - GATE_EXTENSION,
                        item.x + GATE_LENGTH / 2, top + GATE_EXTENSION)
            canvas.gates.append((item.device, db.Box(um(item.x) - 1, um(bottom), um(item.x) + 1, um(top))))
            continue
        half = CONTACT / 2
        canvas.rect(LICON1, item.x - half, licon, item.x + half, licon + CONTACT)

        # A supply contact runs straight onto its rail
        net, edge = rail
        if item.net == net:
            canvas.rect(LI1, item.x - half - LI1_END, min(edge, licon),
                        item.x + half + LI1_END, max(edge, licon + CONTACT), item.net)
        else:
            canvas.rect(LI1, item.x - half, licon - LI1_END,
                        item.x + half, licon + CONTACT + LI1_END, item.net)
    return ends


def draw_pad(canvas, pad, end, net):
    x, low, high = end
    half = CONTACT / 2
    top = pad.level + CONTACT
    canvas.rect(LICON1, pad.x - half, pad.level, pad.x + half, top)
    canvas.rect(POLY, pad.x - half - POLY_END, pad.level - POLY_ENCLOSURE,
                pad.x + half + POLY_END, top + POLY_ENCLOSURE)

    # Gate poly carried on into the pad, then across to it
    if pad.level > high:
        canvas.rect(POLY, x - GATE_LENGTH / 2, high, x + GATE_LENGTH / 2, top)
    else:
        canvas.rect(POLY, x - GATE_LENGTH / 2, pad.level, x + GATE_LENGTH / 2, low)
    canvas.rect(POLY, min(x, pad.x) - GATE_LENGTH / 2, pad.level - POLY_ENCLOSURE,
                max(x, pad.x) + GATE_LENGTH / 2, top + POLY_ENCLOSURE)

    bottom, ceiling = PAD_LI1[pad.level]
    canvas.rect(LI1, pad.x - half, bottom, pad.x + half, ceiling, net)
    canvas.pads.append((net, db.Box(um(pad.x - half), um(pad.level), um(pad.x + half), um(top))))


def draw_crossing(canvas, crossing):
    """A met1 wire through its turns, with an mcon and landing pad at each end."""
    _, points = crossing
    half = CONTACT / 2
    for x, y in (points[0], points[-1]):
        canvas.rect(MCON, x - half, y - half, x + half, y + half)
        canvas.rect(MET1, x - half - MET1_END, y - half - MET1_SIDE,
                    x + half + MET1_END, y + half + MET1_SIDE)
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise DrawError(f"the {crossing[0]} crossing turns off the grid at ({x1}, {y1})")
        canvas.rect(MET1, min(x0, x1) - METAL / 2, min(y0, y1) - METAL / 2,
                    max(x0, x1) + METAL / 2, max(y0, y1) + METAL / 2)


def render(cell, plan):
    check_plan(cell, plan)
    devices = {device.name: device for device in cell.devices}
    canvas = Canvas(plan.sites * SITE)

    ends = draw_row(canvas, plan.nfets, N_BOTTOM, N_LICON, ("VGND", RAIL_LI1))
    ends.update(draw_row(canvas, plan.pfets, P_BOTTOM, P_LICON, ("VPWR", HEIGHT - RAIL_LI1)))
    for pad in plan.pads:
        draw_pad(canvas, pad, ends[pad.device][pad.finger], devices[pad.device].gate)
    for net, left, bottom, right, top in plan.poly:
        canvas.rect(POLY, left, bottom, right, top)
    for net, left, bottom, right, top in plan.li1:
        canvas.rect(LI1, left, bottom, right, top, net)
    for wire in ((plan.crossing,) if plan.crossing else ()) + plan.wires:
        draw_crossing(canvas, wire)
    for net, x, y in plan.labels:
        canvas.texts.append((net, x, y))
        canvas.nets.append((net, db.Box(um(x) - 1, um(y) - 1, um(x) + 1, um(y) + 1)))

    check_sides(cell.name, canvas)
    check_nets(cell.name, canvas)
    check_gates(cell, canvas, plan)
    return canvas


# ----------------------------------------------------------------------
# Drawing checks
# ----------------------------------------------------------------------

def check_sides(name, canvas):
    """Every layer keeps the kit's clearance to both cell sides."""
    width = um(canvas.width)
    for layer, clearance in SIDE_CLEARANCE.items():
        region = canvas.region(layer)
        if region.is_empty():
            continue
        extent = region.bbox()
        if extent.left < um(clearance) or extent.right > width - um(clearance):
            raise DrawError(f"{name}: layer {layer[0]}/{layer[1]} spans "
                            f"{extent.left * DBU:.3f} to {extent.right * DBU:.3f} um, "
                            f"nearer than {clearance} um to a side of the "
                            f"{canvas.width:.2f} um cell")


def check_nets(name, canvas):
    """No li1 piece, with what mcon and met1 join to it, holds two nets,
    and each net but VGND lies on one piece; VGND meets its rail later."""
    wires = list(canvas.region(LI1).each())
    pieces = wires + list(canvas.region(MET1).each())
    parent = list(range(len(pieces)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for via in canvas.region(MCON).each():
        touched = [index for index, piece in enumerate(pieces)
                   if db.Region(piece).interacting(db.Region(via)).count()]
        for index in touched[1:]:
            parent[root(index)] = root(touched[0])

    owner, groups = {}, {}
    for net, box in canvas.nets:
        hits = [index for index, piece in enumerate(wires)
                if db.Region(piece).interacting(db.Region(box)).count()]
        if not hits:
            raise DrawError(f"{name}: a {net} shape touches no li1")
        for index in hits:
            group = root(index)
            if owner.setdefault(group, net) != net:
                raise DrawError(f"{name}: li1 shorts {owner[group]} to {net}")
            groups.setdefault(net, set()).add(group)
    for net, found in sorted(groups.items()):
        if net not in ("VGND", "VPWR") and len(found) != 1:
            raise DrawError(f"{name}: net {net} lies on {len(found)} separate li1 pieces")


def check_gates(cell, canvas, plan):
    """Each piece of poly carries one gate net to a contact on that net,
    and the poly a plan draws lies on a gate of the net it names."""
    devices = {device.name: device for device in cell.devices}
    pieces = list(canvas.region(POLY).each())

    def piece_of(box):
        return [index for index, piece in enumerate(pieces)
                if db.Region(piece).interacting(db.Region(box)).count()]

    nets, contacts = {}, {}
    for device, probe in canvas.gates:
        for index in piece_of(probe):
            nets.setdefault(index, set()).add(devices[device].gate)
    for net, box in canvas.pads:
        for index in piece_of(box):
            contacts.setdefault(index, set()).add(net)
    for index, carried in sorted(nets.items()):
        if len(carried) != 1:
            raise DrawError(f"{cell.name}: poly joins the gate nets {sorted(carried)}")
        found = contacts.get(index, set())
        if found != carried:
            raise DrawError(f"{cell.name}: the poly of gate net {next(iter(carried))} reaches "
                            f"contacts on {sorted(found) or 'no net'}")
    for net, left, bottom, right, top in plan.poly:
        for index in piece_of(db.Box(um(left), um(bottom), um(right), um(top))):
            if index not in nets:
                raise DrawError(f"{cell.name}: a {net} strap touches no gate")
            if nets[index] != {net}:
                raise DrawError(f"{cell.name}: a {net} strap lies on {' and '.join(sorted(nets[index]))} poly")


# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

def draw(cell, out_gds):
    plan = plan_of(cell)
    canvas = render(cell, plan)

    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell.name)
    for layer in sorted(canvas.shapes):
        top.shapes(layout.layer(*layer)).insert(canvas.region(layer))
    labels = top.shapes(layout.layer(*LI1_LABEL))
    for net, x, y in canvas.texts:
        labels.insert(db.Text(net, db.Trans(um(x), um(y))))
    top.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, um(canvas.width), um(HEIGHT)))

    out = Path(out_gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(out), options)
    return plan.sites
