from pathlib import Path

import docutils.core
import docutils.utils
import pytest

DOC = Path(__file__).resolve().parent.parent / "doc"


def parse(path):
    settings = {"halt_level": 2, "report_level": 2, "warning_stream": False}
    return docutils.core.publish_doctree(path.read_text(), source_path=str(path),
                                         settings_overrides=settings)


@pytest.mark.parametrize("name", ["datasheet.rst", "crossings.rst", "cpu.rst", "failures.rst"])
def test_document_parses(name):
    parse(DOC / name)


def test_datasheet_holds_the_register_map():
    text = parse(DOC / "datasheet.rst").astext()
    for register in ("CTRL", "STATUS", "LOOP", "PRESET", "FREQ", "IRQ"):
        assert f"{register} (0x" in text


def test_broken_table_fails(tmp_path):
    broken = tmp_path / "broken.rst"
    broken.write_text(".. list-table::\n   :header-rows: 1\n\n   * - a\n     - b\n   * - c\n")
    with pytest.raises(docutils.utils.SystemMessage):
        parse(broken)
