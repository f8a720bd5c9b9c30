import re
from dataclasses import dataclass

import numpy as np

from . import deck, ngspice
from .bench import FIRST_EDGE, PERIOD, WARMUP, BenchError, sample_time
HELD_READ = 0.1e-9
RESIDUE_READ = 2.1e-9
DECISION_READ = 1.6e-9
VECTORS = 5


def write_staircase(path, levels, commons):
    """Differential levels, each around its own common mode, applied 0.5 ns after the sampling edge before its own
    and held through it; 50 ps steps."""
    commons = list(commons)
    sequence = [(0.0, commons[0])] * WARMUP + list(zip(levels, commons)) + [(0.0, commons[-1])] * 2
    points = [(0.0, sequence[0])]
    for n in range(1, len(sequence)):
        change = FIRST_EDGE + (n - 1) * PERIOD + 0.5e-9
        points += [(change, sequence[n - 1]), (change + 50e-12, sequence[n])]
    points.append((FIRST_EDGE + len(sequence) * PERIOD, sequence[-1]))
    path.write_text("".join(f"{time:.6e} {common + level / 2:.7f} {common - level / 2:.7f}\n"
                            for time, (level, common) in points))


@dataclass
class Record:
    """What one fixture run gives, sample by sample: held input, residue, decision and both common modes."""

    held: np.ndarray
    residue: np.ndarray
    decided: np.ndarray
    input_common: np.ndarray
    output_common: np.ndarray


def loosen(text, trtol):
    """A fixture deck with its transient tolerance, and the staircase source's, raised from 1 to `trtol`."""
    text, options = re.subn(r"(?m)^(\.option reltol=\S+)$", rf"\1 trtol={trtol}", text)
    text, sources = re.subn(r"(?m)^set xtrtol=1$", f"set xtrtol={trtol}", text)
    if (options, sources) != (1, 1):
        raise BenchError(f"the fixture deck holds {options} .option lines and {sources} xtrtol lines, not one each")
    return text


def run(context, name, stage, levels, common, tg=128, ta=32, ta_late=None, switch=None, calibration=None,
        bench="stage.sp", extra=0, trtol=None):
    """Stage `stage` (1 to 5) in its fixture on a staircase of differential levels around `common` (one value, or
    one a level). The offset trim moves from `ta` to `ta_late` before sample `switch`. With `trtol` the run takes
    that transient tolerance in place of the deck's 1."""
    folder = context.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    commons = [common] * len(levels) if np.ndim(common) == 0 else list(common)
    if len(commons) != len(levels):
        raise BenchError(f"{name}: {len(levels)} levels and {len(commons)} common modes")
    write_staircase(folder / "staircase.txt", levels, commons)
    switch = len(levels) // 2 if switch is None else switch
    values = {"tg": tg, "ta": ta, "ta_late": ta if ta_late is None else ta_late,
              "tswitch": f"{sample_time(switch) - 1e-9:.4e}",
              "tstop": f"{sample_time(len(levels)) + 0.2e-9:.4e}"}
    values |= calibration or {}
    text = deck.assemble(context, bench, values, (f"fixture{stage}",))
    text = text if trtol is None else loosen(text, trtol)
    ngspice.run(text, folder, name)
    time, data = ngspice.table(folder / "stage.txt", VECTORS + extra)
    samples = len(levels)
    held, residue, decided, input_common, output_common = (np.zeros(samples) for _ in range(5))
    for n in range(samples):
        at = sample_time(n)
        positive, negative = (np.interp(at + HELD_READ, time, data[:, column]) for column in (0, 1))
        held[n], input_common[n] = positive - negative, (positive + negative) / 2
        positive, negative = (np.interp(at + RESIDUE_READ, time, data[:, column]) for column in (2, 3))
        residue[n], output_common[n] = positive - negative, (positive + negative) / 2
        level = np.interp(at + DECISION_READ, time, data[:, 4])
        if abs(level - context.vdd / 2) < 0.3 * context.vdd:
            raise BenchError(f"{name}: decision of sample {n} is undecided ({level:.3f} V)")
        decided[n] = level > context.vdd / 2
    record = Record(held, residue, decided.astype(int), input_common, output_common)
    return (record, time, data[:, VECTORS:]) if extra else record
