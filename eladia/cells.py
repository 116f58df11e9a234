# ----------------------------------------------------------------------
# cells.py   Cell table of the eladia library
# ----------------------------------------------------------------------

from dataclasses import dataclass, field, replace

NFET = "nfet_01v8"
PFET = "pfet_01v8_hvt"

WIDTH  = 0.42
LENGTH = 0.15

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


@dataclass(frozen=True)
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    model:  str
    width:  float = WIDTH
    length: float = LENGTH

    @property
    def bulk(self):
        return "VPB" if self.model == PFET else "VNB"


@dataclass(frozen=True)
class Cell:
    name:     str
    family:   str
    function: str
    ports:    tuple
    nearest:  str
    release:  str
    devices:  tuple = field(default_factory=tuple)

    @property
    def all_ports(self):
        return self.ports + SUPPLIES

    @property
    def inputs(self):
        return tuple(p for p in self.ports if p not in ("PC", "Y", "Y_N"))

    @property
    def outputs(self):
        return tuple(p for p in self.ports if p in ("Y", "Y_N"))

    @property
    def statics(self):
        """Inputs with no complement among the ports."""
        return tuple(p for p in self.inputs if not p.endswith("_N") and p + "_N" not in self.inputs)


# ----------------------------------------------------------------------
# Device builders
# ----------------------------------------------------------------------

def n(name, drain, gate, source, width=WIDTH):
    return Device(name, drain, gate, source, NFET, width)


def p(name, drain, gate, source, width=WIDTH):
    return Device(name, drain, gate, source, PFET, width)


def ecrl_pullups(width=WIDTH):
    return (p("MP1", "Y", "Y_N", "PC", width),
            p("MP2", "Y_N", "Y", "PC", width))


def pfal_latch():
    return (p("MP1", "Y", "Y_N", "PC"),
            p("MP2", "Y_N", "Y", "PC"),
            n("MN1", "Y", "Y_N", "VGND"),
            n("MN2", "Y_N", "Y", "VGND"))


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

# An ECRL tree pulls an output to VGND when that output must read 0.
# The widths of the release-one cells are those of the sizing study.
# A PFAL tree passes PC to an output when that output must read 1.
CELLS = (
    Cell("el_ecrl_buf_1", "ECRL", "Y = A",
         ("A", "A_N", "PC", "Y", "Y_N"), "buf_1", "one",
         ecrl_pullups(3 * WIDTH) + (
             n("MN1", "Y", "A_N", "VGND"),
             n("MN2", "Y_N", "A", "VGND"))),

    Cell("el_ecrl_nand2_1", "ECRL", "Y = !(A & B)",
         ("A", "A_N", "B", "B_N", "PC", "Y", "Y_N"), "nand2_1", "one",
         ecrl_pullups() + (
             n("MN1", "Y", "A", "n1", 2 * WIDTH),
             n("MN2", "n1", "B", "VGND", 2 * WIDTH),
             n("MN3", "Y_N", "A_N", "VGND", 2 * WIDTH),
             n("MN4", "Y_N", "B_N", "VGND", 2 * WIDTH))),

    Cell("el_ecrl_xor2_1", "ECRL", "Y = A ^ B",
         ("A", "A_N", "B", "B_N", "PC", "Y", "Y_N"), "xor2_1", "one",
         ecrl_pullups() + (
             n("MN1", "Y", "A", "n1"),
             n("MN2", "n1", "B", "VGND"),
             n("MN3", "Y", "A_N", "n2"),
             n("MN4", "n2", "B_N", "VGND"),
             n("MN5", "Y_N", "A", "n3"),
             n("MN6", "n3", "B_N", "VGND"),
             n("MN7", "Y_N", "A_N", "n4"),
             n("MN8", "n4", "B", "VGND"))),

    Cell("el_cmos2ad_1", "ECRL with static input", "Y = A",
         ("A", "PC", "Y", "Y_N"), "buf_1", "one",
         ecrl_pullups() + (
             p("MPI", "A_N", "A", "VPWR"),
             n("MNI", "A_N", "A", "VGND"),
             n("MN1", "Y", "A_N", "VGND"),
             n("MN2", "Y_N", "A", "VGND"))),

    Cell("el_ad2cmos_1", "static sense latch", "Y = A",
         ("A", "A_N", "Y"), "buf_1", "one",
         (p("MP1", "s1", "A_N", "VPWR"),
          p("MP2", "Q", "QB", "s1"),
          n("MN1", "Q", "A_N", "VGND"),
          n("MN2", "Q", "QB", "VGND"),
          p("MP3", "s2", "A", "VPWR"),
          p("MP4", "QB", "Q", "s2"),
          n("MN3", "QB", "A", "VGND"),
          n("MN4", "QB", "Q", "VGND"),
          p("MP5", "Y", "QB", "VPWR"),
          n("MN5", "Y", "QB", "VGND"))),

    Cell("el_ecrl_nor2_1", "ECRL", "Y = !(A | B)",
         ("A", "A_N", "B", "B_N", "PC", "Y", "Y_N"), "nor2_1", "core",
         ecrl_pullups() + (
             n("MN1", "Y", "A", "VGND"),
             n("MN2", "Y", "B", "VGND"),
             n("MN3", "Y_N", "A_N", "n1"),
             n("MN4", "n1", "B_N", "VGND"))),

    Cell("el_ecrl_maj3_1", "ECRL", "Y = (A & B) | (B & C) | (A & C)",
         ("A", "A_N", "B", "B_N", "C", "C_N", "PC", "Y", "Y_N"), "maj3_1", "core",
         ecrl_pullups() + (
             n("MN1", "Y", "A_N", "n1"),
             n("MN2", "n1", "B_N", "VGND"),
             n("MN3", "Y", "C_N", "n2"),
             n("MN4", "n2", "A_N", "VGND"),
             n("MN5", "n2", "B_N", "VGND"),
             n("MN6", "Y_N", "A", "n3"),
             n("MN7", "n3", "B", "VGND"),
             n("MN8", "Y_N", "C", "n4"),
             n("MN9", "n4", "A", "VGND"),
             n("MN10", "n4", "B", "VGND"))),

    Cell("el_ecrl_buf_2", "ECRL", "Y = A",
         ("A", "A_N", "PC", "Y", "Y_N"), "buf_2", "core",
         ecrl_pullups(2 * WIDTH) + (
             n("MN1", "Y", "A_N", "VGND", 2 * WIDTH),
             n("MN2", "Y_N", "A", "VGND", 2 * WIDTH))),

    Cell("el_pfal_inv_1", "PFAL", "Y = !A",
         ("A", "A_N", "PC", "Y", "Y_N"), "inv_1", "core",
         pfal_latch() + (
             n("MN3", "Y", "A_N", "PC"),
             n("MN4", "Y_N", "A", "PC"))),

    Cell("el_pfal_and2_1", "PFAL", "Y = A & B",
         ("A", "A_N", "B", "B_N", "PC", "Y", "Y_N"), "and2_1", "core",
         pfal_latch() + (
             n("MN3", "Y", "A", "n1"),
             n("MN4", "n1", "B", "PC"),
             n("MN5", "Y_N", "A_N", "PC"),
             n("MN6", "Y_N", "B_N", "PC"))),
)

BY_NAME = {cell.name: cell for cell in CELLS}

# Cells whose layout the build makes now
LAID_OUT = ("el_ecrl_buf_1", "el_ecrl_nand2_1", "el_ecrl_xor2_1", "el_cmos2ad_1", "el_ad2cmos_1")


class UnknownCell(KeyError):
    pass


def resized(cell, widths):
    """The cell with the named devices at other widths, in um."""
    unknown = sorted(set(widths) - {device.name for device in cell.devices})
    if unknown:
        raise UnknownCell(f"{cell.name} has no device {', '.join(unknown)}")
    return replace(cell, devices=tuple(replace(device, width=widths.get(device.name, device.width))
                                       for device in cell.devices))


def cell(name):
    try:
        return BY_NAME[name]
    except KeyError:
        known = ", ".join(sorted(BY_NAME))
        raise UnknownCell(f"unknown cell '{name}'; the library has {known}") from None
