import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import encoder  # noqa: E402

NAMES = ("checks", "failures")
FINISHED = """fail ramp: vin 0.645200 V, expected 1, received 2
skipped = 63
checks = 4932
failures = 1
- benches/encoder_bench.sv:215: Verilog $finish
- S i m u l a t i o n   R e p o r t: Verilator 5.046 2026-02-28
"""


def test_finished_run_gives_its_figures():
    assert encoder.read_figures(FINISHED, NAMES, "failures") == {"checks": 4932, "failures": 1}


@pytest.mark.parametrize("text", [
    "",
    "skipped = 63\nchecks = 4932\n",
    "checks = 4932\nfailures = 1\nfail ramp: vin 0.7 V, expected 1, received 2\n",
    "checks = 4932\nfailures = one\n",
    "checks = 4932\nfailures = -1\n",
    "checks = 4932\nfailures = 1.0\n",
    "checks = 49 32\nfailures = 0\n",
    "failures = 0\n",
    "checks = 10\nchecks = 12\nfailures = 0\n",
    "checks = 10\nwatchdog: stopped after 20000 cycles\nfailures = 0\n",
    "%Error: model_params.txt:3: bad value\nchecks = 0\nfailures = 0\n",
    "error: no vdd in the plusargs or the parameter file\n",
])
def test_unfinished_or_garbled_run_fails(text):
    with pytest.raises(encoder.BenchError):
        encoder.read_figures(text, NAMES, "failures")
