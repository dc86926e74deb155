import os
import sys

import klayout.db as db

from .. import tech
from . import diagram, primitives

LIBRARY_NAME = "AmbleCarry"
TECHNOLOGY = "sg13g2"
KIT_LIBRARY_NAME = "SG13_dev"


def load_kit_library():
    """Registers the kit's SG13_dev PCell library in this klayout.db session."""
    library = db.Library.library_by_name(KIT_LIBRARY_NAME)
    if library is not None:
        return library
    python = tech.kit_path("libs.tech", "klayout", "python")
    for path in (os.path.join(python, "pycell4klayout-api", "source", "python"), python):
        if not os.path.isdir(path):
            raise RuntimeError(f"kit PCell code not found at {path}")
        if path not in sys.path:
            sys.path.insert(0, path)
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev on import
    library = db.Library.library_by_name(KIT_LIBRARY_NAME)
    if library is None:
        raise RuntimeError("the kit's PCell code loaded but registered no SG13_dev library")
    return library


def _floats(values):
    return [float(value) for value in values]


def _contact_lists(values):
    return [[float(y) for y in value.split(",") if y.strip()] for value in values]


class MosStack(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "Kind (n or p)", default="n")
        self.param("width", self.TypeDouble, "Width (um)", default=tech.NMOS_WIDTH)
        self.param("length", self.TypeDouble, "Length (um)", default=tech.GAT_A)
        self.param("gates", self.TypeList, "Gate centres (um)", default=["0.405"])
        self.param("contacts", self.TypeList, "Contact y centres of each node (um, comma separated)",
                   default=["0.37", "0.37"])
        self.param("poly_below", self.TypeDouble, "GatPoly below the Activ (um)", default=tech.GAT_C)
        self.param("poly_above", self.TypeDouble, "GatPoly above the Activ (um)", default=tech.GAT_C)
        self.param("implants", self.TypeBoolean, "Draw pSD and NWell", default=True)
        self.param("device", self.TypeBoolean, "Use the kit's device for a single gate", default=False)

    def display_text_impl(self):
        return f"MosStack({self.kind}, {len(self.gates)} gates, w={self.width})"

    def produce_impl(self):
        gates = _floats(self.gates)
        contacts = _contact_lists(self.contacts)
        if self.device and len(gates) == 1:
            kit_device(self.cell, self.kind, self.width, self.length)
            return
        primitives.mos_stack(self.cell, self.kind, self.width, gates, contacts, self.length,
                             self.poly_below, self.poly_above, self.implants)


class ContactRow(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("length", self.TypeDouble, "Wire length (um)", default=0.5)
        self.param("vertical", self.TypeBoolean, "Vertical", default=True)
        self.param("metal_width", self.TypeDouble, "Metal1 width (um)", default=tech.STRIP_WIDTH)
        self.param("under", self.TypeString, "Layer under the contacts (Activ, GatPoly or none)", default="")

    def display_text_impl(self):
        return f"ContactRow(l={self.length})"

    def produce_impl(self):
        under = self.under or None
        if under not in (None, "Activ", "GatPoly"):
            raise ValueError(f"contacts can sit on Activ or GatPoly, not {under}")
        primitives.contact_row(self.cell, 0, 0, self.length, self.vertical, self.metal_width, under)


class ViaRow(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("length", self.TypeDouble, "Wire length (um)", default=0.5)
        self.param("vertical", self.TypeBoolean, "Vertical", default=True)

    def display_text_impl(self):
        return f"ViaRow(l={self.length})"

    def produce_impl(self):
        primitives.via_row(self.cell, 0, 0, self.length, self.vertical)


class Rail(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("net", self.TypeString, "Net (VDD or VSS)", default="VSS")
        self.param("length", self.TypeDouble, "Length (um)", default=tech.SITE_WIDTH)

    def display_text_impl(self):
        return f"Rail({self.net}, {self.length})"

    def produce_impl(self):
        primitives.rail(self.cell, self.net, self.length)


class Tap(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "Kind (ntap or ptap)", default="ptap")
        self.param("width", self.TypeDouble, "Width (um)", default=1.0)
        self.param("length", self.TypeDouble, "Length (um)", default=0.78)

    def display_text_impl(self):
        return f"Tap({self.kind})"

    def produce_impl(self):
        if self.kind not in ("ntap", "ptap"):
            raise ValueError(f"tap kind must be ntap or ptap, not {self.kind!r}")
        load_kit_library()
        layout = self.layout
        device = layout.create_cell(self.kind + "1", KIT_LIBRARY_NAME,
                                    {"w": f"{self.width}u", "l": f"{self.length}u"})
        if device is None:
            raise RuntimeError(f"SG13_dev has no {self.kind}1 PCell")
        self.cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))


def kit_device(cell, kind, width, length):
    load_kit_library()
    layout = cell.layout()
    name = "nmos" if kind == "n" else "pmos"
    device = layout.create_cell(name, KIT_LIBRARY_NAME, {"w": f"{width}u", "l": f"{length}u", "ng": "1"})
    if device is None:
        raise RuntimeError(f"SG13_dev has no {name} PCell")
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))


# the last error of each adder variant's drawing, by cell name
ERRORS = {}


class AdderCell(db.PCellDeclarationHelper):
    """One adder family, drawn from its stick diagram for the chosen drive."""

    family = None

    def __init__(self):
        super().__init__()
        self.param("drive", self.TypeInt, "Drive", default=1, choices=[["1", 1], ["2", 2]])
        self.param("source", self.TypeString, "Stick diagram (empty for the one in cells/)", default="")

    def display_text_impl(self):
        return f"amble_{self.family}_{self.drive}"

    def produce_impl(self):
        name = f"amble_{self.family}_{self.drive}"
        try:
            source = self.source or diagram.diagram_path(name)
            diagram.draw(diagram.load(source), self.cell)
        except Exception as error:
            # KLayout catches an error raised here and leaves a half-drawn variant, so the error is
            # kept for stick.build to raise.
            ERRORS[name] = error
            raise
        ERRORS.pop(name, None)


def _family(name):
    return type(name.upper(), (AdderCell,), {"family": name})


class AmbleCarryLibrary(db.Library):

    def __init__(self):
        super().__init__()
        self.description = "amble-carry approximate adder cells for SG13G2"
        self.technology = TECHNOLOGY
        layout = self.layout()
        layout.dbu = tech.DBU
        for declaration in (MosStack, ContactRow, ViaRow, Rail, Tap):
            layout.register_pcell(declaration.__name__, declaration())
        for family in ("inxa1", "inxa2", "inxa3", "fa", "ha"):
            layout.register_pcell(family.upper(), _family(family)())
        self.register(LIBRARY_NAME)


def register():
    """Registers SG13_dev and AmbleCarry in this session and returns AmbleCarry."""
    load_kit_library()
    # The library is bound to the sg13g2 technology, so the look-up must name it.
    library = db.Library.library_by_name(LIBRARY_NAME, TECHNOLOGY)
    if library is None:
        AmbleCarryLibrary()
        library = db.Library.library_by_name(LIBRARY_NAME, TECHNOLOGY)
    return library
