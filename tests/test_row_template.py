import klayout.db as db
import pytest

from amble_carry import tech
from amble_carry.pcells import primitives

KIT_CELL = "sg13g2_inv_1"
ROW_LAYERS = ["Metal1", "Activ", "Cont", "NWell", "pSD", "prBoundary"]


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(primitives.layer(cell.layout(), name))).merged()


def spanning(shapes, width):
    """Parts of a region that run across the whole cell width."""
    # Sizing uses mode 0 because the default corner mode erodes a rail of the cell's width to nothing.
    reach = width // 2 - 1
    return shapes.sized(-reach, 0, 0).sized(reach, 0, 0) & shapes


@pytest.fixture(scope="module")
def kit_layout():
    layout = db.Layout()
    layout.read(tech.kit_path("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"))
    assert layout.dbu == pytest.approx(tech.DBU)
    return layout


@pytest.fixture(scope="module")
def kit(kit_layout):
    return kit_layout.cell(KIT_CELL)


@pytest.fixture(scope="module")
def boundary(kit):
    return region(kit, "prBoundary").bbox()


@pytest.fixture(scope="module")
def rails(kit, boundary):
    return spanning(region(kit, "Metal1"), boundary.width())


@pytest.fixture(scope="module")
def taps(kit, boundary):
    return spanning(region(kit, "Activ"), boundary.width())


@pytest.fixture(scope="module")
def channels(kit, taps):
    return region(kit, "GatPoly") & (region(kit, "Activ") - taps)


def bands(shapes):
    return sorted((box.bottom, box.top, box.left, box.right) for box in (polygon.bbox() for polygon in shapes.each()))


# KIT ROW
def test_cell_outline(boundary):
    assert boundary.bottom == 0 and boundary.left == 0
    assert boundary.height() == tech.dbu(tech.ROW_HEIGHT)
    assert boundary.width() % tech.dbu(tech.SITE_WIDTH) == 0


def test_rails(rails, boundary):
    half = tech.dbu(tech.RAIL_WIDTH) // 2
    assert bands(rails) == [(-half, half, 0, boundary.width()),
                            (boundary.top - half, boundary.top + half, 0, boundary.width())]


def test_taps(taps, rails, boundary):
    half = tech.dbu(tech.TAP_WIDTH) // 2
    assert bands(taps) == [(-half, half, 0, boundary.width()),
                           (boundary.top - half, boundary.top + half, 0, boundary.width())]
    assert (taps - rails).is_empty()


def test_tap_contacts(kit, taps, boundary):
    sites = boundary.width() // tech.dbu(tech.SITE_WIDTH)
    expected = [tech.dbu(k * tech.SITE_WIDTH + tech.TAP_CONTACT_OFFSET) for k in range(sites)]
    contacts = region(kit, "Cont")
    for tap in taps.each():
        row = contacts & db.Region(tap)
        assert sorted(polygon.bbox().center().x for polygon in row.each()) == expected


def test_nwell(kit, boundary):
    overhang = tech.dbu(tech.NWELL_OVERHANG)
    assert bands(region(kit, "NWell")) == [
        (tech.dbu(tech.NWELL_BOTTOM), tech.dbu(tech.NWELL_TOP), -overhang, boundary.width() + overhang)]


def test_psd(kit, boundary):
    overhang = tech.dbu(tech.PSD_OVERHANG)
    half = tech.dbu(tech.PSD_TAP_HALF)
    assert bands(region(kit, "pSD")) == [
        (-half, half, -overhang, boundary.width() + overhang),
        (tech.dbu(tech.PSD_PMOS_BOTTOM), tech.dbu(tech.PSD_PMOS_TOP), -overhang, boundary.width() + overhang)]


def test_devices(kit, channels):
    nwell = region(kit, "NWell")
    nmos = channels.outside(nwell).bbox()
    pmos = channels.inside(nwell).bbox()
    assert nmos.height() == tech.dbu(tech.NMOS_WIDTH)
    assert pmos.height() == tech.dbu(tech.PMOS_WIDTH)
    assert nmos.width() == pmos.width() == tech.dbu(tech.GAT_A)


# DRAWN ROW
@pytest.fixture(scope="module")
def drawn(boundary):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("row")
    width = boundary.width() * tech.DBU
    primitives.template(cell, width)
    for net, y in (("VSS", 0.0), ("VDD", tech.ROW_HEIGHT)):
        part = layout.create_cell(f"rail_{net}")
        primitives.rail(part, net, width)
        cell.insert(db.CellInstArray(part.cell_index(), db.Trans(0, tech.dbu(y))))
    return layout, cell


@pytest.mark.parametrize("name", ROW_LAYERS)
def test_drawn_row_matches_kit(kit, drawn, rails, taps, name):
    if name == "Metal1":
        kit_shapes = rails
    elif name == "Activ":
        kit_shapes = taps
    elif name == "Cont":
        kit_shapes = region(kit, "Cont").inside(taps)
    else:
        kit_shapes = region(kit, name)
    assert (region(drawn[1], name) ^ kit_shapes).is_empty()


# GATE PITCHES
def test_gate_pitches():
    assert tech.CONTACTED_PITCH == pytest.approx(0.51)
    assert tech.UNCONTACTED_PITCH == pytest.approx(0.31)
    assert tech.SITE_WIDTH < tech.CONTACTED_PITCH
