import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

from fit import FitError, fit, simulate, write  # noqa: E402
from measure import dnl_inl, sndr, transitions_from_sweep  # noqa: E402
from measure.histogram import sine_histogram_transitions  # noqa: E402

RATE = 20e6
CENTRE = 0.8025
AMPLITUDE = 0.151
SOURCES = ["model/putfold_model.sv", "rtl/encoder.sv", "model/bench.sv"]

# name, samples, input cycles; the Nyquist tone is 63 cycles in 128 points, because 2016 in
# 4096 would only repeat the same 128 phases
RECORDS = [
    ("nyquist", 128, 63),
    ("tone", 128, 15),
    ("long", 4096, 2017),
]
DENSITY = (65536, 1021, 0.17)
SWEEP = (0.62, 0.98, 14401)
NOISE_SEED = 1


def build(folder):
    objects = folder / "obj"
    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "model_bench", "-Mdir", str(objects), "-o", "model_bench",
               *[str(ROOT / source) for source in SOURCES]]
    with open(folder / "verilator.log", "w") as log:
        if subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
            raise FitError("the model did not build, see verilator.log")
    return objects / "model_bench"


def record(binary, folder, name, samples, **settings):
    out = folder / f"model_{name}.txt"
    arguments = [f"+params={folder / 'model_params.txt'}", f"+out={out}", f"+samples={samples}"]
    arguments += [f"+{key}={value}" for key, value in settings.items()]
    with open(folder / f"model_{name}.log", "w") as log:
        if subprocess.run([str(binary), *arguments], stdout=log, stderr=subprocess.STDOUT).returncode != 0:
            raise FitError(f"the model's {name} run failed, see model_{name}.log")
    table = np.loadtxt(out, skiprows=1, ndmin=2)
    if table.shape != (samples, 2):
        raise FitError(f"model_{name}.txt holds {table.shape[0]} of {samples} conversions")
    return table[:, 0], table[:, 1].astype(int)


def sine(binary, folder, name, samples, cycles, amplitude=AMPLITUDE):
    return record(binary, folder, name, samples, mode="sine", fin=f"{cycles * RATE / samples:.9g}",
                  centre=CENTRE, amplitude=amplitude, noise_seed=NOISE_SEED)[1]


def transistor_transitions(folder):
    """The static bench at this corner, with its post script; its figures stay in static.log."""
    simulate(ROOT / "benches/static.sp", folder)
    with open(folder / "static_post.log", "w") as log:
        post = subprocess.run([sys.executable, str(ROOT / "benches/static.py")], stdout=log,
                              stderr=subprocess.STDOUT, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    if post.returncode != 0:
        raise FitError("the static post script failed, see static_post.log")
    table = np.loadtxt(folder / "transitions.txt", ndmin=2)
    if table.shape != (63, 3):
        raise FitError("transitions.txt does not hold 63 transitions")
    return table[:, 1]


def main():
    parser = argparse.ArgumentParser(description="model against the transistors at the corner")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/model")))
    folder = parser.parse_args().out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        params = fit(folder)
        write(params, folder / "model_params.txt")
        transistors = transistor_transitions(folder)
        binary = build(folder)

        vin, code = record(binary, folder, "sweep", SWEEP[2], mode="sweep", first=SWEEP[0], last=SWEEP[1])
        model = transitions_from_sweep(vin, code)
        lsb = (params["tap21"] - params["tap5"]) / 64
        difference = (model - transistors) / lsb
        np.savetxt(folder / "model_transitions.txt",
                   np.column_stack([np.arange(1, 64), model, transistors, difference]),
                   fmt=["%d", "%.7f", "%.7f", "%.4f"], header="k model_v transistors_v difference_lsb")

        static = dnl_inl(model, lsb=lsb)
        figures = {
            "transition_error_lsb": np.abs(difference).max(),
            "static_dnl_lsb": static.dnl_lsb,
            "static_inl_lsb": static.inl_lsb,
        }
        names = {"nyquist": "sndr_nyquist_db", "tone": "sndr_db", "long": "sndr_4096_db"}
        for name, samples, cycles in RECORDS:
            figures[names[name]] = sndr(sine(binary, folder, name, samples, cycles), cycles)

        samples, cycles, amplitude = DENSITY
        density = dnl_inl(sine_histogram_transitions(sine(binary, folder, "density", samples, cycles, amplitude)))
        figures["density_dnl_lsb"] = density.dnl_lsb
        figures["density_inl_lsb"] = density.inl_lsb
        figures["noise_uvrms"] = 1e6 * params["noise_vrms"]
        figures["tanh_scale_mv"] = 1e3 * params["pair_scale"]
        figures["comparator_pole_mhz"] = 1e-6 * params["pole_cmp_hz"]
    except (FitError, ValueError, OSError) as error:
        sys.exit(f"model: {error}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: {used.ru_utime + used.ru_stime:.0f} s of CPU in ngspice and the model", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
