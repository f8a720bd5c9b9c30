import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
ERRORS = re.compile(
    r"^\s*(Error\b(?!:\s*measure)|ERROR\b|error:|Fatal|FATAL)|Timestep too small|simulation\(s\) aborted|no such vector|"
    r"^Undefined parameter|Unable to open|Too (few|many) parameters for subcircuit|could not find a valid modelname|"
    r"Simulation interrupted", re.M)
FAILED = re.compile(r"^\s*(?:meas\w*\s+\w+\s+(\w+)\b.*\bfailed!|(\w+)\s*=\s*failed)", re.M | re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)", re.M)


class SimulationError(RuntimeError):
    pass


def environment():
    """The environment that ngspice needs: signoff's where it runs a bench, else one of the project's own."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return dict(os.environ)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = sorted((kit / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise SimulationError(f"no OSDI models under {kit}/ihp-sg13g2/libs.tech/ngspice/osdi")
    folder = ROOT / "build" / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in models]
    text = "\n".join(lines) + "\n"
    path = folder / ".spiceinit"
    # Runs side by side share this file, so it is replaced whole and only when it changes.
    if not path.is_file() or path.read_text() != text:
        spare = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        spare.write_text(text)
        spare.replace(path)
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", PDK_ROOT=str(kit))


def run(deck, folder, name):
    """Run one deck in batch mode and return its log. Any error, or no analysis at all, raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w+") as output:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment(),
                                   stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        output.seek(0)
        log = output.read()
    # CPU seconds of this run alone, for the README's table of bench costs
    (folder / f"{name}.cpu").write_text(f"{usage.ru_utime + usage.ru_stime:.2f}\n")
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with {process.returncode} on {folder / name}.sp")
    if found := ERRORS.search(log):
        line = log[found.start():].lstrip().split("\n", 1)[0].strip()
        raise SimulationError(f"{folder / name}.log: {line}")
    if "Doing analysis at TEMP" not in log and "No. of Data Rows" not in log:
        raise SimulationError(f"{folder / name}.log: no analysis ran")
    return log


def measures(log):
    """Every 'name = number' line of a log, by lower-case name; the last value wins."""
    return {name.lower(): float(value) for name, value in VALUE.findall(log)}


def require(log, names):
    """The named measures, or an error that names each one that failed or is absent."""
    failed = {(a or b).lower() for a, b in FAILED.findall(log)}
    found = measures(log)
    missing = [name for name in names if name.lower() in failed or name.lower() not in found]
    if missing:
        raise SimulationError(f"measures failed or absent: {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def table(path, columns):
    """A wrdata file as x and the y of each vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is cut off or garbled: {error}") from None
    if data.size == 0 or data.shape[1] != 2 * columns:
        raise SimulationError(f"{path} holds {data.shape[1] if data.size else 0} columns, not {2 * columns}")
    return data[:, 0], data[:, 1::2]


def parallel(jobs, workers):
    """Run callables, at most `workers` at once, and return their results in order."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]
