import numpy as np

from . import bench, ngspice
from .bench import PERIOD, BenchError

# Inputs within microvolts of the threshold, each after a conversion driven hard the other way.
NEAR = [1e-6, -1e-6, 3e-6, -3e-6, 10e-6, -10e-6, 30e-6, -30e-6]
HARD = 0.1
# The bench runs at ss_cold, where clkgen puts the DAC edge about 0.88 ns after PA in the whole converter, and the
# edge falls with PA.
PHASE, EDGE = 0.26e-9, 0.88e-9
# Step of the DAC read 0.24 ns after the comparator fires and 0.96 ns after the DAC edge.
BEFORE, AFTER = 0.5e-9, 2.1e-9


def cases():
    """(previous input, input) pairs: every near input after each previous decision."""
    return [(sign * HARD, near) for near in NEAR for sign in (1, -1)]


def sources(pairs):
    sequence = [level for pair in pairs for level in pair]
    points = [(0.0, sequence[0])]
    for n in range(1, len(sequence)):
        change = bench.sample_time(n - 1) + 2.4e-9
        points += [(change, sequence[n - 1]), (change + 50e-12, sequence[n])]

    def pwl(sign):
        return "pwl(" + " ".join(f"{time:.4e} {{vcm_in{sign * level / 2:+.8f}}}" for time, level in points) + ")"

    return f"""
VINP input_p 0 {pwl(1)}
RINP input_p inp 1k
VINN input_n 0 {pwl(-1)}
RINN input_n inn 1k
"""


def main():
    context = bench.Context.from_environment()
    pairs = cases()
    samples = 2 * len(pairs)
    stop = bench.sample_time(samples) + 0.5e-9
    body = f"""
VDD supply 0 {{vdd}}
VREFP refp_source 0 {{vrefp_level}}
RREFP refp_source vrefp {{rreference}}
VREFN refn_source 0 {{vrefn_level}}
RREFN refn_source vrefn {{rreference}}
VPA pa_source 0 pulse(0 {{vdd}} {PHASE + 2e-9:.4e} {{tedge}} {{tedge}} {{1.805n-tedge}} {{tperiod}})
RPA pa_source pa 100
VPB pb_source 0 pulse(0 {{vdd}} {{2n+2.235n-tperiod}} {{tedge}} {{tedge}} {{1.86n-tedge}} {{tperiod}})
RPB pb_source pb 100
VEA edgea_source 0 pulse(0 {{vdd}} {PHASE + EDGE + 2e-9 - 25e-12:.4e} {{tedge}} {{tedge}} {{0.93n}} {{tperiod}})
REA edgea_source edgea 100
* Precharge of the residue capacitors in the last 0.35 ns of phase B, as stage two's tamp gives it
VPR preb_source 0 pulse({{vdd}} 0 {{2n+3.6n-tperiod}} {{tedge}} {{tedge}} {{0.35n}} {{tperiod}})
RPR preb_source preb 100
{sources(pairs)}
CINP inp 0 160f
CINN inn 0 160f
VTC tc 0 0
XC inp inn pa edgea dp dn tc tc tc tc tc tc supply 0 comparator
XD topp topn dp dn edgea preb 0 0 0 0 vrefp vrefn supply 0 res_dac1
* Amplifier one's precharge devices hold the top plates between conversions
XPP topp preb supply supply sg13_lv_pmos w=6u l=0.13u
XPN topn preb supply supply sg13_lv_pmos w=6u l=0.13u
CTP topp 0 100f
CTN topn 0 100f
XFF q pb dp supply supply 0 sg13g2_dfrbpq_1
.tran 20p {stop:.4e}
.control
save v(topp) v(topn) v(q) v(dp) v(dn)
run
wrdata decision.txt v(topp) v(topn) v(q) v(dp) v(dn)
.endc
"""
    folder = context.folder / "decision"
    ngspice.run(context.deck("decision: comparator, its DAC and align's first flip-flop near the threshold", body, ()),
                folder, "decision")
    time, data = ngspice.table(folder / "decision.txt", 5)
    disagreements = copied = 0
    for index, (previous, near) in enumerate(pairs):
        n = 2 * index + 1
        start = bench.sample_time(n)
        step = [np.interp(start + at, time, data[:, 0] - data[:, 1]) for at in (BEFORE, AFTER)]
        subtracted = step[1] - step[0] < 0
        taken = np.interp(start + PERIOD / 2 + 1.5e-9, time, data[:, 2])
        if abs(taken - context.vdd / 2) < 0.3 * context.vdd or abs(step[1] - step[0]) < 0.05:
            raise BenchError(f"case {index}: undecided flip-flop ({taken:.3f} V) or DAC step ({step[1] - step[0]:.3f} V)")
        bit = taken > context.vdd / 2
        disagreements += int(bit != subtracted)
        copied += int(bit == (previous > 0) and (near > 0) != bit)
        print(f"case_{index} previous {previous:+.3f} V input {near * 1e6:+.0f} uV: DAC {'subtracts' if subtracted else 'adds'},"
              f" align takes {int(bit)}")
    print(f"cases = {len(pairs)}")
    print(f"disagreements = {disagreements}")
    print(f"copied_previous = {copied}")


if __name__ == "__main__":
    main()
