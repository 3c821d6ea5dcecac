# ============================================================================
# gds.py   flat layers, labels and nets of a GDS layout
# ============================================================================

from pathlib import Path

import klayout.db as db

from .kit import LAYERS, TEXT_TYPE

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


class GdsError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

class Flat:
    """One cell of a GDS file, flattened, with its layers as merged regions."""

    def __init__(self, path, cell=None):
        path = Path(path)
        if not path.is_file():
            raise GdsError(f"{path} does not exist")
        self.path = path
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise GdsError(f"{path} cannot be read as GDS: {error}") from None

        if cell is None:
            tops = list(self.layout.top_cells())
            if len(tops) != 1:
                names = ", ".join(top.name for top in tops) or "none"
                raise GdsError(f"{path} has {len(tops)} top cells ({names}); name the cell")
            self.cell = tops[0]
        else:
            self.cell = self.layout.cell(cell)
            if self.cell is None:
                raise GdsError(f"{path} has no cell {cell}")
        self.cell.flatten(True)
        self.dbu = self.layout.dbu
        self._nets = None

    @property
    def name(self):
        return self.cell.name

    def index(self, name, datatype=None):
        number, drawing = LAYERS[name]
        found = self.layout.find_layer(number, drawing if datatype is None else datatype)
        return found

    def region(self, name):
        found = self.index(name)
        region = db.Region() if found is None else db.Region(self.cell.shapes(found))
        region.merged_semantics = True
        return region.merged()

    def labels(self, name):
        """(text, x, y) in um of the labels on a metal."""
        found = self.index(name, TEXT_TYPE)
        if found is None:
            return []
        return [(shape.text_string, shape.text_dpos.x, shape.text_dpos.y)
                for shape in self.cell.shapes(found).each() if shape.is_text()]

    def to_dbu(self, microns):
        return round(microns / self.dbu)

    def to_um(self, units):
        return round(units * self.dbu, 4)

    def box(self, left, bottom, right, top):
        """A Box from um."""
        return db.Box(*(self.to_dbu(value) for value in (left, bottom, right, top)))

    @property
    def nets(self):
        if self._nets is None:
            self._nets = Nets(self)
        return self._nets


# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------

class Nets:
    """Conductors joined through contacts and vias, named by the labels on the metals.

    Diffusion is Activ outside the gates, so a transistor's source and drain are
    apart. Poly under PolyRes is left out, so a resistor's ends are apart, and the
    MIM plate has no via here, so a capacitor's plates are apart."""

    def __init__(self, flat):
        self.flat = flat
        layout, cell = flat.layout, flat.cell
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.extractor.threads = 1

        def drawn(name, datatype=None):
            found = flat.index(name, datatype)
            if found is None:
                found = layout.layer(LAYERS[name][0], LAYERS[name][1] if datatype is None else datatype)
            return found

        make = self.extractor.make_layer
        activ, poly, res = make(drawn("Activ"), "activ"), make(drawn("GatPoly"), "poly"), make(drawn("PolyRes"), "res")
        self.layers = {"diffusion": activ - poly, "poly": poly - res, "Cont": make(drawn("Cont"), "cont")}
        self.extractor.register(self.layers["diffusion"], "diffusion")
        self.extractor.register(self.layers["poly"], "conductor_poly")
        for name in METALS + CUTS:
            self.layers[name] = make(drawn(name), name.lower())

        for layer in self.layers.values():
            self.extractor.connect(layer)
        for lower in ("diffusion", "poly"):
            self.extractor.connect(self.layers[lower], self.layers["Cont"])
        self.extractor.connect(self.layers["Cont"], self.layers["Metal1"])
        for lower, cut, upper in zip(METALS, CUTS, METALS[1:]):
            self.extractor.connect(self.layers[lower], self.layers[cut])
            self.extractor.connect(self.layers[cut], self.layers[upper])
        for name in METALS:
            texts = self.extractor.make_text_layer(drawn(name, TEXT_TYPE), name.lower() + "_text")
            self.extractor.connect(self.layers[name], texts)
        self.extractor.extract_netlist()

    def at(self, layer, x, y):
        """The name of the net on layer at (x, y) in um: None where nothing is drawn
        and '' for a conductor without a label."""
        net = self.extractor.probe_net(self.layers[layer], db.DPoint(x, y))
        if net is None:
            return None
        return net.name or ""
