import os

import klayout.db as db
import pytest

from amble_carry import catalogue, layout, stick, tech
from amble_carry.pcells import diagram as sticks
from amble_carry.pcells import library, primitives
from amble_carry.schematics import check

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DRAWN = layout.drawn_cells()


def shapes(cell, name):
    number, datatype = tech.LAYERS[name]
    index = cell.layout().find_layer(number, datatype)
    return [] if index is None else list(cell.shapes(index).each())


@pytest.fixture(scope="module", params=DRAWN)
def built(request, tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / (request.param + ".gds")
    stick.build(request.param, str(path))
    read = db.Layout()
    read.read(str(path))
    return request.param, read


def test_gds_is_flat_with_one_top_cell(built):
    name, read = built
    assert [cell.name for cell in read.each_cell()] == [name]


def test_no_device_markers_remain(built):
    name, read = built
    top = read.top_cell()
    for marker in ("GatPoly.pin", "TEXT", "HeatTrans"):
        assert shapes(top, marker) == [], marker


def test_every_pin_shape_carries_its_label(built):
    name, read = built
    top = read.top_cell()
    labels = [shape.text for shape in shapes(top, "Metal1.label")]
    pins = db.Region([shape.polygon for shape in shapes(top, "Metal1.pin")])
    assert sorted(label.string for label in labels) == sorted(catalogue.cell(name).ports)
    for piece in pins.each():
        inside = [label.string for label in labels if piece.inside(label.trans.disp.to_p())]
        assert len(inside) == 1, piece


def test_width_is_whole_sites_and_matches_the_boundary(built):
    name, read = built
    top = read.top_cell()
    boundary = shapes(top, "prBoundary")[0].box
    assert boundary.bottom == 0 and boundary.left == 0
    assert boundary.top == tech.dbu(tech.ROW_HEIGHT)
    assert boundary.width() % tech.dbu(tech.SITE_WIDTH) == 0


def test_pcell_and_plain_drawing_agree(built, tmp_path):
    name, read = built
    stick.build(name, str(tmp_path / "plain.gds"), library=False)
    plain = db.Layout()
    plain.read(str(tmp_path / "plain.gds"))
    assert db.LayoutDiff().compare(read, plain, 0)


@pytest.mark.parametrize("name", DRAWN)
def test_extracted_netlist_has_the_schematic_devices(name, tmp_path):
    # signoff extract writes the netlist from the layout, which is a second count of the devices
    extracted = os.path.join(ROOT, "build", "extracted", name + ".spice")
    assert os.path.isfile(extracted), "run make extract first"
    with open(extracted) as handle:
        devices = [line for line in handle if line.startswith("X")]
    import hdl21 as h
    from amble_carry.schematics import build
    path = tmp_path / (name + ".spice")
    with open(path, "w") as handle:
        h.netlist(build(name), handle, fmt="spice")
    _, _, schematic = check.read_subckt(path.read_text())
    assert len(devices) == len(schematic)


def test_kit_device_pins_go_when_flattened():
    library.register()
    drawing = db.Layout()
    drawing.dbu = tech.DBU
    drawing.technology_name = library.TECHNOLOGY
    cell = drawing.create_cell("device")
    library.kit_device(cell, "n", tech.NMOS_WIDTH, tech.GAT_A)
    cell.flatten(-1, False)
    assert shapes(cell, "GatPoly.pin") and shapes(cell, "Metal1.pin")
    sticks.flatten(cell, drop=tech.DEVICE_MARKERS)
    for marker in tech.DEVICE_MARKERS:
        assert shapes(cell, marker) == [], marker
    assert shapes(cell, "Metal1")


def test_error_in_the_pcell_fails_the_build(tmp_path, monkeypatch):
    # KLayout swallows an error raised while a PCell draws; the build must still fail on it
    text = open(stick.stick_path("amble_ha_1")).read()
    assert text.count("pin Y h t2 1.52 1.175 1.705") == 1
    (tmp_path / "amble_ha_1.stick").write_text(text.replace("pin Y h t2 1.52 1.175 1.705",
                                                            "pin Y h t2 1.52 1.175 1.60"))
    monkeypatch.setattr(stick, "STICK_FOLDER", str(tmp_path))
    with pytest.raises(stick.StickError, match="pin Y from x = 1.175 to 1.6 um reaches no"):
        stick.build("amble_ha_1", str(tmp_path / "amble_ha_1.gds"))
