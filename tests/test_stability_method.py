import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def overshoot_pct(damping):
    """A second-order step's overshoot, worked by hand: exp(-pi z / sqrt(1 - z^2))."""
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping**2))


@pytest.mark.parametrize("sign", [1, -1])
def test_bias_loop_reads_of_known_second_order_loops(tmp_path, sign):
    # The bench's own bias-loop steps, common-mode reads and measures on loops of known damping,
    # rising and falling (tests/cases/overshoot_known.sp): the I TIA's cmfb at 0.4 (25.38 %), the
    # Q TIA's at 0.3 (37.23 %), the vref step at the I and Q output common modes at 0.5 (16.30 %)
    # and 0.6 (9.48 %). The four-input step reaches both TIAs; the row's figure is the worst read.
    bench = (ROOT / "benches" / "stability.sp").read_text()
    lines = re.findall(r"(?m)^(ic[pn] .*|i4\w+ .*|ivref .*|bcm\w .*|\.tran .*|\.meas tran bias_.*)$", bench)
    assert len(lines) == 36, lines
    case = (CASES / "overshoot_known.sp").read_text().replace(".param sign=1", f".param sign={sign}")
    (tmp_path / "known.sp").write_text(case + "\n".join(lines) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"(?m)^(bias_\w+_pct)\s*=\s*(\S+)", done.stdout))
    assert done.returncode == 0 and len(found) == 6, done.stdout[-2000:] + done.stderr[-2000:]
    assert [round(overshoot_pct(z), 2) for z in (0.4, 0.3, 0.5, 0.6)] == [25.38, 37.23, 16.30, 9.48]
    expected = {
        "bias_i_pct": overshoot_pct(0.4),
        "bias_iq_i_pct": overshoot_pct(0.4),
        "bias_iq_q_pct": overshoot_pct(0.3),
        "bias_vref_i_pct": overshoot_pct(0.5),
        "bias_vref_q_pct": overshoot_pct(0.6),
        "bias_overshoot_pct": overshoot_pct(0.3),
    }
    for name, value in expected.items():
        assert float(found[name]) == pytest.approx(value, abs=0.2), name
