import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

SUPPLY = "vdd"
REFERENCE_SOURCE = "vref"
REFERENCE_NODE = "reftsrc"
TOLERANCE = 0.01

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^(\S+) = ({NUMBER})\s*$")
IDS = re.compile(rf"^@(\S+)\[ids\] = ({NUMBER})\s*$")
LISTED = re.compile(r"^\s*\d+ : ([a-z]\S*)\s+(.*)$")
MOS = re.compile(r"\.nsg13_(?:lv|hv)_[np]mos$")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# top-level instances of the converter by block, in the order of the table
GROUPS = [
    ("preamplifiers", re.compile(r"xpre\d+")),
    ("fold_core", re.compile(r"xfold")),
    ("interpolator", re.compile(r"xinterp")),
    ("comparators", re.compile(r"xfine\d+|xcoarsecmp\d+|xundercmp|xovercmp")),
    ("coarse and range pairs", re.compile(r"xcoarse\d+|xunder\d+|xover\d+")),
    ("bias", re.compile(r"xbias")),
    ("clock driver", re.compile(r"xclock")),
    ("averaging", re.compile(r"xavg")),
    ("ladder", re.compile(r"xladder")),
    ("wire loads", re.compile(r"xw\w+")),
]


class PowerError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    value: str = ""


@dataclass
class Split:
    supply_v: float
    supply_a: float
    reference_w: float
    blocks: list  # (label, instances, current in A), table order

    @property
    def blocks_a(self):
        return sum(current for _, _, current in self.blocks)

    @property
    def total_w(self):
        return self.supply_v * self.supply_a + self.reference_w


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise PowerError(f"unreadable value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def op_deck(deck, commands):
    """The deck with its .control section replaced by `commands`.

    XSPICE instances go, because the encoder's co-simulation draws nothing from the analog supply and its
    binary is not copied with the deck.
    """
    lines, skipping, found, dropping = [], False, False, False
    for line in deck.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(".control"):
            skipping, found = True, True
            lines += [".control", *commands, ".endc"]
            continue
        if skipping:
            skipping = not lowered.startswith(".endc")
            continue
        if lowered.startswith("a"):
            dropping = True
            continue
        if lowered.startswith("+") and lines and dropping:
            continue
        dropping = False
        lines.append(line)
    if not found:
        raise PowerError("the power deck has no .control section")
    return "\n".join(lines) + "\n"


def parse_values(text):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def parse_ids(text):
    return {match.group(1).lower(): float(match.group(2))
            for match in map(IDS.match, text.splitlines()) if match}


def parse_listing(text):
    """Devices of `listing e`: OSDI devices with their nodes before the model, the rest with two nodes."""
    devices = []
    for line in text.splitlines():
        match = LISTED.match(line)
        if not match or match.group(1).startswith("."):
            continue
        name, tokens = match.group(1).lower(), match.group(2).split()
        if name.startswith("n."):
            positional = []
            for token in tokens:
                if "=" in token:
                    break
                positional.append(token)
            if len(positional) < 3:
                raise PowerError(f"unparsed device line: {line.strip()}")
            devices.append(Device(name, positional[:-1]))
        elif name[0] in "rcvil":
            if len(tokens) < 3:
                raise PowerError(f"unparsed device line: {line.strip()}")
            devices.append(Device(name, tokens[:2], " ".join(tokens[2:])))
        else:
            devices.append(Device(name, [token for token in tokens if "=" not in token]))
    if not devices:
        raise PowerError("the listing holds no device")
    return devices


def supply_mos(devices, supply=SUPPLY):
    """MOS with the drain or the source, but not both, on the supply."""
    return [device.name for device in devices if MOS.search(device.name)
            and supply in device.nodes[0:3:2] and device.nodes[0] != device.nodes[2]]


def voltage(values, node):
    if node == "0":
        return 0.0
    if node not in values:
        raise PowerError(f"no operating-point voltage for node {node}")
    return values[node]


def supply_currents(devices, values, ids, supply=SUPPLY):
    """Current drawn from the supply by every device that carries one, in A.

    The sign of the kit's MOS ids follows the device's own orientation, not the netlist's drain and source,
    so the current is taken as |ids| flowing from the supply whenever the other terminal sits below it.
    """
    currents = {}
    top = voltage(values, supply)
    for device in devices:
        nodes = device.nodes
        if supply not in nodes:
            continue
        kind = device.name[0] if device.name[0] != "n" else "n"
        if kind == "c" or device.name == supply:
            continue
        if MOS.search(device.name):
            drain, source = nodes[0], nodes[2]
            if supply not in (drain, source) or drain == source:
                continue
            if device.name not in ids:
                raise PowerError(f"no ids printed for {device.name}")
            other = source if drain == supply else drain
            magnitude = abs(ids[device.name])
            currents[device.name] = magnitude if voltage(values, other) < top else -magnitude
        elif kind == "n" and f"{device.name}#flow(b_re1)" in values:
            # r3_cmc: terminal 1, body, terminal 2, thermal node
            current = 0.0
            if nodes[0] == supply:
                current += values[f"{device.name}#flow(b_re1)"]
            if nodes[2] == supply:
                current += values[f"{device.name}#flow(b_re2)"]
            if nodes[0] == supply or nodes[2] == supply:
                currents[device.name] = current
        elif kind == "r":
            resistance = spice_number(device.value.split()[0].removeprefix("r="))
            first, second = nodes
            currents[device.name] = (voltage(values, first) - voltage(values, second)) / resistance
            if second == supply:
                currents[device.name] *= -1
        else:
            raise PowerError(f"{device.name} on {supply} is neither a MOS, a resistor nor a capacitor")
    return currents


def block_of(name):
    parts = name.split(".")
    if len(parts) < 3 or parts[1] != "xdut":
        raise PowerError(f"{name} is not inside the converter instance xdut")
    return parts[2]


def group_of(block):
    for label, pattern in GROUPS:
        if pattern.fullmatch(block):
            return label
    return block


def sum_blocks(currents, devices):
    instances, sums = {}, {}
    for device in devices:
        parts = device.name.split(".")
        if len(parts) > 2 and parts[1] == "xdut":
            instances.setdefault(group_of(parts[2]), set()).add(parts[2])
    for name, current in currents.items():
        label = group_of(block_of(name))
        sums[label] = sums.get(label, 0.0) + current
    order = [label for label, _ in GROUPS] + sorted(set(instances) - {label for label, _ in GROUPS})
    return [(label, len(instances[label]), sums.get(label, 0.0)) for label in order if label in instances]


def check_sum(blocks_a, supply_a, tolerance=TOLERANCE):
    if not supply_a > 0:
        raise PowerError(f"the operating point draws {supply_a:.4g} A from {SUPPLY}")
    if abs(blocks_a - supply_a) > tolerance * supply_a:
        raise PowerError(f"the blocks add up to {1e3 * blocks_a:.4f} mA against {1e3 * supply_a:.4f} mA "
                         f"through {SUPPLY}")


def run_ngspice(deck, work, name):
    path = work / f"{name}.sp"
    path.write_text(deck)
    with open(work / f"{name}.log", "w") as log, open(work / f"{name}.err", "w") as err:
        # stderr apart, because ngspice's warnings land in the middle of listing lines
        result = subprocess.run(["ngspice", "-b", path.name], cwd=work, stdout=log, stderr=err,
                                env={**os.environ, "SPICE_USERINIT_DIR": str(work)})
    if result.returncode != 0:
        raise PowerError(f"ngspice stopped with {result.returncode} on {path}")
    return (work / f"{name}.log").read_text()


def prepare(run_folder, spiceinit, work):
    deck_path = run_folder / "run.sp"
    if not deck_path.is_file():
        raise PowerError(f"{deck_path} is missing")
    if not spiceinit.is_file():
        raise PowerError(f"{spiceinit} is missing")
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, work / ".spiceinit")
    deck = deck_path.read_text()
    for match in re.finditer(r"^\.(?:include|inc|lib)\s+(\S+)", deck, re.M | re.I):
        included = Path(match.group(1).strip("'\""))
        if not included.is_absolute():
            if not (run_folder / included).is_file():
                raise PowerError(f"{run_folder / included} is missing")
            shutil.copy(run_folder / included, work / included)
    return deck


def split(run_folder, spiceinit, work):
    """Supply current of each block at the operating point of the power bench's own deck."""
    run_folder, work = Path(run_folder), Path(work)
    deck = prepare(run_folder, spiceinit, work)

    listing = run_ngspice(op_deck(deck, ["op", "listing e", "print all"]), work, "op_listing")
    values = parse_values(listing)
    devices = parse_listing(listing)
    for name in (f"{SUPPLY}#branch", f"{REFERENCE_SOURCE}#branch", SUPPLY, REFERENCE_NODE):
        if name not in values:
            raise PowerError(f"the operating point printed no {name}")

    mos = supply_mos(devices)
    if not mos:
        raise PowerError(f"no MOS has its drain or source on {SUPPLY}")
    printed = run_ngspice(op_deck(deck, ["op", *[f"print @{name}[ids]" for name in mos]]), work, "op_ids")
    ids = parse_ids(printed)
    missing = [name for name in mos if name not in ids]
    if missing:
        raise PowerError(f"{len(missing)} MOS printed no ids, the first {missing[0]}")

    currents = supply_currents(devices, values, ids)
    blocks = sum_blocks(currents, devices)
    supply_a = -values[f"{SUPPLY}#branch"]
    check_sum(sum(current for _, _, current in blocks), supply_a)
    reference_w = -values[f"{REFERENCE_SOURCE}#branch"] * values[REFERENCE_NODE]
    return Split(values[SUPPLY], supply_a, reference_w, blocks)
