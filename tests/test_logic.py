import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches/logic.py"
spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

OUTPUT = """replay: 256 frames written and read back
FAIL random step 12 at 48315 ns: SDO 0, model 1
failures = 3
yl_trim_tb.sv:199: $finish called at 249790000 (1ps)
"""


def test_figure_line_parses():
    assert logic.figure(OUTPUT, "failures") == 3
    assert logic.figure("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "replay: 256 frames written and read back\n",
    "failures = three\n",
    "failures = 2x\n",
    "failures: 2\n",
    "failures = -1\n",
    "failures = 0\nfailures = 0\n",
])
def test_missing_or_garbled_figure_raises(text):
    with pytest.raises(logic.BenchError):
        logic.figure(text, "failures")
