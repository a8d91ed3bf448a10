import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ramp  # noqa: E402
import static  # noqa: E402
import waves  # noqa: E402

PERIOD = 50e-9
LEVEL = 1.2


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


def converter_run(path, codes, latency=1):
    """A clocked run whose output code after sampling edge n (after reset) is codes[n], `latency` edges later."""
    time = np.arange(0, (len(codes) + latency + 4) * PERIOD, 1e-9)
    phase = (time % PERIOD) / PERIOD
    clock = np.where(phase < 0.5, LEVEL, 0.0)
    reset = np.where(time > 0.9 * PERIOD, LEVEL, 0.0)
    edge_index = np.floor(time / PERIOD).astype(int) - 1
    shown = np.clip(edge_index - latency, 0, len(codes) - 1)
    code = np.where(edge_index >= latency, np.asarray(codes)[shown], 0)
    columns = {"time": time, "v(vinsrc)": 0.64 + 0.005 * time / PERIOD, "v(clk)": clock, "v(rst)": reset,
               "v(xdut.tap5)": np.full_like(time, 0.64), "v(xdut.tap21)": np.full_like(time, 0.96)}
    for bit in range(6):
        columns[f"v(d{bit})"] = LEVEL * ((code >> bit) & 1)
    return write_table(path, columns)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        waves.read_table(tmp_path / "absent.txt", ["time"])


def test_read_table_garbled_line(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(a)\n0 1\n1e-9 abc\n2e-9 3\n")
    with pytest.raises(ValueError, match="unparsed"):
        waves.read_table(path, ["time", "v(a)"])


def test_read_table_missing_column(tmp_path):
    path = write_table(tmp_path / "run.txt", {"time": np.arange(4.0), "v(a)": np.ones(4)})
    with pytest.raises(ValueError, match="no column v\\(b\\)"):
        waves.read_table(path, ["time", "v(b)"])


def test_aligned_codes_take_the_code_one_edge_later(tmp_path):
    codes = [5, 9, 17, 33, 2, 63, 0, 40]
    path = converter_run(tmp_path / "run.txt", codes)
    vin, code, bottom, top = waves.aligned_codes(path, len(codes), 1)
    assert list(code) == codes
    assert (bottom, top) == (0.64, 0.96)
    assert np.all(np.diff(vin) > 0)


def test_aligned_codes_with_the_wrong_latency_differ(tmp_path):
    codes = [5, 9, 17, 33, 2, 63, 0, 40]
    path = converter_run(tmp_path / "run.txt", codes, latency=2)
    _, code, _, _ = waves.aligned_codes(path, len(codes), 1)
    assert list(code) != codes


def test_aligned_codes_too_short_a_run(tmp_path):
    path = converter_run(tmp_path / "run.txt", [1, 2, 3])
    with pytest.raises(ValueError, match="clock edges"):
        waves.aligned_codes(path, 10, 1)


def test_ideal_codes_against_the_end_taps():
    vin = np.array([0.63, 0.6401, 0.6449, 0.6451, 0.8, 0.9599, 0.97])
    assert list(ramp.ideal_codes(vin, 0.64, 0.96)) == [0, 0, 0, 1, 32, 63, 63]


def comparator_table(vin):
    """Ideal comparator track outputs: fine j crosses 5j mV into each fold, coarse k at fold k."""
    phase = 2 * np.pi * (vin - 0.64) / 0.080
    table = {"v-sweep": vin, "bottom": np.full_like(vin, 0.64), "top": np.full_like(vin, 0.96)}
    for j in range(8):
        table[f"fine{j}"] = np.sin(phase - j * np.pi / 8)
    for k in range(1, 8):
        table[f"coarse{k}"] = vin - (0.64 + 0.04 * k)
    table["under"] = 0.63 - vin
    table["over"] = vin - 0.97
    return table


def test_encoded_ideal_transfer():
    vin = np.arange(0.6, 1.0, 0.0001) + 0.00005
    expected = np.clip(np.floor((vin - 0.64) / 0.005), 0, 63)
    assert np.array_equal(static.encoded(comparator_table(vin)), expected)


def test_encoded_corrects_a_late_coarse_comparator():
    vin = np.array([0.7625, 0.7575])
    table = comparator_table(vin)
    table["coarse3"] = vin - 0.768
    assert list(static.encoded(table)) == [24, 23]


@pytest.mark.parametrize("comparator", [0, 4, 7])
def test_encoded_bubble_in_the_fine_code_costs_one_lsb(comparator):
    # one fine comparator 7 mV late, so it is out of order with its neighbour
    vin = np.arange(0.6, 1.0, 0.0001) + 0.00005
    table = comparator_table(vin)
    phase = 2 * np.pi * (vin - 0.647 - 0.005 * comparator) / 0.080
    table[f"fine{comparator}"] = np.sin(phase)
    error = static.encoded(table) - np.clip(np.floor((vin - 0.64) / 0.005), 0, 63)
    assert np.abs(error).max() == 1


def test_static_transitions_of_an_ideal_converter():
    vin = np.arange(0.62, 0.98, 0.00025)
    points = static.transitions(comparator_table(vin))
    assert np.allclose(points, 0.64 + 0.005 * np.arange(1, 64), atol=1e-5)


def clocked_record(track_balance, latch_flip, resistance=0.1, shift=0.0):
    """A clocked run with the drive rising 0.1 uA a cycle from -1.2 uA (plus shift); per comparator the
    drive at which its track output crosses zero and the drive above which its latch decides high."""
    time = np.arange(0, 1.33e-6, 0.5e-9)
    clock = np.where((time > 99.95e-9) & (((time - 99.95e-9) % PERIOD) < PERIOD / 2), LEVEL, 0.0)
    step = np.clip(np.floor((time - 105.5e-9) / PERIOD) + 1, 0, 24)
    drive = -1.2 + shift + 0.1 * step
    decided = np.clip(np.floor((time - 99.95e-9) / PERIOD), -1, 24)
    record = {"time": time, "v(clk)": clock, "v(stair)": drive}
    for name, output in zip(static.COMPARATORS, static.OUTPUTS):
        record[name] = resistance * (drive - track_balance.get(name, 0.0))
        high = (-1.2 + shift + 0.1 * decided) > latch_flip.get(name, 0.05)
        record[output] = np.where((decided >= 0) & high, LEVEL, 0.0)
    return record


def test_clocked_offset_of_one_comparator():
    # fine comparator 3 latches 0.1 uA above its track balance, the others 0.05 uA off both ways
    offsets = static.clocked_offsets(clocked_record({"fine3": 0.32}, {"fine3": 0.45}))
    assert offsets["fine3"] == pytest.approx(0.1 * (0.45 - 0.32), rel=1e-6)
    assert offsets["fine0"] == pytest.approx(0.1 * 0.05, rel=1e-6)


def test_clocked_offset_on_the_retried_staircase():
    # the deck's retry raises every step by a quarter step; the flip is read on the steps applied,
    # here between 0.425 and 0.525 uA
    offsets = static.clocked_offsets(clocked_record({"fine3": 0.32}, {"fine3": 0.45}, shift=0.025))
    assert offsets["fine3"] == pytest.approx(0.1 * (0.475 - 0.32), rel=1e-6)


def test_clocked_offset_that_never_flips():
    with pytest.raises(ValueError, match="coarse2 in the clocked run"):
        static.clocked_offsets(clocked_record({}, {"coarse2": 2.0}))


def test_planted_offset_current_moves_one_comparator_with_alternating_sign():
    # 0.1 uA at 100 kohm is 10 mV on a track output whose slope at a crossing is 2 pi / 80 mV
    vin = np.arange(0.62, 0.98, 0.00025)
    track = comparator_table(vin)
    offsets = {name: 0.0 for name in static.COMPARATORS}
    offsets["fine3"] = 0.010
    shift = static.transitions(static.latched(track, offsets)) - static.transitions(track)
    expected = np.zeros(63)
    for fold in range(8):
        if 8 * fold + 3 <= 63:
            expected[8 * fold + 2] = (1 if fold % 2 == 0 else -1) * 0.010 / (2 * np.pi / 0.080)
    assert np.allclose(shift, expected, atol=2e-6)
    assert np.count_nonzero(np.abs(shift) > 1e-5) == 8


def test_track_changes_count_only_the_low_phase(tmp_path):
    time = np.arange(0, 4 * PERIOD, 0.5e-9)
    clock = np.where((time % PERIOD) < PERIOD / 2, LEVEL, 0.0)
    columns = {"time": time, "v(clk)": clock}
    for name in ramp.COMPARATORS:
        columns[name] = np.zeros_like(time)
    columns["v(c3)"] = np.where(time > 1.2 * PERIOD, LEVEL, 0.0)
    columns["v(t2)"] = np.where(time > 2.7 * PERIOD, LEVEL, 0.0)
    path = write_table(tmp_path / "ramp.txt", columns)
    assert ramp.track_changes(path) == 1


def clocked_outputs(path, delays, skew=0.4e-9, edges=4):
    """CLK, CLKI `skew` behind it, and comparator outputs toggling `delays[name]` after every rising edge of CLKI."""
    time = np.arange(0, (edges + 1) * PERIOD, 10e-12)
    rises = PERIOD * np.arange(1, edges + 1)

    def pulses(moments, width):
        points = np.sort(np.concatenate([moments, moments + 50e-12, moments + width, moments + width + 50e-12]))
        values = np.tile([0.0, LEVEL, LEVEL, 0.0], len(moments))
        return np.interp(time, points, values)

    columns = {"time": time, "v(clk)": pulses(rises, PERIOD / 2), "v(clki)": pulses(rises + skew, PERIOD / 2)}
    for name in ramp.COMPARATORS:
        columns[name] = np.zeros_like(time)
    for name, delay in delays.items():
        columns[name] = pulses(rises[::2] + skew + delay, PERIOD)
    return write_table(path, columns)


def test_output_delay_from_the_rising_edge_of_clki(tmp_path):
    path = clocked_outputs(tmp_path / "ramp.txt", {"v(c5)": 1.3e-9})
    fastest, slowest = ramp.output_delays(path)
    assert fastest == pytest.approx(1.3e-9, abs=2e-12)
    assert slowest == pytest.approx(1.3e-9, abs=2e-12)


@pytest.mark.parametrize("first, second", [(0.8e-9, 2.6e-9), (2.6e-9, 0.8e-9)])
def test_output_delay_least_and_greatest(tmp_path, first, second):
    path = clocked_outputs(tmp_path / "ramp.txt", {"v(c0)": first, "v(u)": second})
    assert ramp.output_delays(path) == pytest.approx((0.8e-9, 2.6e-9), abs=2e-12)


def test_output_delay_of_an_output_moving_in_track(tmp_path):
    path = clocked_outputs(tmp_path / "ramp.txt", {"v(t4)": 30e-9})
    assert ramp.track_changes(path) > 0
    with pytest.raises(ValueError, match="v\\(t4\\) moves while CLKI is low"):
        ramp.output_delays(path)


def test_output_delay_without_a_transition(tmp_path):
    path = clocked_outputs(tmp_path / "ramp.txt", {})
    with pytest.raises(ValueError, match="no comparator output"):
        ramp.output_delays(path)


def test_output_delay_of_a_garbled_record(tmp_path):
    path = clocked_outputs(tmp_path / "ramp.txt", {"v(c5)": 1.3e-9})
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="unparsed"):
        ramp.output_delays(path)


def test_output_delay_of_an_empty_record(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("")
    with pytest.raises(ValueError, match="too few"):
        ramp.output_delays(path)
