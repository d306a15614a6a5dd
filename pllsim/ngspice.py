# ============================================================================
# ngspice.py  run ngspice decks from the command benches
# ============================================================================
import os
import re
import resource
import signal
import subprocess
from pathlib import Path

import numpy as np

class SimulationError(RuntimeError):
    pass


# The kit comes from PDK_ROOT alone. A bench that fell back to a fixed path could
# simulate another installation's models without saying so.
if not os.environ.get("PDK_ROOT"):
    raise SimulationError("PDK_ROOT is not set: the kit's models and cells can't be found")

ROOT     = Path(__file__).resolve().parent.parent
KIT      = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
if not KIT.is_dir():
    raise SimulationError(f"{KIT} is not a folder: PDK_ROOT must hold the ihp-sg13g2 kit")
STDCELL  = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
KIT_OSDI = tuple(KIT / "libs.tech" / "ngspice" / "osdi" / f"{name}.osdi"
                 for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|unable to open input file|^too (few|many) parameters|could not find a valid modelname|"
                   r"unknown subckt|undefined parameter", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


# ---------------------------------------------------------------- paths in a deck
# A clone's path may hold spaces. The netlist parser takes a path in double
# quotes, but a .control command (pre_osdi, wrdata) keeps double quotes as
# part of the name and takes single quotes instead.

def _path_text(path, quote):
    text = str(path)
    if not text or quote in text or "\n" in text:
        raise SimulationError(f"the path {text!r} can't be written into a deck")
    return f"{quote}{text}{quote}"


def include(path):
    """An .include line for a file."""
    return ".include " + _path_text(path, '"')


def command_path(path):
    """A path as a .control command takes it."""
    return _path_text(path, "'")


def kit_osdi():
    """The .control lines that load the kit's compiled device models."""
    return [f"pre_osdi {command_path(path)}" for path in KIT_OSDI]


def deck(title, circuit, commands, includes=()):
    """A deck on the corner's header and leaf netlist, with the SPICE levels in includes.
    Raises before any file is written if the header or the netlist is missing."""
    return "\n".join([f"* {title}", include(header()), include(netlist()),
                      *[include(path) for path in includes], *circuit,
                      ".control", "set num_threads=1", *kit_osdi(), *commands, ".endc", ".end", ""])


def transient(probes, step, stop, data, uic=False):
    """Commands of a transient with a fixed step that writes probes to the table data."""
    return ["set wr_singlescale", "set wr_vecnames", f"save {' '.join(probes)}",
            f"tran {step:.4g} {stop:.6g} 0 {step:.4g}{' uic' if uic else ''}",
            f"wrdata {command_path(data)} {' '.join(probes)}"]


def header():
    """The corner's model header that signoff writes for a command bench."""
    path = os.environ.get("SIGNOFF_HEADER")
    if not path or not Path(path).is_file():
        raise SimulationError("SIGNOFF_HEADER is not set: run the bench through signoff")
    return Path(path)


def netlist():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise SimulationError("SIGNOFF_NETLIST is not set: run the bench through signoff")
    return Path(path)


# ---------------------------------------------------------------- run statistics

STATISTICS = {"points": r"Accepted timepoints\s*=\s*(\d+)", "rejected": r"Rejected timepoints\s*=\s*(\d+)",
              "load_s": r"Transient load time\s*=\s*([0-9.eE+-]+)", "cpu_s": r"Total analysis time.*?=\s*([0-9.eE+-]+)"}


def statistics(log):
    """ngspice's own figures of a transient (rusage all): the last of each in the log."""
    found = {}
    for name, pattern in STATISTICS.items():
        values = re.findall(pattern, log, re.I)
        if values:
            found[name] = float(values[-1])
    return found


def work_folder(*parts):
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).joinpath(*parts)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def vdd():
    return float(os.environ["SIGNOFF_VDD"])


def limited_run(command, minutes, **options):
    """subprocess.run with output captured as text and the child's CPU time (not its wall time,
    which follows the machine's load) bounded to minutes. The limit is set on the running child
    from outside, because a preexec function is not safe beside the benches' worker threads."""
    seconds = max(1, int(round(minutes * 60)))
    with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                          **options) as child:
        try:
            resource.prlimit(child.pid, resource.RLIMIT_CPU, (seconds, seconds + 5))
        except ProcessLookupError:
            pass
        stdout, stderr = child.communicate()
    return subprocess.CompletedProcess(command, child.returncode, stdout, stderr)


def over_limit(returncode):
    """Whether a child was stopped by its CPU limit."""
    return returncode in (-signal.SIGXCPU, -signal.SIGKILL)


def run(deck, folder, name, minutes=30, links=()):
    """Write the deck, run ngspice in batch mode and return its log. Any error or failed measure raises,
    and so does a run past minutes of CPU time. Each file in links is linked into the folder under its
    own name. ngspice lowercases .model lines, so a d_cosim image must be named there without its
    path, which may hold capitals."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in map(Path, links):
        if not path.is_file():
            raise SimulationError(f"{path} is missing: run make all")
        link = folder / path.name
        link.unlink(missing_ok=True)
        link.symlink_to(path.resolve())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = limited_run(["ngspice", "-b", path.name], minutes, cwd=folder)
    if over_limit(done.returncode):
        raise SimulationError(f"{name}: ngspice used more than {minutes} CPU minutes")
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    check(log, done.returncode, name, folder / f"{name}.log")
    return log


def check(log, returncode, name, where):
    """Raise on a non-zero exit, an error line or a failed measure in an ngspice log."""
    problems = [_line(log, match.end() - 1) for match in ERROR.finditer(log)]
    failed = [match.group(1) or match.group(2) for match in FAILED_MEASURE.finditer(log)]
    if returncode or problems or failed:
        what = problems[:2] or [f"failed measure {measure}" for measure in failed[:2]] or [f"exit code {returncode}"]
        raise SimulationError(f"{name}: {'; '.join(what)} (see {where})")


def _line(log, position):
    start = log.rfind("\n", 0, position) + 1
    end = log.find("\n", position)
    return log[start:end if end >= 0 else None].strip()


def values(log):
    """The 'name = number' lines of a log, last value of each name."""
    return {name.lower(): float(number) for name, number in VALUE.findall(log)}


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} names")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}
