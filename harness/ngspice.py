"""ngspice runner for the benches and the sizing tables."""

import fcntl
import functools
import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# Levels above the listed cells: a wrapper of leaf cells, never itself a listed cell
LEVELS = [ROOT / "spice" / "illoc_vco.sp"]

# log lines that make a run worthless
_BAD = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|doanalyses:|"
                  r"no such (command|vector)|vector .* is not available|not a valid .* line, ignored|"
                  r"could not find|unable to open|non-existent node|too (few|many) parameters|"
                  r"^\s*\S+\s*=?\s*failed\s*$|meas(ure)? .* failed|can't find|unknown (parameter|model)",
                  re.I | re.M)


STARTED = time.monotonic()
# ngspice prints this on stdout through a transient, a few times a second
_REFERENCE = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)")


class SimulationFailed(RuntimeError):
    """An ngspice run did not finish, or a figure it was asked for could not be measured."""


def _need(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationFailed(f"{name} is not set: run this bench through 'signoff sim signoff/illoc.toml BENCH'")
    return value


def folder():
    path = Path(_need("SIGNOFF_DIR"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def vdd():
    return float(_need("SIGNOFF_VDD"))


def corner():
    return _need("SIGNOFF_CORNER")


def bench_name():
    """The bench of the run: the folder above the corner's or sample's run folder."""
    return Path(os.environ.get("SIGNOFF_DIR", "")).resolve().parent.name


def view():
    """The view that the run's netlist holds: schematic, or schematic with its extracted cells named."""
    drawn = re.findall(r"(?m)^\*\s*(\S+), extracted\b", Path(_need("SIGNOFF_NETLIST")).read_text())
    return "schematic" + (f", {' and '.join(drawn)} extracted" if drawn else "")


def temp():
    return float(_need("SIGNOFF_TEMP"))


def progress(text):
    """One line of a bench's progress, to progress.log in its run folder and to stderr."""
    line = f"[{(time.monotonic() - STARTED) / 60:5.1f} min] {text}"
    print(line, file=sys.stderr, flush=True)
    with open(folder() / "progress.log", "a") as stream:
        stream.write(line + "\n")


class Transient:
    """Progress of one long transient: simulated time against its end, and the time still to go."""

    def __init__(self, label, stop, every=30.0):
        self.label, self.stop, self.every = label, stop, every
        self.started = self.shown = None

    def __call__(self, simulated):
        now = time.monotonic()
        if self.started is None:
            self.started = self.shown = now
            return
        if now - self.shown < self.every or simulated <= 0:
            return
        self.shown = now
        spent = now - self.started
        left = spent * (self.stop - simulated) / simulated
        progress(f"{self.label}: {simulated * 1e6:.3f} of {self.stop * 1e6:.3f} us simulated in "
                 f"{spent / 60:.1f} min, about {left / 60:.1f} min to go")


def _printing_time(here, env):
    """The environment for a watched run: signoff's .spiceinit less its 'set norefvalue', which
    silences the simulated time that ngspice prints through a transient. Nothing else differs,
    and the run's results are the same."""
    env = dict(os.environ if env is None else env)
    init = Path(env.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if not env.get("SPICE_USERINIT_DIR") or not init.is_file():
        return env
    lines = init.read_text().splitlines()
    kept = [line for line in lines if line.split()[:2] != ["set", "norefvalue"]]
    if len(kept) == len(lines):
        return env
    own = Path(here) / "watched_init"
    own.mkdir(exist_ok=True)
    (own / ".spiceinit").write_text("\n".join(kept) + "\n")
    env["SPICE_USERINIT_DIR"] = str(own)
    return env


def _watched(command, here, env, watch):
    """Run ngspice with its output read as it comes; each reference value goes to watch."""
    env = _printing_time(here, env)
    with subprocess.Popen(command, cwd=here, env=env, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT) as process:
        chunks, tail = [], ""
        for chunk in iter(lambda: process.stdout.read1(65536), b""):
            text = chunk.decode(errors="replace")
            chunks.append(text)
            pieces = re.split(r"[\r\n]", tail + text)
            tail = pieces.pop()
            for piece in pieces:
                match = _REFERENCE.search(piece)
                if match:
                    watch(float(match[1]))
        process.wait()
    return "".join(chunks), process.returncode


def _include_path(line, here):
    match = re.match(r'(?i)^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?\s*$', line)
    if not match:
        return None
    path = Path(match[1])
    return path if path.is_absolute() else Path(here) / path


def _content(text, here):
    """A deck's text for its key: comment lines dropped, each .include replaced by its own content."""
    kept = []
    for line in text.splitlines():
        path = _include_path(line, here)
        if path is not None:
            kept.append(_content(path.read_text(), path.parent))
        elif not line.lstrip().startswith("*"):
            kept.append(line)
    return "\n".join(kept)


@functools.cache
def _version():
    return subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout


def _deck_key(here, text, env):
    init = Path((env or os.environ).get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    parts = [_version(), init.read_text() if init.is_file() else "", _content(text, here)]
    return hashlib.sha256("\0".join(parts).encode()).hexdigest()


def _shared_root():
    """shared_decks beside the sign-off run's spec folder, or None outside a sign-off run."""
    path = Path(os.environ.get("SIGNOFF_DIR", "")).resolve()
    for parent in (path, *path.parents):
        if parent.name == "spec":
            return parent.parent / "shared_decks"
    return None


def _outputs(body):
    """The files a deck's control block writes: wrdata, write and print into a file."""
    names = re.findall(r"(?im)^\s*(?:wrdata|write)\s+(\S+)", body)
    names += re.findall(r"(?im)^\s*print\b.*>\s*(\S+)\s*$", body)
    return names


def _run_shared(here, name, text, body, env, execute):
    """Run a deck once for every bench of a sign-off run that runs the same deck.

    The key holds the deck with every include's content, signoff's .spiceinit and the ngspice
    version, so only a run that would give the same log and files is reused. The first bench to
    reach a deck runs it under a lock and keeps its log and files; the others wait and copy them.
    """
    root = _shared_root()
    if root is None:
        return execute()
    root.mkdir(parents=True, exist_ok=True)
    key = _deck_key(here, text, env)
    kept = root / key
    with open(root / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (kept / "done").is_file():
            origin = (kept / "done").read_text().strip()
            for output in _outputs(body):
                shutil.copyfile(kept / output, Path(here) / output)
            log = (kept / "log").read_text()
            (Path(here) / f"{name}.log").write_text(f"shared deck: run in {origin}\n" + log)
            return log, 0
        log, returncode = execute()
        if returncode == 0:
            kept.mkdir(exist_ok=True)
            for output in _outputs(body):
                shutil.copyfile(Path(here) / output, kept / output)
            (kept / "log").write_text(log)
            (kept / "done").write_text(str(Path(here) / name) + "\n")
        return log, returncode


def simulate(here, name, body, includes=(), title=None, env=None, watch=None, shared=False):
    """Write NAME.sp in the folder here, run ngspice on it there and return the checked log.

    The deck is the title line, one .include a file of includes, then body. Any ngspice error,
    a time step too small or a failed measure raises SimulationFailed. watch, if given, is called
    with each reference value (the simulated time of a transient) as ngspice prints it. A shared
    deck runs once in a sign-off run for all the benches that run it (_run_shared).
    """
    here = Path(here)
    lines = [title or f"* {name}"]
    lines += [f'.include "{path}"' for path in includes]
    lines += [body, ".end", ""]
    deck = here / f"{name}.sp"
    text = "\n".join(lines)
    deck.write_text(text)
    command = ["ngspice", "-b", deck.name]

    def execute():
        if watch is None:
            done = subprocess.run(command, cwd=here, env=env, capture_output=True, text=True)
            log, returncode = done.stdout + done.stderr, done.returncode
        else:
            log, returncode = _watched(command, here, env, watch)
        (here / f"{name}.log").write_text(log)
        return log, returncode

    log, returncode = _run_shared(here, name, text, body, env, execute) if shared else execute()
    bad = [line.strip() for line in log.splitlines() if _BAD.search(line)]
    if returncode != 0 or bad:
        raise SimulationFailed(f"ngspice run {name} failed (exit {returncode}): "
                               + "; ".join(bad[:3]) + f" -- see {here / (name + '.log')}")
    return log


def run(name, body, include_netlist=True, extra_includes=(), here=None, watch=None, shared=False):
    """Run the deck NAME.sp in the run folder (or here) at signoff's corner; return the log's text.

    The cells come from SIGNOFF_NETLIST unless include_netlist is False (behavioural decks bring
    their own views through extra_includes); the levels above the cells follow them.
    """
    includes = [_need("SIGNOFF_HEADER")]
    # ngspice keeps the first definition of a subcircuit, so these views go ahead of the cells
    includes += list(extra_includes)
    if include_netlist:
        includes.append(_need("SIGNOFF_NETLIST"))
        includes += LEVELS
    title = f"* {name}: Illoc bench deck at corner {os.environ.get('SIGNOFF_CORNER', '?')}"
    return simulate(here or folder(), name, body, includes, title, watch=watch, shared=shared)


def measures(log, names):
    """The values of the named .meas/print results in a log; a missing or failed one raises."""
    found = {}
    for name in names:
        match = re.search(rf"(?mi)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise SimulationFailed(f"the measure {name} is not in the log")
        found[name] = float(match[1])
    return found


def wrdata(path, rows=2):
    """Columns written by wrdata with wr_singlescale and wr_vecnames: {name: array}.

    A file with fewer than rows lines of data, a line that is not numbers, or a row that does not
    match the names, raises.
    """
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationFailed(f"no waveform file {path}")
    with open(path) as stream:
        names = stream.readline().split()
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise SimulationFailed(f"{path} has a line that is not numbers: {error}") from error
    if data.shape[0] < max(rows, 2) or data.shape[1] != len(names):
        raise SimulationFailed(f"{path} holds no usable waveform ({data.shape} for {names})")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def control(*lines):
    """A .control block that sets the output style wrdata expects, then runs the given lines."""
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=10", *lines, "quit", ".endc"])


def figure(name, value, unit=""):
    """Print one figure as signoff reads it: 'name = number'."""
    if value is None or not np.isfinite(value):
        raise SimulationFailed(f"{name} has no finite value")
    print(f"{name} = {value:.6g}", flush=True)


# The benches with the longest runs of a sign-off run, beside the flow (which has a main of its own).
# The others run at a lower priority, so that under a loaded CI these keep their own time (the
# loop's 20 minutes a corner); the work stays the same.
LONG_BENCHES = ("loop", "model", "jitter")
SHORT_NICE = 5


def main(function):
    """Run a bench's function; a failed simulation exits 1 with its reason on stderr."""
    from harness.cost import measured
    from harness.measure import MeasureError

    if bench_name() not in LONG_BENCHES:
        os.nice(SHORT_NICE)
    with measured():
        try:
            function()
        except (SimulationFailed, MeasureError) as error:
            print(f"bench failed: {error}", file=sys.stderr)
            sys.exit(1)
