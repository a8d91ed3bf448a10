import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
THREADS = 2


def fail(reason):
    sys.exit(f"flow: {reason}")


def run(command, log, env=None):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=log.parent, env=env, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        fail(f"{' '.join(map(str, command[:3]))} ... exited with {done.returncode}, see {log}")
    return log.read_text()


def read_report(path):
    if not path.is_file():
        fail(f"no report {path}")
    return path.read_text()


def figure(text, pattern, source):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        fail(f"{len(found)} lines matching {pattern!r} in {source}, one expected")
    try:
        return float(found[0])
    except ValueError:
        fail(f"unparsed {found[0]!r} in {source}")


def route_violations(reports, logs):
    """Markers left by the detailed router, its antenna check and the KLayout deck, and the deck's density markers."""
    metrics = json.loads(read_report(logs / "5_2_route.json"))
    try:
        route, nets, pins = (int(metrics[f"detailedroute__{key}"])
                             for key in ("route__drc_errors", "antenna__violating__nets", "antenna__violating__pins"))
    except (KeyError, TypeError, ValueError) as error:
        fail(f"5_2_route.json: no router or antenna count ({error})")
    listed = read_report(reports / "5_route_drc.rpt").count("violation type:")
    if listed != route:
        fail(f"5_route_drc.rpt lists {listed} markers, 5_2_route.json counts {route}")

    try:
        database = ElementTree.fromstring(read_report(reports / "6_drc.lyrdb"))
    except ElementTree.ParseError as error:
        fail(f"6_drc.lyrdb: {error}")
    rules = {entry.findtext("name"): entry.findtext("description") or ""
             for entry in database.findall(".//categories/category")}
    markers = [item.findtext("category", "").strip("'") for item in database.iter("item")]
    unknown = [name for name in markers if name not in rules]
    if unknown:
        fail(f"6_drc.lyrdb: markers of unknown rules {unknown}")
    total = figure(read_report(reports / "6_drc_count.rpt"), r"^\s*(\d+)\s*$", "6_drc_count.rpt")
    if total != len(markers):
        fail(f"6_drc_count.rpt counts {total:.0f} markers, 6_drc.lyrdb holds {len(markers)}")
    # the deck's density rules hold for a whole die after fill, and the encoder is a block inside the converter
    density = [name for name in markers if "density" in rules[name] or "coverage" in rules[name]]
    return route + nets + pins + len(markers) - len(density), sorted(density)


def corner_slack(results, corner, folder):
    """Worst setup and hold slack of the routed layout with one corner's Liberty and the flow's SPEF."""
    env = dict(os.environ, ENCODER_ODB=str(results / "6_final.odb"), ENCODER_SPEF=str(results / "6_final.spef"),
               ENCODER_LIBERTY=f"{os.environ['FLOW_HOME']}/platforms/{PLATFORM}/lib/{LIBERTY[corner]}",
               ENCODER_SDC=str(FLOW / "encoder.sdc"), ENCODER_INPUT_DELAYS=str(FLOW / "input_delays.tcl"),
               ENCODER_REPORT=str(folder / f"sta_{corner}.rpt"))
    for name in ("ENCODER_ODB", "ENCODER_SPEF"):
        if not Path(env[name]).is_file():
            fail(f"no {env[name]}")
    log = folder / f"sta_{corner}.log"
    text = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS), str(FLOW / "sta.tcl")],
               log, env)
    # anything check_setup prints (unclocked registers, unconstrained endpoints, loops) makes the slack partial
    for line in text.splitlines():
        if line.startswith("Warning: There") or line.startswith("Error"):
            fail(f"{line.strip()} at the {corner} corner, see {log}")
    setup = figure(text, r"^setup_slack (\S+)$", log.name)
    hold = figure(text, r"^hold_slack (\S+)$", log.name)
    return setup, hold


def main():
    if "FLOW_HOME" not in os.environ:
        fail("FLOW_HOME is not set")
    if not (FLOW / "input_delays.tcl").is_file():
        fail("no flow/input_delays.tcl, run python3 benches/delays.py first")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # stock flow, run from its work folder so that nothing lands in FLOW_HOME
    start = time.monotonic()
    make = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    run([*make, "finish"], work / "finish.log")
    run([*make, "drc"], work / "drc.log")

    # reports read: logs/5_2_route.json with reports/5_route_drc.rpt (detailed router and antenna check),
    # reports/6_drc.lyrdb with reports/6_drc_count.rpt (KLayout deck on the final GDS)
    base = f"{PLATFORM}/encoder/base"
    violations, density = route_violations(work / "reports" / base, work / "logs" / base)
    slacks = [corner_slack(work / "results" / base, corner, folder) for corner in LIBERTY]

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if density:
        print(f"flow: {len(density)} density markers not counted ({', '.join(density)})", file=sys.stderr)
    print(f"flow: {(usage.ru_utime + usage.ru_stime) / 60:.1f} min of CPU, {(time.monotonic() - start) / 60:.1f} min "
          f"of wall time", file=sys.stderr)
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks):.4f}")


if __name__ == "__main__":
    main()
