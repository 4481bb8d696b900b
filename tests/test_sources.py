#-------------------------------------------------------------------------------
# test_sources.py  Every Python source compiles on the CI interpreter
#-------------------------------------------------------------------------------
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
FOLDERS = ("benches", "clockgen", "loopmodel", "layout", "doc", "sizing", "tb", "tests")

# A bench module is imported only inside its own run, so a syntax error in it
# would otherwise show first in signoff's run.
SOURCES = sorted(path for folder in FOLDERS for path in (ROOT / folder).rglob("*.py"))


@pytest.mark.parametrize("path", SOURCES, ids=[str(path.relative_to(ROOT)) for path in SOURCES])
def test_compiles(path):
    compile(path.read_text(), str(path), "exec")
