import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import check  # noqa: E402
import schematic  # noqa: E402


def run_layout(root, out):
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not kit.is_dir() or shutil.which("klayout") is None:
        pytest.fail("klayout or the ihp-sg13g2 KLayout kit is missing")
    env = dict(os.environ, KLAYOUT_PATH=str(kit), LAYOUT_OUT=str(out))
    return subprocess.run(["klayout", "-zz", "-r", str(root / "layout" / "matrix.py")],
                          env=env, capture_output=True, text=True)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    result = run_layout(ROOT, out)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def copy(built, tmp_path):
    shutil.copy(built / "unit.gds", tmp_path / "unit.gds")
    shutil.copy(built / "unit.json", tmp_path / "unit.json")
    return tmp_path


def edit(gds, change):
    layout = db.Layout()
    layout.read(str(gds))
    change(layout, layout.top_cells()[0])
    layout.write(str(gds))


# the clean unit

def test_unit_is_clean(built):
    assert check.unit_faults(built, ROOT) == []


def test_every_port_has_a_label(built):
    ports, _ = schematic.subcircuit(ROOT / "layout" / "unit.sp", "unit")
    record = json.loads((built / "unit.json").read_text())
    assert {label["text"] for label in record["labels"]} == set(ports)


def test_frame_abuts_on_the_resistor_pitch(built):
    record = json.loads((built / "unit.json").read_text())
    assert record["height"] == pytest.approx(25.0)
    assert record["resistor"]["l"] + 1.0 < record["height"]


def drop_label(layer, name):
    """An edit that erases every top-cell label of one name on one text layer."""
    def erase(layout, top):
        index = layout.find_layer(*layer)
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text.string == name:
                top.shapes(index).erase(shape)
    return erase


# records that must fail

def test_missing_label_fails(built, tmp_path):
    folder = copy(built, tmp_path)

    edit(folder / "unit.gds", drop_label((8, 25), "chain"))
    assert check.unit_faults(folder, ROOT) == ["port chain has no label on metal"]


def test_label_off_metal_fails(built, tmp_path):
    folder = copy(built, tmp_path)

    def move_vss(layout, top):
        index = layout.find_layer(8, 25)
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text.string == "vss":
                shape.text = db.Text("vss", db.Trans(db.Vector(300, 12000)))

    edit(folder / "unit.gds", move_vss)
    faults = check.unit_faults(folder, ROOT)
    assert "label vss on 8/25 lies on no metal" in faults
    assert "port vss has no label on metal" in faults


def test_longer_gate_fails(built, tmp_path):
    folder = copy(built, tmp_path)
    record = json.loads((folder / "unit.json").read_text())
    spot = record["devices"]["xn1"]

    def stretch(layout, top):
        for instance in top.each_inst():
            shift = instance.dcplx_trans.disp
            if (round(shift.x, 3), round(shift.y, 3)) == (spot["x"], spot["y"]):
                cell = instance.cell
                index = layout.find_layer(5, 0)
                for shape in list(cell.shapes(index).each()):
                    shape.box = shape.box.enlarged(10, 0)

    # xn1 and xn2 share one drawn variant, so both must be caught
    edit(folder / "unit.gds", stretch)
    faults = check.unit_faults(folder, ROOT)
    assert [fault.split(",")[0] for fault in faults] == ["xn1: drawn w=8.0 l=[0.15]", "xn2: drawn w=8.0 l=[0.15]"]


def test_shorter_resistor_fails(built, tmp_path):
    folder = copy(built, tmp_path)

    def shorten(layout, top):
        index = layout.find_layer(128, 0)
        for cell in layout.each_cell():
            for shape in list(cell.shapes(index).each()):
                box = shape.box
                shape.box = db.Box(box.left, box.bottom, box.right, box.top - 1000)

    edit(folder / "unit.gds", shorten)
    assert check.unit_faults(folder, ROOT) == ["resistor: drawn w x l = (1.0, 22.0), schematic (1.0, 23.0)"]


def test_script_refuses_sizes_off_the_schematic(tmp_path):
    for part in ("layout", "spice"):
        (tmp_path / part).mkdir()
    for name in ("matrix.py", "schematic.py", "unit.sp"):
        shutil.copy(ROOT / "layout" / name, tmp_path / "layout" / name)
    shutil.copy(ROOT / "spice" / "matrix.sp", tmp_path / "spice" / "matrix.sp")
    text = (ROOT / "spice" / "dcell.sp").read_text()
    line = next(line for line in text.splitlines() if line.startswith("xsm1 "))
    (tmp_path / "spice" / "dcell.sp").write_text(text.replace(line, line.replace(" w=1u ", " w=1.5u ")))

    result = run_layout(tmp_path, tmp_path / "out")
    assert result.returncode != 0
    assert "xsm1: schematic ('nmos', 1.5," in result.stdout + result.stderr
    assert not (tmp_path / "out" / "unit.gds").exists()


def test_tap_short_of_the_edge_fails(built, tmp_path):
    folder = copy(built, tmp_path)
    record = json.loads((folder / "unit.json").read_text())
    width = round(record["width"] * 1000)

    def cut_tap(layout, top):
        index = layout.find_layer(30, 0)
        for shape in list(top.shapes(index).each()):
            box = shape.box
            if box.right == width and box.left > 0:
                shape.box = db.Box(box.left, box.bottom, width - 500, box.top)

    edit(folder / "unit.gds", cut_tap)
    faults = check.unit_faults(folder, ROOT)
    assert "label tap on 30/25 lies on no metal" in faults
    assert [fault for fault in faults if fault.startswith("30/0: left edge")]


# the drawn matrix

def copy_matrix(built, tmp_path):
    for name in ("matrix.gds", "matrix.json"):
        shutil.copy(built / name, tmp_path / name)
    return tmp_path


def test_matrix_is_clean(built):
    assert check.matrix_faults(built, ROOT) == []


def test_matrix_labels_every_port(built):
    ports, _ = schematic.subcircuit(ROOT / "spice" / "matrix.sp", "matrix")
    record = json.loads((built / "matrix.json").read_text())
    assert sorted(label["text"] for label in record["labels"]) == sorted(ports)


def test_matrix_places_the_dummy_column(built):
    record = json.loads((built / "matrix.json").read_text())
    ends = sorted((item["row"], item["column"]) for item in record["placed"] if item["cell"] == "unit_end")
    assert ends == [(0, 10), (1, 10), (2, 10), (3, 9), (3, 10)]
    assert len(record["placed"]) == 44


def test_matrix_missing_tap_label_fails(built, tmp_path):
    folder = copy_matrix(built, tmp_path)

    edit(folder / "matrix.gds", drop_label((50, 25), "t36"))
    assert check.matrix_faults(folder, ROOT) == ["port t36 has no label on metal"]


def test_matrix_shorter_resistors_fail(built, tmp_path):
    folder = copy_matrix(built, tmp_path)

    def shorten(layout, top):
        index = layout.find_layer(128, 0)
        for cell in layout.each_cell():
            for shape in list(cell.shapes(index).each()):
                box = shape.box
                shape.box = db.Box(box.left, box.bottom, box.right, box.top - 1000)

    edit(folder / "matrix.gds", shorten)
    faults = check.matrix_faults(folder, ROOT)
    assert len(faults) == 39
    assert all("drawn w x l = (1.0, 22.0), schematic [(1.0, 23.0)]" in fault for fault in faults)


def test_matrix_missing_dummy_fails(built, tmp_path):
    folder = copy_matrix(built, tmp_path)

    def drop_dummy(layout, top):
        ends = [instance for instance in top.each_inst() if instance.cell.name == "unit_end"]
        max(ends, key=lambda instance: instance.dcplx_trans.disp.x).delete()

    edit(folder / "matrix.gds", drop_dummy)
    faults = check.matrix_faults(folder, ROOT)
    assert faults[0] == "43 units placed, 44 dcells in the schematic"
    assert faults[1].startswith("drawn gate width ")


# wire capacitance of an extracted netlist

def test_net_capacitance_sums_every_capacitor(tmp_path):
    netlist = tmp_path / "net.spice"
    netlist.write_text("* extracted\nX0 a b c d sg13_lv_nmos w=1u l=0.13u\nC0 t0 vss 1e-15\nCw1 t0 t1 2f\nc2 t1 vss 0.5e-15\n")
    assert check.net_capacitance(netlist) == pytest.approx({"t0": 3.0, "t1": 2.5, "vss": 1.5})


@pytest.mark.parametrize("text", ["C0 t0 vss one\n", "C0 t0 1e-15\n", "* nothing\nX0 a b c d sg13_lv_nmos\n", ""])
def test_net_capacitance_refuses_a_garbled_netlist(tmp_path, text):
    netlist = tmp_path / "net.spice"
    netlist.write_text(text)
    with pytest.raises(ValueError):
        check.net_capacitance(netlist)


def test_matrix_capacitance_needs_every_tap_and_mid(tmp_path):
    netlist = tmp_path / "net.spice"
    lines = [f"C{index} t{index} vss 1f" for index in range(8)]
    lines += [f"Cm{row}{column} xcell_{row}_{column}_mid vss 2f" for row in range(4) for column in range(2)]
    netlist.write_text("\n".join(lines) + "\n")
    taps, mids = check.matrix_capacitance(netlist, columns=2)
    assert taps["t7"] == pytest.approx(1.0) and mids["xcell_3_1_mid"] == pytest.approx(2.0)
    netlist.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(ValueError, match="t0"):
        check.matrix_capacitance(netlist, columns=2)
