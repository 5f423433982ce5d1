import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("sign", [1, -1])
def test_bias_loop_overshoot_of_a_known_second_order_loop(tmp_path, sign):
    # The bench's own steps and bias-loop reads on a loop of damping 0.4, rising and falling: a
    # second-order step overshoots by exp(-pi 0.4 / sqrt(1 - 0.16)), 25.38 %, worked by hand.
    bench = (ROOT / "benches" / "stability.sp").read_text()
    lines = re.findall(r"(?m)^(icp .*|icn .*|\.tran .*|\.meas tran bias_.*)$", bench)
    assert len(lines) == 8, lines
    case = (CASES / "overshoot_known.sp").read_text().replace(".param sign=1", f".param sign={sign}")
    (tmp_path / "known.sp").write_text(case + "\n".join(lines) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = re.findall(r"(?m)^bias_overshoot_pct\s*=\s*(\S+)", done.stdout)
    assert done.returncode == 0 and len(found) == 1, done.stdout[-2000:] + done.stderr[-2000:]
    expected = 100 * math.exp(-math.pi * 0.4 / math.sqrt(1 - 0.4 ** 2))
    assert expected == pytest.approx(25.38, abs=0.01)
    assert float(found[0]) == pytest.approx(expected, abs=0.2)
