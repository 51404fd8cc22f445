# ---------------------------------------------------------------------------
# drive.py
# Pull-up and pull-down resistance against sg13g2_inv_1
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from whittle import spice
from whittle.spice import kit, read_ports

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = "sg13g2_inv_1"

# Typical corner, architecture section 6
SUPPLY      = 1.20                     # V
TEMPERATURE = 25                       # C
CORNER      = "mos_tt"
POINTS      = 61                       # per sweep, VDD/2 in 60 steps
LIMIT       = 0.20                     # architecture, section 2

NETWORKS = ("pull-down", "pull-up")

DriveError = spice.SpiceError


# ---------------------------------------------------------------------------
# Input states
# ---------------------------------------------------------------------------

@dataclass
class State:
    name:   str                        # the input that drives
    levels: dict                       # pin: 0 or 1


@dataclass
class Spec:
    drive:  int
    down:   list                       # paths that turn the pull-down on
    up:     list                       # paths that turn the pull-up on
    output: str = "Y"

    def paths(self, network):
        return self.down if network == "pull-down" else self.up


# The unselected tri-state inverter of wt_tmux2i_1 is off through its select
# devices, and its data input sits at the opposite level as well.
STATES = {
    "sg13g2_inv_1": Spec(1, down=[State("A", {"A": 1})],
                            up=[State("A", {"A": 0})]),
    "wt_tmux2i_1":  Spec(1, down=[State("A0", {"S": 0, "S_N": 1, "A0": 1, "A1": 0}),
                                  State("A1", {"S": 1, "S_N": 0, "A0": 0, "A1": 1})],
                            up=[State("A0", {"S": 0, "S_N": 1, "A0": 0, "A1": 1}),
                                State("A1", {"S": 1, "S_N": 0, "A0": 1, "A1": 0})]),
}


# ---------------------------------------------------------------------------
# Arithmetic
# ---------------------------------------------------------------------------

# Switching resistance is the mean of V/I over the first half of the swing,
# R = 1/(VDD/2) * integral from VDD/2 to VDD of V/I(V) dV, with V the voltage
# across the network, integrated by the trapezoid rule.
def switching_resistance(across, current):
    if len(across) != len(current) or len(across) < 2:
        raise DriveError(f"{len(across)} voltages and {len(current)} currents, "
                         f"need two or more of each")
    points = sorted(zip(across, current))
    for volts, amps in points:
        if not (math.isfinite(volts) and math.isfinite(amps)) or amps <= 0:
            raise DriveError(f"the network does not conduct at {volts:.4g} V ({amps:.4g} A)")
    span = points[-1][0] - points[0][0]
    if span <= 0:
        raise DriveError("the sweep spans no voltage")

    integral = 0.0
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        integral += (v1 - v0) * (v0 / i0 + v1 / i1) / 2
    return integral / span


def worst(paths):
    """The path of greatest resistance, the first of equals."""
    if not paths:
        raise DriveError("no path to judge")
    return max(paths.items(), key=lambda item: item[1])


def ratio(resistance, drive, reference):
    return resistance * drive / reference


def within(value, limit=LIMIT):
    return abs(value - 1) <= limit


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

@dataclass
class Measurement:
    cell:     str
    drive:    int
    networks: dict = field(default_factory=dict)       # network: {path: ohm}

    def resistance(self, network):
        return worst(self.networks[network])[1]

    @property
    def figure(self):
        """The greater of pull-up and pull-down, with its network."""
        return worst({n: self.resistance(n) for n in NETWORKS})


@dataclass
class Row:
    cell:      str
    network:   str
    path:      str
    ohm:       float
    reference: float
    ratio:     float

    @property
    def passed(self):
        return within(self.ratio)


def compare(measurement, reference):
    rows = []
    for network in NETWORKS:
        path, ohm = worst(measurement.networks[network])
        base = reference.resistance(network)
        rows.append(Row(measurement.cell, network, path, ohm, base,
                        ratio(ohm, measurement.drive, base)))
    return rows


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def connections(ports, spec, levels, output):
    """Nodes of the ports for one input state."""
    known = {spec.output: output, "VDD": "vdd", "VSS": "0"}
    for pin, level in levels.items():
        if pin in known or level not in (0, 1):
            raise DriveError(f"state of pin {pin} is not an input level: {level!r}")
        known[pin] = "vdd" if level else "0"
    missing = [port for port in ports if port not in known]
    if missing:
        raise DriveError(f"ports {' '.join(missing)} have no level in the input states")
    unknown = [pin for pin in known if pin not in ports]
    if unknown:
        raise DriveError(f"input states name {' '.join(unknown)}, not ports of the netlist")
    return [known[port] for port in ports]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def sweep(network):
    """Start, stop and step of the output source, in volts."""
    half = SUPPLY / 2
    step = half / (POINTS - 1)
    if network == "pull-down":
        return SUPPLY, half, -step
    return 0.0, half, step


def grid(network):
    start, _, step = sweep(network)
    return [start + k * step for k in range(POINTS)]


def source(network, index):
    return f"v{'down' if network == 'pull-down' else 'up'}{index}"


def deck(netlist, cell, ports, spec, models):
    """One instance per path, each behind a 0 V source that measures its current."""
    lines = [f"drive of {cell}",
             f".lib {models / 'cornerMOSlv.lib'} {CORNER}",
             f".include {Path(netlist).resolve()}",
             f".temp {TEMPERATURE}",
             "",
             f"vsupply vdd 0 {SUPPLY}"]
    for network in NETWORKS:
        tag = source(network, "")
        lines.append(f"{tag} sweep_{tag} 0 {sweep(network)[0]}")
        for index, path in enumerate(spec.paths(network)):
            node = f"y_{tag}{index}"
            lines.append(f"{source(network, index)} sweep_{tag} {node} 0")
            lines.append(f"x{tag}{index} {' '.join(connections(ports, spec, path.levels, node))} {cell}")

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for network in NETWORKS:
        tag = source(network, "")
        start, stop, step = sweep(network)
        currents = " ".join(f"i({source(network, k)})" for k in range(len(spec.paths(network))))
        lines += [f"dc {tag} {start:.9g} {stop:.9g} {step:.9g}",
                  f"wrdata {tag}.txt {currents}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Sweep data
# ---------------------------------------------------------------------------

def read_sweep(path, network, count):
    """Output voltages and path currents that wrdata wrote."""
    path = Path(path)
    if not path.is_file():
        raise DriveError(f"ngspice wrote no {path.name}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names = [f"i({source(network, k)})" for k in range(count)]
    if not rows or [w.lower() for w in rows[0][1:]] != names:
        raise DriveError(f"{path.name} does not head its columns {' '.join(names)}")
    try:
        data = [[float(word) for word in row] for row in rows[1:]]
    except ValueError as error:
        raise DriveError(f"{path.name} has a value that is no number: {error}") from None
    if len(data) != POINTS or any(len(row) != count + 1 for row in data):
        raise DriveError(f"{path.name} has {len(data)} rows, not {POINTS} of {count + 1} columns")

    volts = [row[0] for row in data]
    if any(abs(v - g) > 1e-6 for v, g in zip(volts, grid(network))):
        raise DriveError(f"{path.name} sweeps {volts[0]:.4g} to {volts[-1]:.4g} V off the expected points")
    return volts, [[row[k + 1] for row in data] for k in range(count)]


def path_resistance(network, volts, amps):
    # The source current is positive into the cell, so a pull-up sources a negative one
    if network == "pull-down":
        return switching_resistance(volts, amps)
    return switching_resistance([SUPPLY - v for v in volts], [-a for a in amps])


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def measure(netlist, cell, spec, folder):
    """Resistance of every path of both networks, from one ngspice run."""
    pdk_root, models, spiceinit = kit()
    ports = read_ports(netlist, cell)
    for network in NETWORKS:
        if not spec.paths(network):
            raise DriveError(f"{cell} has no {network} input state")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    spice.run(deck(netlist, cell, ports, spec, models), folder, "drive")

    result = Measurement(cell, spec.drive)
    for network in NETWORKS:
        paths = spec.paths(network)
        volts, currents = read_sweep(folder / f"{source(network, '')}.txt", network, len(paths))
        result.networks[network] = {}
        for path, amps in zip(paths, currents):
            try:
                ohm = path_resistance(network, volts, amps)
            except DriveError as error:
                raise DriveError(f"{cell} {network} through {path.name}: {error}") from None
            result.networks[network][path.name] = ohm
    return result


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whittle.drive")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"),
                        help="folder of CELL.spice from signoff extract")
    parser.add_argument("--out", default=str(ROOT / "build" / "drive"))
    args = parser.parse_args(argv)
    extracted, out = Path(args.extracted), Path(args.out)

    try:
        reference = measure(extracted / f"{REFERENCE}.spice", REFERENCE,
                            STATES[REFERENCE], out / REFERENCE)
    except DriveError as error:
        print(f"drive: error: {REFERENCE}: {error}", file=sys.stderr)
        return 2
    print(f"{REFERENCE:16} " + "  ".join(f"{n} {reference.resistance(n):6.0f} ohm"
                                         for n in NETWORKS))

    status = 0
    for cell in args.cells:
        try:
            if cell not in STATES:
                raise DriveError(f"no input states for {cell} in whittle.drive")
            measurement = measure(extracted / f"{cell}.spice", cell, STATES[cell], out / cell)
        except DriveError as error:
            print(f"drive: error: {cell}: {error}", file=sys.stderr)
            status = 2
            continue

        rows = compare(measurement, reference)
        for row in rows:
            paths = "  ".join(f"{name} {ohm:.0f}"
                              for name, ohm in measurement.networks[row.network].items())
            print(f"{cell:16} {row.network:9}  {row.ohm:6.0f} ohm  inv_1 {row.reference:6.0f} ohm  "
                  f"ratio {row.ratio:.3f}  {'pass' if row.passed else 'FAIL'}  (paths {paths})")
        network, ohm = measurement.figure
        passed = all(row.passed for row in rows)
        print(f"{cell:16} drive {measurement.drive}  figure {ohm:.0f} ohm ({network})  "
              f"{'pass' if passed else 'FAIL'}, limit {LIMIT:.0%} of inv_1 / {measurement.drive}")
        if not passed and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
