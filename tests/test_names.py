"""Every Python module of the project names only what it defines or imports.

A name that a function reads but that no import, definition or builtin
gives fails only when that line runs, which for a bench may be hours into a
sign-off run. The symbol table of each module shows it at once.
"""

import builtins
import pathlib
import symtable

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODULES = sorted(path for folder in ("benches", "measure", "model", "layout", "scripts", "tests")
                 for path in (ROOT / folder).glob("*.py"))


def unknown_names(source, name="module"):
    """Globals read inside functions or at top level that nothing defines."""
    top = symtable.symtable(source, name, "exec")
    defined = {symbol.get_name() for symbol in top.get_symbols()
               if symbol.is_assigned() or symbol.is_imported() or symbol.is_namespace()}
    if any(symbol.get_name() == "*" for symbol in top.get_symbols()):
        return set()
    known = defined | set(dir(builtins)) | {"__file__", "__name__", "__doc__"}
    missing = set()

    def walk(table):
        for symbol in table.get_symbols():
            reads = symbol.is_referenced()
            if reads and (symbol.is_global() or table is top) and symbol.get_name() not in known:
                missing.add(symbol.get_name())
        for child in table.get_children():
            walk(child)

    walk(top)
    return missing


def test_a_name_nothing_defines_is_found():
    source = "from os import path\n\ndef run():\n    return path, run_ngspice()\n"
    assert unknown_names(source) == {"run_ngspice"}


def test_imported_defined_and_builtin_names_pass():
    source = ("import re\nLIMIT = 3\n\nclass Bench:\n    pass\n\n"
              "def run(text):\n    return re.sub('a', 'b', text), LIMIT, Bench, len(text)\n")
    assert unknown_names(source) == set()


def test_modules_found():
    assert len(MODULES) > 20


@pytest.mark.parametrize("path", MODULES, ids=lambda path: str(path.relative_to(ROOT)))
def test_module_names_are_defined(path):
    assert unknown_names(path.read_text(), str(path)) == set()
