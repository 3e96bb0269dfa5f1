"""Runs ngspice decks for the command benches and the model."""
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SpiceError(RuntimeError):
    pass


class BenchError(RuntimeError):
    """A bench whose run ended but whose result cannot be judged."""


def corner_files():
    """Header and cell netlist that signoff hands a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SpiceError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SpiceError(f"missing {path}")
    return Path(header), Path(netlist)


def run_folder(name):
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs"))
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def write_spiceinit(folder):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {models / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name="run", limit_s=3600):
    """Write DECK_TEXT as NAME.sp in FOLDER, run ngspice in batch mode and return its log.

    Any error line, a missing measure or a non-zero exit raises SpiceError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, timeout=limit_s)
    text = log.read_text(errors="replace")
    # gmin and source stepping report their own failures as warnings and move on
    bad = [line for line in text.splitlines()
           if not re.match(r"\s*(Warning|Note):", line)
           and re.search(r"^\s*(Error|ERROR)|failed|Fatal|Timestep too small"
                         r"|measure .* not found|out of interval", line)]
    if proc.returncode != 0 or bad:
        raise SpiceError(f"ngspice failed in {deck} (exit {proc.returncode}): " + " | ".join(bad[:5]))
    return text


def values(log_text):
    """Figures that a deck echoes as 'name = number'."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", log_text, re.M):
        found[match.group(1)] = float(match.group(2))
    return found


def print_figures(figures, bench, digits=6):
    """Figures as 'name = number' on stdout, cpu_s last unless given, and the ngspice CPU time on
    stderr (no '=' there)."""
    figures = dict(figures)
    figures.setdefault("cpu_s", cpu_seconds())
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SpiceError(f"{name} is not finite")
        print(f"{name} = {value:.{digits}g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{bench} bench: ngspice CPU {children.ru_utime + children.ru_stime:.0f} s", file=sys.stderr)


def bench_main(main, bench):
    """Run a command bench; any failure is one line on stderr and exit status 1."""
    try:
        main()
    except Exception as error:  # any failure voids the run
        # signoff reads 'name = number' lines as figures, so the message carries no '='
        print(f"{bench} bench failed: {error}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)


def corner_supply(header, name):
    """A supply the corner header sets as .param NAME=value."""
    found = re.search(rf"^\s*\.param\s+{name}\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M | re.I)
    if not found:
        raise BenchError(f"{header} sets no .param {name}")
    return float(found.group(1))


def corner_vdd():
    return corner_supply(os.environ["SIGNOFF_HEADER"], "vdd")


def cpu_seconds():
    """CPU time of this script and every simulation it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
