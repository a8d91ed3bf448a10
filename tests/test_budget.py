import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import budget  # noqa: E402

LSB = 0.005
K = np.arange(1, 64)


def test_one_comparator_path_repeats_with_alternating_sign():
    # comparator 3 moves its transitions by 0.4 LSB, up in even folds and down in odd ones
    transitions = 0.64 + LSB * K
    fold, position = np.divmod(K, 8)
    transitions += np.where(position == 3, np.where(fold % 2 == 0, 0.4, -0.4), 0.0) * LSB
    figures = budget.split(transitions)
    assert figures["path_lsb"] == pytest.approx(0.4 / np.sqrt(8), rel=0.05)
    assert figures["rest_lsb"] < 0.05


def test_fold_to_fold_offset_is_not_a_comparator_path():
    # every transition of fold 5 moved up by 0.3 LSB
    transitions = 0.64 + LSB * K + np.where(K // 8 == 5, 0.3 * LSB, 0.0)
    figures = budget.split(transitions)
    assert figures["rest_lsb"] > 2 * figures["path_lsb"]


def test_quiet_copy_switches_mismatch_off_outside_the_kept_block():
    quiet = budget.quiet_copy("preamp", ["latch"])
    devices = [line for line in quiet.splitlines() if line.lower().startswith("x")]
    assert devices and all(" mm_ok=0 " in line for line in devices)
    assert budget.quiet_copy("preamp", ["preamp"]) == (budget.ROOT / "cells" / "preamp.sp").read_text()


def test_garbled_transitions_file(tmp_path):
    path = tmp_path / "transitions.txt"
    path.write_text("# k transition_v\n1 0.645\n2 0.650\n")
    with pytest.raises(ValueError, match="63 transitions"):
        budget.read_transitions(path)
