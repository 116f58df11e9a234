# ----------------------------------------------------------------------
# finish.py   Rails, implants, markers and pins on a raw layout
# ----------------------------------------------------------------------

import json
from pathlib import Path

import klayout.db as db

from ..kit import (BOUNDARY, DIFF, HVTP, LI1, LI1_LABEL, LI1_PIN, LICON1, MCON, MET1,
                   MET1_LABEL, MET1_PIN, NPC, NSDM, NWELL, NWELL_LABEL, NWELL_PIN, POLY,
                   PSDM, PWELL_LABEL, PWELL_PIN, SCRATCH, STANDARDC)

# Layers the finishing step draws afresh
REDRAWN = (NWELL, NSDM, PSDM, HVTP, NPC, STANDARDC, BOUNDARY, SCRATCH,
           LI1_LABEL, LI1_PIN, MET1_LABEL, MET1_PIN)

DBU = 0.001

# ----------------------------------------------------------------------
# Kit rules used here, in um
# ----------------------------------------------------------------------

IMPLANT_ENCLOSURE = 0.125   # nsd.5a, psd.5a
PSDM_LICON_SPACE  = 0.11    # licon.9, poly contact to psdm
NPC_ENCLOSURE     = 0.10    # npc.5 around a poly licon
NPC_GATE_SPACE    = 0.09    # npc.4
NPC_SPACE         = 0.27    # npc.2
MCON_SIZE         = 0.17    # mcon.1
MCON_SPACE        = 0.19    # mcon.2
MET1_ENCLOSURE    = 0.03    # met1.4
MET1_END          = 0.06    # met1.5
MET1_WIDTH        = 0.14    # met1.1
MET1_SPACE        = 0.14    # met1.2
MET1_PITCH        = 0.34    # hd met1 routing track pitch
MET1_OFFSET       = 0.17    # first met1 track above the cell's bottom edge
PIN_TRACK_MARGIN  = 0.17    # PC met1 kept this far inside each side


class FinishError(RuntimeError):
    pass


def um(value):
    return int(round(value / DBU))


def box(left, bottom, right, top):
    return db.Box(um(left), um(bottom), um(right), um(top))


def value(entry, pick="least"):
    """A template edge, or one end of the range the kit's cells span."""
    if isinstance(entry, dict):
        return entry[pick]
    return entry


def load_template(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FinishError(f"cannot read template {path}: {error}")


# ----------------------------------------------------------------------
# Finishing
# ----------------------------------------------------------------------

class Finisher:

    def __init__(self, cell, raw, template):
        self.cell = cell
        self.template = template
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.layout.read(str(raw))
        top = self.layout.cell(cell.name)
        if top is None:
            raise FinishError(f"{raw} has no cell {cell.name}")
        top.flatten(True)
        self.top = top
        self.height = template["boundary"]["height"]
        self.site = template["boundary"]["site_width"]

    def layer(self, pair):
        return self.layout.layer(*pair)

    def region(self, pair):
        result = db.Region(self.top.shapes(self.layer(pair)))
        result.merge()
        return result

    def texts(self, pairs):
        found = {}
        for pair in pairs:
            for shape in self.top.shapes(self.layer(pair)).each():
                if shape.is_text():
                    found.setdefault(shape.text.string, shape.text)
        return found

    def insert(self, pair, shape):
        self.top.shapes(self.layer(pair)).insert(shape)

    def width(self):
        devices = self.region(DIFF) + self.region(POLY) + self.region(LI1)
        boundary = self.region(BOUNDARY)
        extent = boundary.bbox() if not boundary.is_empty() else devices.bbox()
        sites = extent.right * DBU / self.site
        if extent.left != 0 or abs(sites - round(sites)) > 1e-6:
            raise FinishError(f"{self.cell.name}: the raw layout spans "
                              f"{extent.left * DBU:.3f} to {extent.right * DBU:.3f} um, "
                              f"not a whole number of {self.site} um sites")
        return round(sites) * self.site

    # Rails and rail contacts
    def rails(self, width):
        rails = self.template["rails"]
        for name in ("met1", "li1"):
            for net in ("VGND", "VPWR"):
                edge = rails[name][net]
                self.insert(tuple(rails[name]["gds"]), box(0, edge["bottom"], width, edge["top"]))
        mcon = rails["mcon"]
        sites = round(width / mcon["pitch"])
        for site in range(sites):
            left = mcon["offset"] + site * mcon["pitch"]
            for net in ("VGND", "VPWR"):
                centre = mcon[net]["y"]
                self.insert(tuple(mcon["gds"]),
                            box(left, centre - mcon["size"] / 2,
                                left + mcon["size"], centre + mcon["size"] / 2))
        for net in ("VGND", "VPWR"):
            centre = rails["mcon"][net]["y"]
            self.label(MET1_PIN, MET1_LABEL, net,
                       box(0, rails["met1"][net]["bottom"], width, rails["met1"][net]["top"]),
                       (width / 2, centre))

    # Wells, implants and markers
    def implants(self, width):
        layers = self.template["layers"]
        diff = self.region(DIFF)
        nwell = layers["nwell"]
        well = box(-nwell["overhang"], nwell["bottom"], width + nwell["overhang"], nwell["top"])
        self.insert(NWELL, well)

        pdiff = diff & db.Region(well)
        ndiff = diff - db.Region(well)

        nsdm_top = layers["nsdm"]["side_top"]
        psdm_bottom = value(layers["psdm"]["side_bottom"], "least")
        if not ndiff.is_empty():
            needed = ndiff.bbox().top * DBU + IMPLANT_ENCLOSURE
            if needed > nsdm_top + 1e-9:
                raise FinishError(f"{self.cell.name}: n diffusion reaches {needed:.3f} um "
                                  f"with its nsdm enclosure, above the template's {nsdm_top} um")
        if not pdiff.is_empty():
            psdm_bottom = min(psdm_bottom, pdiff.bbox().bottom * DBU - IMPLANT_ENCLOSURE)

        # Magic checks licon.9 only as a distance to p diffusion, so a poly
        # contact inside our full-width psdm would pass it; the edge is
        # raised here instead, no higher than the kit's cells put theirs.
        poly = self.region(POLY) - diff
        contacts = self.region(LICON1) & poly
        if not contacts.is_empty():
            psdm_bottom = max(psdm_bottom, contacts.bbox().top * DBU + PSDM_LICON_SPACE)
            highest = value(layers["psdm"]["side_bottom"], "greatest")
            if not pdiff.is_empty():
                highest = min(highest, pdiff.bbox().bottom * DBU - IMPLANT_ENCLOSURE)
            if psdm_bottom > highest + 1e-9:
                raise FinishError(f"{self.cell.name}: a poly contact needs psdm to start at "
                                  f"{psdm_bottom:.3f} um, above {highest:.3f} um")
        if psdm_bottom < nsdm_top - 1e-9:
            raise FinishError(f"{self.cell.name}: psdm would start at {psdm_bottom:.3f} um, "
                              f"below the nsdm top at {nsdm_top} um")

        self.insert(NSDM, box(0, layers["nsdm"]["side_bottom"], width, nsdm_top))
        self.insert(PSDM, box(0, psdm_bottom, width, layers["psdm"]["side_top"]))
        hvtp = layers["hvtp"]
        self.insert(HVTP, box(0, hvtp["side_bottom"], width, hvtp["side_top"]))
        self.insert(STANDARDC, box(0, 0, width, self.height))
        self.insert(BOUNDARY, box(0, 0, width, self.height))
        self.npc(width, diff)

    # Nitride cut over poly contacts
    def npc(self, width, diff):
        poly = self.region(POLY)
        contacts = self.region(LICON1) & (poly - diff)
        if contacts.is_empty():
            return
        band = self.template["layers"]["npc"]
        side = (band["side_bottom"], value(band["side_top"], "least"))
        gates = poly & diff
        for bottom, top in self.npc_strips(contacts.sized(um(NPC_ENCLOSURE)), side):
            # Full-width strips merge with the band of an abutting kit
            # cell, so no npc edge of ours faces one of theirs across the
            # junction.
            strip = db.Region(box(0, bottom, width, top))
            if not (strip & gates.sized(um(NPC_GATE_SPACE))).is_empty():
                raise FinishError(f"{self.cell.name}: the npc strip {bottom:.3f} to {top:.3f} um "
                                  f"comes within {NPC_GATE_SPACE} um of a gate")
            self.insert(NPC, box(0, bottom, width, top))

    @staticmethod
    def npc_strips(grown, side):
        """Heights of the npc strips, contacts nearer than npc.2 sharing one."""
        spans = sorted((poly.bbox().bottom * DBU, poly.bbox().top * DBU) for poly in grown.each())
        strips = []
        for bottom, top in spans:
            if strips and bottom < strips[-1][1] + NPC_SPACE - 1e-9:
                strips[-1][1] = max(strips[-1][1], top)
            else:
                strips.append([bottom, top])

        # The strip that meets the kit's band takes in the whole band
        for strip in strips:
            if strip[0] < side[1] and strip[1] > side[0]:
                strip[0], strip[1] = min(strip[0], side[0]), max(strip[1], side[1])
        return [tuple(strip) for strip in strips]

    # Pins
    def label(self, pin_layer, text_layer, name, shape, at):
        x, y = at
        self.insert(pin_layer, shape)
        self.insert(text_layer, db.Text(name, db.Trans(um(x), um(y))))

    def pins(self, width, labels):
        li1 = self.region(LI1)
        for port in self.cell.ports:
            if port not in labels:
                raise FinishError(f"{self.cell.name}: the raw layout has no label {port}")
            point = labels[port].position()
            shapes = [poly for poly in li1.each() if poly.inside(point) or
                      db.Region(poly).interacting(db.Region(db.Box(point, point).enlarged(1))).count()]
            if not shapes:
                raise FinishError(f"{self.cell.name}: label {port} is on no li1 shape")
            if port == "PC":
                self.pc_pin(width, db.Region(shapes[0]), point)
                continue
            self.insert(LI1_PIN, self.pin_box(port, shapes[0], point))
            self.insert(LI1_LABEL, db.Text(port, db.Trans(point.x, point.y)))

    def pin_box(self, port, polygon, point):
        """The largest rectangle of a wire's polygon that holds its label.

        Magic turns a label into a port only when the label lies on a pin
        rectangle, so a bent wire gets the piece under the label.
        """
        pieces = polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)
        holding = [piece.bbox() for piece in pieces
                   if piece.is_box() and piece.bbox().enlarged(1).contains(point)]
        if not holding:
            raise FinishError(f"{self.cell.name}: label {port} lies on no rectangular "
                              f"piece of its li1")
        return max(holding, key=lambda piece: (piece.area(), piece.left, piece.bottom))

    def pc_pin(self, width, net, at):
        """PC on a met1 track inside the cell, joined to its li1 by one mcon."""
        met1 = self.region(MET1)
        mcon = self.region(MCON)
        bus = met1.interacting(mcon.interacting(net))
        if not bus.is_empty():
            self.pc_bus(width, bus, at)
            return
        rails = self.template["rails"]["met1"]
        columns = [at.x * DBU] + [(column + 0.5) * self.site
                                  for column in range(int(round(width / self.site)))]
        for track in range(7):
            y = MET1_OFFSET + track * MET1_PITCH
            if y - MET1_WIDTH / 2 - MET1_SPACE < rails["VGND"]["top"] - 1e-9:
                continue
            if y + MET1_WIDTH / 2 + MET1_SPACE > rails["VPWR"]["bottom"] + 1e-9:
                continue
            for x in columns:
                via = box(x - MCON_SIZE / 2, y - MCON_SIZE / 2, x + MCON_SIZE / 2, y + MCON_SIZE / 2)
                pad = box(x - MCON_SIZE / 2 - MET1_END, y - MCON_SIZE / 2 - MET1_ENCLOSURE,
                          x + MCON_SIZE / 2 + MET1_END, y + MCON_SIZE / 2 + MET1_ENCLOSURE)
                if not (db.Region(via) - net).is_empty():
                    continue
                if not (mcon & db.Region(via).sized(um(MCON_SPACE))).is_empty():
                    continue
                wire = self.track_span(met1, width, y, pad)
                if wire is None:
                    continue
                self.insert(MCON, via)
                for shape in (wire, pad):
                    self.insert(MET1, shape)
                    self.insert(MET1_PIN, shape)
                self.insert(MET1_LABEL, db.Text("PC", db.Trans(um(x), um(y))))
                return
        raise FinishError(f"{self.cell.name}: no inner met1 track reaches PC's li1 with an mcon")

    def pc_bus(self, width, bus, at):
        """A PC bus that the raw layout draws becomes the pin as it stands.

        PC on several li1 pieces is joined by that bus, so a wire of the
        finishing step's own would be a second PC track beside it.
        """
        if bus.count() != 1:
            raise FinishError(f"{self.cell.name}: PC's li1 meets {bus.count()} separate met1 wires")
        extent = bus.bbox()
        low, high = um(PIN_TRACK_MARGIN), um(width - PIN_TRACK_MARGIN)
        if extent.left < low or extent.right > high:
            raise FinishError(f"{self.cell.name}: the PC bus spans {extent.left * DBU:.3f} to "
                              f"{extent.right * DBU:.3f} um, nearer than {PIN_TRACK_MARGIN} um "
                              f"to a side of the {width:.2f} um cell")

        def along(y):
            wire = box(extent.left * DBU, y - MET1_WIDTH / 2, extent.right * DBU, y + MET1_WIDTH / 2)
            return (db.Region(wire) - bus).is_empty()

        if not any(along(MET1_OFFSET + track * MET1_PITCH) for track in range(7)):
            raise FinishError(f"{self.cell.name}: the PC bus runs along no met1 track")
        if not bus.interacting(db.Region(db.Box(at, at).enlarged(1))).count():
            raise FinishError(f"{self.cell.name}: the PC label is off the PC bus")

        # Magic makes a port of a label only on a pin rectangle
        for polygon in bus.each():
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                self.insert(MET1_PIN, piece.bbox())
        self.insert(MET1_LABEL, db.Text("PC", db.Trans(at.x, at.y)))

    @staticmethod
    def track_span(met1, width, y, pad):
        """The PC wire along one track, as long as the cell's other met1 allows.

        The wire is drawn at least width so that a via on the next track can
        stand beside it, and only the mcon's landing pad takes the full
        enclosure. Other met1 is kept at the spacing rule by boxes grown
        square, which is never closer than the rule.
        """
        left, right = PIN_TRACK_MARGIN, width - PIN_TRACK_MARGIN
        bottom, top = y - MET1_WIDTH / 2, y + MET1_WIDTH / 2
        space = um(MET1_SPACE)
        for polygon in met1.each():
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                grown = piece.bbox().enlarged(space, space)
                if grown.overlaps(pad):
                    return None
                if grown.top * DBU <= bottom + 1e-9 or grown.bottom * DBU >= top - 1e-9:
                    continue
                if grown.right <= pad.left:
                    left = max(left, grown.right * DBU)
                elif grown.left >= pad.right:
                    right = min(right, grown.left * DBU)
                else:
                    return None
        if right - left < MET1_PITCH:
            return None
        return box(left, bottom, right, top)

    def wells(self, width):
        nwell = self.template["layers"]["nwell"]
        pin = box(0, nwell["side_bottom"], width, nwell["side_top"])
        self.label(NWELL_PIN, NWELL_LABEL, "VPB", pin, (width / 2, self.height))
        self.insert(PWELL_PIN, box(0, -0.085, width, 0.085))
        self.insert(PWELL_LABEL, db.Text("VNB", db.Trans(um(width / 2), 0)))

    def run(self, out):
        width = self.width()
        labels = self.texts((LI1_LABEL, LI1_PIN, MET1_LABEL, MET1_PIN))
        for pair in REDRAWN:
            self.top.shapes(self.layer(pair)).clear()
        self.rails(width)
        self.implants(width)
        self.pins(width, labels)
        self.wells(width)
        out = Path(out)
        out.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(out), options)
        return width


def finish(cell, raw, out, template_path):
    return Finisher(cell, raw, load_template(template_path)).run(out)
