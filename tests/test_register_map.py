import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import register_map  # noqa: E402
from register_map import MapError, render  # noqa: E402


def table(*fields, offset=0x04):
    return {"access": {"rw": "read and write", "ro": "read only"},
            "register": [{"name": "LOOP", "offset": offset, "meaning": "Live values",
                          "field": list(fields)}]}


def field(name, bits, access="ro", reset=0):
    return {"name": name, "bits": bits, "access": access, "reset": reset, "meaning": f"{name} value"}


def test_fields_in_their_bits():
    text = render(table(field("code", [5, 0]), field("band", [10, 8], "rw", 3), field("flag", [12, 12])))
    assert text.startswith(register_map.FIRST_LINE)
    assert "   * - 5:0\n     - code\n     - ro\n     - 0" in text
    assert "   * - 10:8\n     - band\n     - rw\n     - 3" in text
    assert "   * - 12\n     - flag" in text
    assert "   * - 0x04\n     - LOOP" in text
    assert "- rw: read and write" in text


def test_msb_below_lsb_fails():
    with pytest.raises(MapError, match=r"LOOP.code: bits \[0, 5\]"):
        render(table(field("code", [0, 5])))


def test_overlapping_fields_fail_in_either_order():
    with pytest.raises(MapError, match="band: bits overlap"):
        render(table(field("code", [5, 0]), field("band", [6, 5])))
    with pytest.raises(MapError, match="code: bits overlap"):
        render(table(field("band", [6, 5]), field("code", [5, 0])))


def test_reset_that_does_not_fit_fails():
    with pytest.raises(MapError, match="reset 8 does not fit"):
        render(table(field("band", [10, 8], "rw", 8)))


def test_unknown_access_fails():
    with pytest.raises(MapError, match="access w1x is not described"):
        render(table(field("flag", [0, 0], "w1x")))


def test_unaligned_offset_fails():
    with pytest.raises(MapError, match="unaligned"):
        render(table(field("flag", [0, 0]), offset=0x06))


def test_empty_description_fails():
    with pytest.raises(MapError, match="holds no register"):
        render({"access": {}})


def test_garbled_description_fails(tmp_path):
    source = tmp_path / "registers.toml"
    source.write_text("[[register]\nname = ")
    with pytest.raises(MapError):
        register_map.generate(source)


def test_committed_map_is_current():
    assert register_map.TARGET.read_text() == register_map.generate()
