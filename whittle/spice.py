# ---------------------------------------------------------------------------
# spice.py
# Extracted netlists, kit corners and ngspice sessions
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
LIMITS = ROOT / "signoff" / "whittle.limits.toml"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumkgt])?$", re.I)


class SpiceError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str                       # tt, ss
    vdd:     float                     # V
    temp:    float                     # C


def corners(limits=LIMITS):
    """The corners of the locked specification, by name."""
    path = Path(limits)
    if not path.is_file():
        raise SpiceError(f"no specification {path}")
    try:
        rows = tomllib.loads(path.read_text()).get("corner", [])
        found = {row["name"]: Corner(row["name"], row["process"], float(row["vdd"]),
                                     float(row["temp"])) for row in rows}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SpiceError(f"{path} has no readable corners: {error}") from None
    if not found:
        raise SpiceError(f"{path} names no corner")
    return found


def kit(environ=None):
    """Model folder and .spiceinit of the kit's ngspice setup."""
    environ = os.environ if environ is None else environ
    pdk_root = environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    ngspice = Path(pdk_root) / KIT / "libs.tech" / "ngspice"
    for needed in (ngspice / "models" / "cornerMOSlv.lib", ngspice / ".spiceinit"):
        if not needed.is_file():
            raise SpiceError(f"kit {KIT} under PDK_ROOT {pdk_root} has no {needed.name}")
    return pdk_root, ngspice / "models", ngspice / ".spiceinit"


def header(corner, models):
    """Model and temperature lines of a deck at one corner."""
    return [f".lib {Path(models) / 'cornerMOSlv.lib'} mos_{corner.process}",
            f".temp {corner.temp:g}"]


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments dropped, with numbers."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SpiceError(f"line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def device_line(words):
    """Whether words are a subcircuit call of a kit MOS device or an R or C."""
    head = words[0][0].upper()
    if head == "X":
        if len(words) < 6 or words[5] not in DEVICES:
            return False
        params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
        return (all("=" in w for w in words[6:]) and "w" in params and "l" in params
                and all(NUMBER.match(v) for v in params.values()))
    if head in ("C", "R"):
        return len(words) == 4 and bool(NUMBER.match(words[3]))
    return False


def read_ports(path, cell):
    """Ports of the cell's subcircuit in a flat extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no extracted netlist {path}")

    ports, ended, devices = None, False, 0
    for number, line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        keyword = words[0].lower()
        if ended:
            if keyword != ".end":
                raise SpiceError(f"{path} line {number} follows .ends: {line!r}")
        elif ports is None:
            if keyword != ".subckt" or len(words) < 2 or words[1] != cell:
                raise SpiceError(f"{path} line {number} is not .subckt {cell}: {line!r}")
            ports = words[2:]
        elif keyword == ".ends":
            if len(words) > 2 or (len(words) == 2 and words[1] != cell):
                raise SpiceError(f"{path} line {number} closes another subcircuit: {line!r}")
            ended = True
        elif device_line(words):
            devices += words[0][0].upper() == "X"
        else:
            raise SpiceError(f"{path} line {number} is not understood: {line!r}")

    if ports is None:
        raise SpiceError(f"{path} has no .subckt {cell}")
    if not ended:
        raise SpiceError(f"{path}: .subckt {cell} has no .ends")
    if not devices:
        raise SpiceError(f"{path}: .subckt {cell} has no {' or '.join(DEVICES)}")
    if len(set(ports)) != len(ports):
        raise SpiceError(f"{path}: .subckt {cell} repeats a port")
    return ports


# ---------------------------------------------------------------------------
# Session
# ---------------------------------------------------------------------------

def run(deck, folder, name, environ=None):
    """Run one batch ngspice session in folder and return its log text."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    pdk_root, _, spiceinit = kit(environ)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)

    # The kit's .spiceinit loads the PSP OSDI models through $PDK_ROOT/$PDK
    environ = dict(os.environ if environ is None else environ,
                   PDK_ROOT=pdk_root, PDK=KIT, OMP_NUM_THREADS="1")
    log = folder / f"{name}.log"
    with log.open("w") as stream:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environ,
                                stdin=subprocess.DEVNULL, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if re.search(r"\berror\b", line, re.I)]
    if status != 0 or errors:
        reason = errors[0] if errors else "no error line, see the log"
        raise SpiceError(f"ngspice exited {status}: {reason} ({log})")
    return text
