import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"


def run(module, *args):
    return subprocess.run(
        [sys.executable, "-m", module, *map(str, args)],
        cwd=REPO,
        capture_output=True,
        text=True,
    )


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, equals, value = line.split(" ")
        assert equals == "="
        result[name] = float(value)
    return result


def assert_fails(done, message):
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


def test_static_prints_three_figures():
    done = run("measure.static", CASES / "static_step.txt", "--lsb", 0.005)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert list(result) == ["dnl_lsb", "inl_lsb", "missing_codes"]
    assert result["dnl_lsb"] == pytest.approx(0.5, abs=1e-4)
    assert result["inl_lsb"] == pytest.approx(0.4887, abs=1e-3)
    assert result["missing_codes"] == 0


def test_sndr_prints_the_figure():
    done = run("measure.sndr", CASES / "sndr_sine.txt", "--cycles", 15)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert 37.1 < result["sndr_db"] < 37.3
    assert result["enob"] == pytest.approx((result["sndr_db"] - 1.76) / 6.02, abs=1e-4)


def test_sndr_reads_a_named_column(tmp_path):
    codes = (CASES / "sndr_sine.txt").read_text().split("\n")[1:-1]
    table = tmp_path / "table.txt"
    table.write_text("time code\n" + "".join(f"{n}e-9 {code}\n" for n, code in enumerate(codes)))

    done = run("measure.sndr", table, "--cycles", 15, "--column", "code")
    assert done.returncode == 0, done.stderr
    assert 37.1 < figures(done.stdout)["sndr_db"] < 37.3

    assert_fails(run("measure.sndr", table, "--cycles", 15, "--column", "dout"), "no column 'dout'")


def static_lines():
    return (CASES / "static_step.txt").read_text().splitlines()


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda lines: lines + ["12 abc"], "cannot parse '12 abc'"),
        (lambda lines: lines + ["12"], "expected 'k T_k'"),
        (lambda lines: lines + ["5 0.665"], "transition 5 is given twice"),
        (lambda lines: [line for line in lines if not line.startswith("40 ")], "[40] are missing"),
        (lambda lines: lines + ["64 0.96"], "outside 1..63"),
        (lambda lines: ["# only a comment", ""], "no transitions"),
        (lambda lines: [], "no transitions"),
    ],
)
def test_static_bad_file_fails(tmp_path, change, message):
    path = tmp_path / "transitions.txt"
    path.write_text("\n".join(change(static_lines())) + "\n")
    assert_fails(run("measure.static", path), message)


def test_static_missing_file_fails(tmp_path):
    assert_fails(run("measure.static", tmp_path / "absent.txt"), "cannot read")


def test_static_lsb_check_fails():
    assert_fails(run("measure.static", CASES / "static_step.txt", "--lsb", 0.02), "fitted LSB")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no codes"),
        ("12\n13 abc\n", "expected 1 field"),
        ("12\nabc\n", "cannot parse 'abc'"),
        ("12\n12.5\n", "not a code"),
        ("12\n64\n", "not a code"),
        ("".join(f"{n % 7}\n" for n in range(100)), "power of two"),
    ],
)
def test_sndr_bad_file_fails(tmp_path, text, message):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    assert_fails(run("measure.sndr", path, "--cycles", 15), message)


def test_sndr_missing_file_fails(tmp_path):
    assert_fails(run("measure.sndr", tmp_path / "absent.txt", "--cycles", 15), "cannot read")
