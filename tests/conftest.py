import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def top(tmp_path_factory, request):
    """The only top cell that the layout script of the module's CELL draws into a temporary folder."""
    cell = request.module.CELL
    path = tmp_path_factory.mktemp("gds") / f"{cell}.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / f"{cell}.py"), str(path)], check=True)
    tops = gdstk.read_gds(str(path)).top_level()
    assert [found.name for found in tops] == [cell]
    return tops[0]
