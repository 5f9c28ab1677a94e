"""ngspice runs"""

import atexit
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fintank.cpu import closing_line

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ROOT = Path(__file__).resolve().parent.parent

# Ties to ground for decks that hold the TSPC divider before the tank runs
# Its stages leave nodes floating at the operating point. 1 Tohm and then 10 Gohm stopped sufficing
# in the loop decks, and 1 Tohm in the chain decks once the bias cell had its low-current guard.
# 1 nA a volt is about 0.5 nA on vctrl, against the pump's 180 uA or more.
TSPC_TIES = ".options rshunt=1e9"

# Lines of an ngspice log that void its results
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                     r"unable to open|undefined parameter|could not find a valid modelname|"
                     r"too (few|many) parameters for subcircuit|no such vector|measure.*failed")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path


def corner():
    """The corner that signoff runs this bench at, from its environment."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset (use 'signoff sim')")
    return Corner(os.environ.get("SIGNOFF_CORNER", "unnamed"), os.environ.get("SIGNOFF_PROCESS", ""),
                  float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                  Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


def mismatch_sample(corner):
    """Whether the corner's header draws device mismatch, as signoff's sample runs do."""
    if not corner.header.exists():
        raise SimulationError(f"{corner.header}: no model header")
    sections = re.findall(r"(?im)^\s*\.lib\s+\S+\s+(\S+)", corner.header.read_text())
    if not sections:
        raise SimulationError(f"{corner.header}: no .lib section selected")
    return any(section.lower().endswith("_mismatch") for section in sections)


def workers():
    # One ngspice run at a time unless asked for more. The sign-off runs as many benches as there are
    # cores, and more runs than cores stretched every run's CPU time by up to 1.9 times.
    return max(1, int(os.environ.get("FINTANK_JOBS", "1")))


# Every ngspice run of the process takes one of these slots, so that a bench's background runs and
# its worker pools together never exceed FINTANK_JOBS.
SLOTS = threading.BoundedSemaphore(workers())


def deck(corner, title, body, extra_includes=()):
    """A whole deck: models and cells of the corner, then the body."""
    includes = [corner.header, corner.netlist, STDCELLS, *extra_includes]
    lines = [f"* {title}"] + [f'.include "{os.path.expandvars(str(path))}"' for path in includes]
    return "\n".join(lines + [body.strip(), ".end", ""])


BIAS_OUTPUTS = ("ibias_vco", "ibias_div", "icp_ref", "ibias_drv", "vbias_hi", "vbias_lo")
# Diodes of each receiving block's size for the current outputs that no block in a deck takes
BIAS_DIODES = {"ibias_vco": "w=4u l=1u", "ibias_div": "w=4u l=1u", "icp_ref": "w=16u l=4u ng=4", "ibias_drv": "w=4u l=1u"}


def bias_cell(supply, receivers, suffix=""):
    """The bias cell with pd low, powered from supply. receivers maps an output pin to the net that
    takes it. Each output has the top level's 40 fF wire, and a current output that no block takes feeds
    a diode instead. The varactor bias outputs are left on their wires. The cell's own nets and elements
    end in suffix."""
    unknown = set(receivers) - set(BIAS_OUTPUTS)
    if unknown:
        raise ValueError(f"the bias cell has no output {', '.join(sorted(unknown))}")
    s = suffix
    nets = {pin: receivers.get(pin, f"{pin}_load{s}") for pin in BIAS_OUTPUTS}
    lines = [f"Xbias{s} pd{s} {' '.join(nets[pin] for pin in BIAS_OUTPUTS)} vtap_lo{s} vtap_mid{s} vtap_hi{s} "
             f"{supply} 0 bias",
             f"Vpd_source{s} pd_source{s} 0 0",
             f"Rpd{s} pd_source{s} pd{s} 1k"]
    for pin in BIAS_OUTPUTS:
        lines.append(f"Cwire_{pin}{s} {nets[pin]} 0 40f")
        if pin not in receivers and pin in BIAS_DIODES:
            lines.append(f"Xload_{pin}{s} {nets[pin]} {nets[pin]} 0 0 sg13_lv_nmos {BIAS_DIODES[pin]}")
    return "\n".join(lines)


def capacitance_probe(sources):
    """.control lines that print, under each name, the capacitance that a voltage source with ac 1
    drives, from the imaginary part of its current at 1 MHz. ngspice gives the current flowing in at
    the source's + node, so a capacitive load reads negative, hence the sign."""
    lines = ["ac lin 1 1e6 1e6"]
    lines += [f"let {name} = -imag(i({source})) / (2 * pi * 1e6)" for name, source in sources.items()]
    lines.append("print " + " ".join(sources))
    return "\n".join(lines)


# CPU seconds of every ngspice run of the process, in the order they ended
CPU = []
CPU_LOCK = threading.Lock()


def execute(folder, deck_name, minutes):
    """ngspice on one deck, reaped with its own resource use. Returns exit code, output, CPU seconds
    and whether it timed out."""
    expired = threading.Event()
    with (folder / f"{deck_name}.stdout").open("w+") as stdout, (folder / f"{deck_name}.stderr").open("w+") as stderr:
        process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, stdout=stdout, stderr=stderr)

        # Kill on time-out, then reap through wait4 for the run's own CPU time
        def expire():
            expired.set()
            process.kill()

        timer = threading.Timer(minutes * 60, expire)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        stdout.seek(0)
        stderr.seek(0)
        output = stdout.read() + stderr.read()
    for stream in ("stdout", "stderr"):
        (folder / f"{deck_name}.{stream}").unlink()
    return process.returncode, output, usage.ru_utime + usage.ru_stime, expired.is_set()


def run(corner, name, text, minutes=30):
    """Run one deck in the corner's folder and return its log. Any ngspice error raises."""
    folder = corner.folder / "runs"
    folder.mkdir(parents=True, exist_ok=True)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(text)
    with SLOTS:
        code, output, seconds, expired = execute(folder, path.name, minutes)
    with CPU_LOCK:
        CPU.append((name, seconds))
    log.write_text(output)
    if expired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes")
    failures = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if code or failures:
        reason = failures[0] if failures else f"exit code {code}"
        raise SimulationError(f"{name}: {reason[:200]} (see {log})")
    return output


def cpu_report():
    """The CPU time of the process's ngspice runs, run by run, and of the process and all its children.
    Printed under signoff, or wherever a run was made."""
    with CPU_LOCK:
        runs = list(CPU)
    if not runs and not os.environ.get("SIGNOFF_DIR"):
        return
    if runs:
        print("CPU time of this bench's ngspice runs", flush=True)
        print(f"  {'run':<32} {'CPU s':>9}", flush=True)
        for name, seconds in runs:
            print(f"  {name:<32} {seconds:9.1f}", flush=True)
    total = sum(seconds for _, seconds in runs)
    print(closing_line(total, len(runs), "ngspice"), flush=True)


atexit.register(cpu_report)


def run_many(corner, jobs, minutes=30):
    """Run (name, text) decks side by side, one thread each, and return their logs in order."""
    with ThreadPoolExecutor(workers()) as pool:
        return list(pool.map(lambda job: run(corner, *job, minutes=minutes), jobs))


def table(path):
    """Columns of a file from 'wrdata' with wr_singlescale and wr_vecnames set, by vector name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name}: ngspice wrote no data")
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if not len(data) or data.shape[1] != len(names):
        raise SimulationError(f"{path.name}: {data.shape} values under {len(names)} names")
    # Keep the later of two rows at one time. ngspice writes its last point twice when a run ends on
    # a source's breakpoint, as the model bench's detector run does on a ref edge.
    if names and names[0].lower() == "time" and len(data) > 1:
        data = data[np.append(np.diff(data[:, 0]) != 0, True)]
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def measures(log, names):
    """The values of 'meas' results in a log. A missing or failed one raises, since ngspice keeps old values."""
    found = {}
    for name in names:
        match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise SimulationError(f"measure {name} gave no value")
        found[name] = float(match[1])
    return found


def report(name, value):
    """Print a figure as signoff reads it."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} has no finite value")
    print(f"{name} = {value:.6g}", flush=True)
