import re

import numpy as np

from . import bench, measure, ngspice, trim
from .bench import PERIOD, BenchError

LEVELS = np.linspace(-0.32, 0.32, 33)
PROBE = [0.27, -0.21, 0.09, -0.29, 0.19, -0.05, 0.31, -0.13]
PROBE_CODES = (108, 188)
AUX_DEVICES = ("XMA1", "XMA2")


def fixture(levels, parent, trims, gain_codes):
    """Sources for a stage fixture whose gain code moves from the first of gain_codes to the next, one per staircase half."""
    pins = {}
    pins |= bench.bits("TC", bench.comparator_code(trims["comparator"]), 6)
    pins |= bench.bits("TA", trims["offset"], 6)
    lines = [bench.pin_sources(pins)]
    half = len(levels) // len(gain_codes)
    for bit in range(8):
        points = [(0.0, (gain_codes[0] >> bit) & 1)]
        for part, code in enumerate(gain_codes[1:], 1):
            change = trim.sample_time(part * half) - 1.0e-9
            points += [(change, points[-1][1]), (change + 50e-12, (code >> bit) & 1)]
        waveform = " ".join(f"{time:.4e} {{{level}*vdd}}" for time, level in points)
        lines.append(f"VTG_{bit} TG_{bit} 0 pwl({waveform})")
    nodes = ["vinp vinn clk vrefp vrefn", " ".join(f"TC_{b}" for b in range(6)), " ".join(f"TA_{b}" for b in range(6)),
             " ".join(f"TG_{b}" for b in range(8)), "dp pa pb supply 0"]
    lines.append("XFIX " + " ".join(nodes) + f" {parent}")
    return "\n".join(lines) + "\n"


def stage_run(context, name, parent, levels, gain_codes, trims, netlist=None):
    """Held input, residue and decision of one stage in its fixture, for each level of a staircase."""
    vectors = ["v(xfix.v1p)", "v(xfix.v1n)", "v(xfix.v2p)", "v(xfix.v2n)", "v(dp)", "v(xfix.clka1)"]
    margin = [] if parent != "stage_lin" else [f"@n.xfix.xa1.{device.lower()}.nsg13_lv_nmos[{part}]"
                                               for device in AUX_DEVICES for part in ("vds", "vdss")]
    stop = trim.sample_time(len(levels) + 1)
    body = bench.supplies() + trim.staircase_sources(levels) + fixture(levels, parent, trims, gain_codes) + f"""
.tran 50p {stop:.4e}
.control
save {' '.join(vectors + margin)}
run
wrdata {name}.txt {' '.join(vectors + margin)}
.endc
"""
    deck = context.deck(f"{name}: {parent} on a staircase", body, (parent,))
    if netlist:
        deck = deck.replace(f'.include "{context.netlist}"', f'.include "{netlist}"')
    ngspice.run(deck, context.folder / name, name)
    time, data = ngspice.table(context.folder / name / f"{name}.txt", len(vectors + margin))
    held, residue, decided = [], [], []
    for n in range(len(levels)):
        at = trim.sample_time(n)
        held.append(np.interp(at + 0.1e-9, time, data[:, 0]) - np.interp(at + 0.1e-9, time, data[:, 1]))
        residue.append(np.interp(at + 2.1e-9, time, data[:, 2]) - np.interp(at + 2.1e-9, time, data[:, 3]))
        level = np.interp(at + 1.6e-9, time, data[:, 4])
        if abs(level - context.vdd / 2) < 0.3 * context.vdd:
            raise BenchError(f"{name}: decision of sample {n} is undecided ({level:.3f} V)")
        decided.append(int(level > context.vdd / 2))
    aux = None
    if margin:
        # The margin counts over the last three quarters of each integration: at its start the tail node is still
        # rising from VSS, and no current has yet been integrated.
        active = data[:, 5] > context.vdd / 2
        edges = np.flatnonzero(np.diff(active.astype(int)))
        windows = [(time[start + 1], time[stop]) for start, stop in zip(edges[::2], edges[1::2])]
        if not windows:
            raise BenchError(f"{name}: the amplifier never integrated")
        late = np.zeros_like(active)
        for begin, end in windows:
            late |= (time >= begin + 0.25 * (end - begin)) & (time <= end)
        aux = min(float(np.min(data[late, 6 + 2 * index] - data[late, 7 + 2 * index])) for index in range(len(AUX_DEVICES)))
    return np.array(held), np.array(residue), np.array(decided), aux


def stage_fit(held, residue, decided):
    """Gain, DAC step, offset and the largest residual referred to the input, for V2 = G V1 - s D + O."""
    sign = 2 * decided - 1
    if len(set(sign)) < 2:
        raise BenchError("the stage took one decision on every sample")
    matrix = np.column_stack([held, -sign, np.ones(len(sign))])
    (gain, step, offset), *_ = np.linalg.lstsq(matrix, residue, rcond=None)
    residuals = residue - matrix @ np.array([gain, step, offset])
    return gain, step, offset, measure.worst(residuals) / gain


def gain_code(context, parent):
    """The gain code that puts the fixture's stage on a gain of 2 D / full scale, from a two-code probe."""
    held, residue, decided, _ = stage_run(context, f"probe_{parent}", parent, PROBE * 2, PROBE_CODES,
                                          {"comparator": 0, "offset": 32})
    half = len(PROBE)
    low = stage_fit(held[:half], residue[:half], decided[:half])
    high = stage_fit(held[half:], residue[half:], decided[half:])
    slope = (high[0] - low[0]) / (PROBE_CODES[1] - PROBE_CODES[0])
    if slope <= 0:
        raise BenchError(f"{parent}: the gain does not rise with its code")
    wanted = 2 * low[1] / trim.FULL_SCALE
    return int(np.clip(round(PROBE_CODES[0] + (wanted - low[0]) / slope), 0, 255))


def without_aux(context):
    """The cell netlist with the auxiliary pair's drains taken off the tail node, written beside the run."""
    text = context.netlist.read_text()
    changed, count = re.subn(rf"(?im)^({'|'.join(AUX_DEVICES)})\s+x\s", r"\1 VSS ", text)
    if count != len(AUX_DEVICES):
        raise BenchError(f"found {count} auxiliary devices in the netlist, not {len(AUX_DEVICES)}")
    path = context.folder / "cells_without_aux.spice"
    path.write_text(changed)
    return path


def main():
    context = bench.Context.from_environment()
    codes = ngspice.parallel([lambda: gain_code(context, "stage_lin"), lambda: gain_code(context, "stage_plain")], 2)
    plain = without_aux(context)
    trims = {"comparator": 0, "offset": 32}
    runs = ngspice.parallel([
        lambda: stage_run(context, "stage_one", "stage_lin", LEVELS, (codes[0],), trims),
        lambda: stage_run(context, "stage_one_without_aux", "stage_lin", LEVELS, (codes[0],), trims, plain),
        lambda: stage_run(context, "stage_three", "stage_plain", LEVELS, (codes[1],), trims),
    ], 3)
    one, bare, three = (stage_fit(*run[:3]) for run in runs)
    print(f"gain_one = {one[0]:.5f}")
    print(f"deviation_mv = {abs(one[3]) * 1e3:.4f}")
    print(f"deviation_noaux_mv = {abs(bare[3]) * 1e3:.4f}")
    print(f"deviation_stage3_mv = {abs(three[3]) * 1e3:.4f}")
    print(f"aux_margin_mv = {runs[0][3] * 1e3:.3f}")


if __name__ == "__main__":
    main()
