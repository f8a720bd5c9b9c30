import re
import subprocess

import numpy as np

from . import bench, ngspice
from .bench import PERIOD, BenchError

LATENCY = 3
# The output register takes a sample on the rising edge of PA three cycles after sampling; read it 1.8 ns later.
READ_DELAY = LATENCY * PERIOD + 1.8e-9
SEGMENT = 32
# Records of many samples run in longer segments, which repeat the warm-up and the latency less often
RECORD_SEGMENT = 64


def output_time(n):
    return bench.sample_time(n) + READ_DELAY


def logic_align(folder, outputs="d"):
    """align as logic under d_cosim: the decisions and phases through bridges into the compiled module, its code out
    through bridges with 50 ps edges. d_cosim maps each bridge list most significant bit first."""
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "align.vvp"), str(bench.ROOT / "rtl" / "align.sv")],
                   check=True, capture_output=True, text=True)
    inputs = "pb pa " + " ".join(f"draw{k}" for k in range(6, 0, -1))
    sampled = " ".join(f"align_in{index}" for index in range(7, -1, -1))
    code = " ".join(f"align_out{bit}" for bit in range(5, -1, -1))
    pins = " ".join(f"{outputs}{bit}" for bit in range(5, -1, -1))
    # One threshold for both levels: a band between them gives an unknown state, and 0 to x to 1 on a phase is two
    # rising edges to the module, which shifts its registers twice.
    return f"""
.model align_sense adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
AALIGN_IN [{inputs}] [{sampled}] align_sense
.model align_logic d_cosim simulation="ivlng" sim_args=["align.vvp"] delay=1p
AALIGN [{sampled}] [{code}] align_logic
.model align_drive dac_bridge(out_low=0 out_high={{vdd}} t_rise=50p t_fall=50p)
AALIGN_OUT [{code}] [{pins}] align_drive
"""


def segment(context, name, sources, samples, trims, logic=False, options=bench.LONG_RUN):
    """One transient of the whole converter: output codes of `samples` conversions and the average power they took.

    `sources(delay)` gives the input sources for a record whose first sample lies `delay` seconds into the input
    waveform, so that segments of one record can run side by side. With `logic`, align runs as logic under d_cosim
    and the transistors end at the pipeline's decisions.
    """
    stop = output_time(samples - 1) + 0.5e-9
    start, end = bench.sample_time(0), bench.sample_time(samples)
    vectors = [f"v(d{bit})" for bit in range(6)]
    folder = context.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    parents = ("pipeline",) if logic else ("pipeline", "adc_top")
    converter = bench.converter(trims.levels(), parents[-1]) + (logic_align(folder) if logic else "")
    # XSPICE devices hold trtol at 1 unless xtrtol is set, so the deck's own trtol is passed on to them.
    trtol = re.search(r"trtol=(\S+)", options)
    body = bench.supplies() + sources + converter + f"""
{options}
.tran 50p {stop:.4e}
.control
set xtrtol={trtol[1] if trtol else 7}
save {' '.join(vectors)} i(vdd) i(vrefp) i(vrefn)
run
meas tran supply_current avg i(vdd) from={start:.4e} to={end:.4e}
meas tran refp_current avg i(vrefp) from={start:.4e} to={end:.4e}
meas tran refn_current avg i(vrefn) from={start:.4e} to={end:.4e}
wrdata {name}.txt {' '.join(vectors)}
.endc
"""
    log = ngspice.run(context.deck(f"{name}: whole converter", body, parents), folder, name)
    found = ngspice.require(log, ["supply_current", "refp_current", "refn_current"])
    time, data = ngspice.table(context.folder / name / f"{name}.txt", 6)
    codes = np.zeros(samples, dtype=int)
    for n in range(samples):
        for bit in range(6):
            level = np.interp(output_time(n), time, data[:, bit])
            if abs(level - context.vdd / 2) < 0.3 * context.vdd:
                raise BenchError(f"{name}: output bit {bit} of sample {n} is not at a logic level ({level:.3f} V)")
            codes[n] += int(level > context.vdd / 2) << bit
    power = -(found["supply_current"] * context.vdd + found["refp_current"] * bench.level("vrefp_level")
              + found["refn_current"] * bench.level("vrefn_level"))
    return codes, power


def run(context, name, sources, samples, trims, workers=bench.WORKERS, logic=False, length=SEGMENT):
    """A record of `samples` conversions, cut into segments of `length` that run side by side, and its average
    power. Each segment repeats the warm-up conversions and the pipeline's latency, so longer ones cost less."""
    starts = list(range(0, samples, length))
    jobs = [lambda first=first: segment(context, f"{name}_{first:03d}", sources(first * PERIOD),
                                        min(length, samples - first), trims, logic) for first in starts]
    results = ngspice.parallel(jobs, workers)
    codes = np.concatenate([codes for codes, _ in results])
    lengths = [len(codes) for codes, _ in results]
    power = sum(power * count for (_, power), count in zip(results, lengths)) / samples
    return codes, power


# STAGE INPUTS IN THE CONVERTER

# Stage k's input is read just before its own phase rises, when amplifier k-1 has stopped and its DAC has settled at
# every corner and gain code, and before comparator k kicks it. Its decision is read just before the next phase rises.
HELD_LEAD = 20e-12
DECISION_LEAD = 100e-12


def held_sources(levels):
    """Sources for a record of held differential levels: `sources(delay)` starts at level delay / PERIOD. Each level
    is applied 0.5 ns after the sampling edge before its own, with 50 ps steps, after WARMUP conversions at zero."""
    def sources(delay):
        first = int(round(delay / PERIOD))
        sequence = [0.0] * bench.WARMUP + list(levels[first:]) + [0.0] * 2
        points = [(0.0, sequence[0])]
        for n in range(1, len(sequence)):
            change = bench.FIRST_EDGE + (n - 1) * PERIOD + 0.5e-9
            points += [(change, sequence[n - 1]), (change + 50e-12, sequence[n])]

        def pwl(sign):
            return "pwl(" + " ".join(f"{time:.5e} {{vcm_in{sign * level / 2:+.6f}}}" for time, level in points) + ")"

        return bench.input_sources(pwl(1), pwl(-1))
    return sources


def rising(time, values, level):
    """Times at which a waveform rises through `level`, interpolated."""
    above = values >= level
    found = np.flatnonzero(~above[:-1] & above[1:])
    return time[found] + (level - values[found]) * (time[found + 1] - time[found]) / (values[found + 1] - values[found])


def phase_starts(time, pa, pb, samples, level):
    """For each sample and stage, the time at which that stage's phase rises: stage one's is the first rise of PA
    after the sampling edge, and each later stage's the next rise of the other phase, about half a period on."""
    edges = (rising(time, pa, level), rising(time, pb, level))
    starts = np.zeros((samples, bench.COMPARATORS))
    for n in range(samples):
        moment = bench.sample_time(n)
        for k in range(bench.COMPARATORS):
            later = edges[k % 2][edges[k % 2] > moment]
            if not later.size or later[0] - moment > 0.75 * PERIOD:
                raise BenchError(f"no phase of stage {k + 1} within 3 ns after {moment:.4e} s")
            starts[n, k] = moment = later[0]
    return starts


def held(context, name, sources, samples, trims, options=bench.LONG_RUN):
    """One transient of the pipeline without align: the input held on CS(k) by every stage and the decision it took,
    sample by sample, as arrays of samples by COMPARATORS."""
    count = bench.COMPARATORS
    stop = bench.sample_time(samples - 1) + (count + 1) * PERIOD / 2
    nodes = [f"v(xadc.v{k}{side})" for k in range(1, count + 1) for side in "pn"]
    vectors = nodes + [f"v(draw{k})" for k in range(1, count + 1)] + ["v(pa)", "v(pb)"]
    body = bench.supplies() + sources + bench.converter(trims.levels(), "pipeline") + f"""
{options}
.tran 50p {stop:.4e}
.control
save {' '.join(vectors)}
run
wrdata {name}.txt {' '.join(vectors)}
.endc
"""
    folder = context.folder / name
    ngspice.run(context.deck(f"{name}: pipeline", body, ("pipeline",)), folder, name)
    time, data = ngspice.table(folder / f"{name}.txt", len(vectors))
    starts = phase_starts(time, data[:, -2], data[:, -1], samples, context.vdd / 2)
    inputs, decided = np.zeros((samples, count)), np.zeros((samples, count), dtype=int)
    commons = np.zeros((samples, count))
    for n in range(samples):
        for k in range(count):
            at = starts[n, k] - HELD_LEAD
            positive, negative = (np.interp(at, time, data[:, 2 * k + side]) for side in (0, 1))
            inputs[n, k], commons[n, k] = positive - negative, (positive + negative) / 2
            level = np.interp(starts[n, k] + PERIOD / 2 - DECISION_LEAD, time, data[:, 2 * count + k])
            if abs(level - context.vdd / 2) < 0.3 * context.vdd:
                raise BenchError(f"{name}: decision {k + 1} of sample {n} is undecided ({level:.3f} V)")
            decided[n, k] = level > context.vdd / 2
    return inputs, commons, decided


def held_record(context, name, sources, samples, trims, workers=bench.WORKERS, length=SEGMENT,
                options=bench.LONG_RUN):
    """`held` over a record cut into segments of `length` that run side by side."""
    starts = list(range(0, samples, length))
    jobs = [lambda first=first: held(context, f"{name}_{first:03d}", sources(first * PERIOD),
                                     min(length, samples - first), trims, options) for first in starts]
    results = ngspice.parallel(jobs, workers)
    return tuple(np.concatenate([result[index] for result in results]) for index in range(3))
