import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\d+)$")


class BenchError(Exception):
    pass


def read_figures(text, names, final):
    """Integer figures of a finished bench run, whose last own line must be `final = N`."""
    lines = [line.strip() for line in text.splitlines()]
    lines = [line for line in lines if line and not line.startswith("- ")]
    for line in lines:
        if line.startswith("error:"):
            raise BenchError(f"the bench could not start ({line})")
        if line.startswith("watchdog"):
            raise BenchError(f"the bench stopped on its watchdog ({line})")
        if line.startswith(("%Error", "%Fatal")):
            raise BenchError(f"the bench stopped with an error ({line})")
    last = FIGURE.match(lines[-1]) if lines else None
    if last is None or last.group(1) != final:
        raise BenchError(f"the bench printed no final '{final} = N' line")

    figures = {}
    for line in lines:
        name = line.split()[0]
        if name not in names:
            continue
        match = FIGURE.match(line)
        if match is None:
            raise BenchError(f"unparsed line '{line}'")
        if name in figures:
            raise BenchError(f"{name} printed twice")
        figures[name] = int(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return figures


def run(command, log, cwd):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, text=True)
    return result.returncode


def show_failures(log):
    for line in Path(log).read_text().splitlines():
        if line.startswith(("fail ", "unknown: ")):
            print(line, file=sys.stderr)


def parameters(args, work):
    if args.params:
        path = Path(args.params).resolve()
        if not path.is_file():
            raise BenchError(f"parameter file {path} is missing")
        return path
    fit = ROOT / "model" / "fit.py"
    if not fit.is_file():
        raise BenchError("model/fit.py is missing, so there are no model parameters")
    # the sweeps hold each input for a whole cycle, so the dc model serves
    status = run(["python3", str(fit), "--out", str(work), "--static-only"], work / "fit.log", ROOT)
    if status != 0:
        raise BenchError(f"model/fit.py failed with exit {status}, see {work / 'fit.log'}")
    path = work / "model_params.txt"
    if not path.is_file():
        raise BenchError(f"model/fit.py wrote no {path}")
    return path


def supply(path):
    """+vdd for the bench, only where the parameter file has no vdd of its own."""
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] == "vdd":
            return []
    if os.environ.get("SIGNOFF_VDD"):
        return [f"+vdd={os.environ['SIGNOFF_VDD']}"]
    raise BenchError(f"no vdd in {path} and SIGNOFF_VDD is not set")


def build_and_run(build, command, log, names, count, work):
    """Build a bench, run it, and read its figures; its last line must be the last of names."""
    built = log.with_name(f"{log.stem}_build.log")
    if run(build, built, work) != 0:
        raise BenchError(f"the build of {log.stem} failed, see {built}")
    status = run(command, log, work)
    show_failures(log)
    if status != 0:
        raise BenchError(f"{log.stem} exited with {status}, see {log}")
    figures = read_figures(log.read_text(), names, names[-1])
    if figures[count] == 0:
        raise BenchError(f"{log.stem} made no {count}")
    return figures


def model_bench(model, params, work):
    objects = work / "verilator"
    build = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "--top-module", "encoder_bench",
             "-Mdir", str(objects), str(ROOT / "benches/encoder_bench.sv"), str(model),
             str(ROOT / "rtl/encoder.sv")]
    command = [str(objects / "Vencoder_bench"), f"+params={params}", *supply(params)]
    return build_and_run(build, command, work / "encoder_bench.log", ("checks", "failures"), "checks", work)


def reset_test(work):
    binary = work / "encoder_reset.vvp"
    build = ["iverilog", "-g2012", "-o", str(binary), str(ROOT / "benches/encoder_reset_tb.sv"),
             str(ROOT / "rtl/encoder.sv")]
    command = ["vvp", "-n", str(binary)]
    return build_and_run(build, command, work / "encoder_reset.log", ("samples", "reset_unknowns"), "samples", work)


def main():
    parser = argparse.ArgumentParser(description="encoder bench around the model, and its reset test")
    parser.add_argument("--params", help="model parameter file to use instead of running model/fit.py")
    parser.add_argument("--model", default=str(ROOT / "model/putfold_model.sv"), help="model source")
    args = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/encoder").resolve()
    work.mkdir(parents=True, exist_ok=True)
    model = Path(args.model).resolve()
    try:
        for tool in ("verilator", "iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        if not model.is_file():
            raise BenchError(f"model source {model} is missing")
        params = parameters(args, work)
        bench = model_bench(model, params, work)
        reset = reset_test(work)
    except BenchError as error:
        sys.exit(f"encoder bench: {error}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"encoder bench: {used.ru_utime + used.ru_stime:.0f} s of CPU in its tools", file=sys.stderr)
    print(f"failures = {bench['failures']}")
    print(f"checks = {bench['checks']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")


if __name__ == "__main__":
    main()
