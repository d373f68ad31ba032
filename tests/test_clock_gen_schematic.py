"""Clock generator schematic against its writer"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_schematic_is_the_writers_output(tmp_path):
    written = tmp_path / "clock_gen.sch"
    subprocess.run([sys.executable, str(ROOT / "cells" / "clock_gen.py"), str(written)], check=True)
    assert written.read_text() == (ROOT / "cells" / "clock_gen.sch").read_text()


def test_every_pmos_is_hvt():
    text = (ROOT / "cells" / "clock_gen.sch").read_text()
    assert "pfet_01v8_hvt" in text
    assert "pfet_01v8.sym" not in text and "model=pfet_01v8 " not in text
