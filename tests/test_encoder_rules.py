import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import static  # noqa: E402


def encoder_codes(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the encoder cannot be run")
    binary = tmp_path / "rules.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/encoder_rules_tb.sv"),
                    str(ROOT / "rtl/encoder.sv")], check=True)
    lines = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout.split("\n")
    pairs = [line.split() for line in lines if line and line[0].isdigit()]
    words = np.array([int(word) for word, _ in pairs])
    codes = np.array([int(code) for _, code in pairs])
    if len(words) != 1 << 17 or not np.array_equal(words, np.arange(1 << 17)):
        pytest.fail(f"the encoder bench printed {len(words)} of {1 << 17} words")
    return words, codes


def word_table(words):
    """Comparator track outputs of each 17-bit word, +1 where the bit is set and -1 where not."""
    def sign(bit):
        return np.where((words >> bit) & 1, 1.0, -1.0)
    table = {f"fine{j}": sign(j) for j in range(8)}
    table.update({f"coarse{k}": sign(7 + k) for k in range(1, 8)})
    table["under"], table["over"] = sign(15), sign(16)
    return table


def test_python_copy_matches_the_rtl_on_every_word(tmp_path):
    words, codes = encoder_codes(tmp_path)
    python = static.encoded(word_table(words))
    differ = np.nonzero(python != codes)[0]
    assert differ.size == 0, f"{differ.size} words differ, first {words[differ[0]]:#07x}: rtl {codes[differ[0]]}, python {python[differ[0]]}"
