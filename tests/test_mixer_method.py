import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def test_ideal_mixer_conversion(tmp_path):
    # The chain bench's Fourier window on an ideal four-phase 25 % mixer must give sqrt(2)/(2 pi).
    done = subprocess.run(["ngspice", "-b", str(CASES / "ideal_mixer.sp")], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = re.findall(r"(?m)^conversion = (\S+)$", done.stdout)
    assert done.returncode == 0 and len(found) == 1, done.stdout[-2000:] + done.stderr[-2000:]
    assert float(found[0]) == pytest.approx(0.2251, rel=0.01)
