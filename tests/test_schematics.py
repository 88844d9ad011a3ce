import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("generator", ["rf_cells.py", "aux_cells.py"])
def test_committed_schematics_match_their_generator(generator, tmp_path):
    environment = os.environ | {"SCHEMATIC_DIR": str(tmp_path)}
    subprocess.run([sys.executable, generator], cwd=ROOT / "tools", env=environment, check=True)
    written = sorted(tmp_path.iterdir())
    assert written
    for path in written:
        assert path.read_text() == (ROOT / "xschem" / path.name).read_text(), path.name
