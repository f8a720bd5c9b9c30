# decisionpipe

decisionpipe is a 6-bit, 250 MS/s fully dynamic pipelined ADC on IHP SG13G2, built from 1.2 V sg13_lv devices and
cap_cmim. Five 1-bit stages use post-amplification residue generation: each stage samples its input and then
compares and amplifies the whole sample by 2 at the same time, and a capacitive DAC forms the residue after the
amplifier. A sixth stage is a lone comparator. Stages one and two use the linearized dynamic amplifier, whose
clocked auxiliary pseudo-differential pair adds a square-law current that cancels the compression of the input
pair. Clock and references come from the bench, and there is no bias current in the converter. VREFP is 0.8 V and
VREFN 0 V, each from a 10 ohm source, and the input common mode is 0.9 V from 50 ohm sources. Every figure below holds
at these levels, because the amplifier tails and the tamp ramp sit on VREFP, the DAC step scales with VREFP - VREFN,
and amp_lin is sized for that input common mode.

```
VINP,VINN --50 ohm--> sampler --> stage 1 --> stage 2 --> stage 3 --> stage 4 --> stage 5 --> comparator 6
                      bootstrap   amp_lin     amp_lin     amp         amp         amp
                      CS(1)       res_dac1    res_dac     res_dac     res_dac     res_dac

stage k:  Vk on CS(k) --+--> comparator k --(latched at EDGE)--> dk --> residue DAC k
                        +--> amplifier k (gain 2, trims TA, TG) --> CS(k+1)
clkgen: CLK -> CLKS, PA, PB, EDGEA, EDGEB, PRE6B      tamp(k): Tamp, precharge and level-shift phases
d1..d6 --> align (kit flip-flops) --> D[5:0], three cycles after sampling
```

## Results

The tables are signoff's spec/table.md of the clean-clone `.ci/run` of commit dae575f (53.5 minutes of wall time,
396 CPU minutes of user time under `/usr/bin/time`), one for each configuration. Each status says whether the figure
comes from the schematic or from an extracted layout: the comparator and the sampler are drawn and extracted, every
other cell is schematic. That run ended SIGNOFF PASS for signoff/comparator.toml, SIGNOFF OPEN for
signoff/sampler.toml, whose SNDR row is met on the schematic but stays open while six of its cells are not drawn,
and SIGNOFF OPEN for signoff/decisionpipe.toml.
amp_linearity is met by stage one in its fixture. In the whole converter at ss_cold the schematic stage one missed
the 5 mV limit over ±0.32 V at the codes that the search gave there on the cells of commit 9871669; that figure has
not been run again on the present DAC halves.

signoff/decisionpipe.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistors, trims from the calibration applied: codes that never occur on a 256-sample ramp just beyond full scale | at most 0 | 5 | codes | ss_cold | 0 | 5 | missed on the schematic |
| Transistors, trims applied: steps against the ramp's direction on the same ramp | at most 0 | 0 | steps | tt | 0 | 0 | met on the schematic |
| Transistors, typical, 250 MS/s, input near fs/2, trims applied: SNDR | at least 32 | 33.561 | dB | tt | 33.561 | 33.561 | met on the schematic |
| Transistors, typical, 250 MS/s, 1.2 V: power from every supply and reference, bench clock source excluded | at most 3 | 2.9079 | mW | tt | 2.9079 | 2.9079 | met on the schematic |
| Stage-one amplifier (extracted once drawn): deviation from the best line over ±0.32 V input, referred to the input | at most 5 | 4.3128 | mV | ss_cold | 0.873 | 4.3128 | met on the schematic |
| Reported: the same bench with the auxiliary pair off | no limit | 8.6026 | mV | tt | 6.9974 | 12.345 | measured on the schematic (stretch) |
| Comparator offset magnitude after trim, fixed mismatch seeds | at most 3 | 1.4258 | mV | tt sample 4 | 0.019531 | 1.4258 | met |
| Reported: comparator offset magnitude before trim, fixed mismatch seeds | no limit | 1.4648 | mV | tt sample 1 | 0.41016 | 22.09 | measured (stretch) |
| Offset trim bank: the smaller of its two reaches | at least 30 | 39.141 | mV | ss_cold sample 4 | 39.141 | 71.523 | met |
| Largest \|residue gain / 2 - 1\| of the five stages after calibration | at most 1 | 0.6576 | % | tt | 0.2783 | 0.6576 | met on the schematic |
| Largest step of any amplifier's gain trim | at most 0.5 | 0.3079 | % | ff_hot | 0.2582 | 0.3079 | met on the schematic |
| Model with block figures of that corner and seed, input near fs/2, after calibration: SNDR | at least 32 |  | dB |  |  |  | not measured |
| Stretch: model SNDR | at least 34 |  | dB |  |  |  | not measured (stretch) |
| Stretch: model SFDR | at least 42 |  | dB |  |  |  | not measured (stretch) |
| Largest difference between transistor and model codes on the ramp, model noise off | at most 1 |  | LSB |  |  |  | not measured |
| Self-checking calibration bench around the model: failed checks | at most 0 |  | errors |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| Calibration engine through the kit's OpenROAD flow: violations after routing | at most 0 |  | violations |  |  |  | not measured |
| Calibration engine, worst setup or hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Calibration engine, worst setup or hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| align on kit flip-flops and align as logic, each against the code of the decisions fed to it, 24 random samples | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| Whole converter at the trims applied, CS(1) precharged by its own tamp on clkgen's edges: \|residue gain of stage 1 / 2 - 1\| | at most 1 | 0.6576 | % | tt | 0.2432 | 0.6576 | met on the schematic |
| Whole converter at the trims applied, CS(2) precharged by its own tamp on clkgen's edges: \|residue gain of stage 2 / 2 - 1\| | at most 1 | 0.4335 | % | tt | 0.0838 | 0.4335 | met on the schematic |
| Whole converter at the trims applied, CS(3) precharged by its own tamp on clkgen's edges: \|residue gain of stage 3 / 2 - 1\| | at most 1 | 0.2181 | % | tt | 0.1518 | 0.2181 | met on the schematic |
| Whole converter at the trims applied, CS(4) precharged by its own tamp on clkgen's edges: \|residue gain of stage 4 / 2 - 1\| | at most 1 | 0.2181 | % | ss_cold | 0.1002 | 0.2181 | met on the schematic |
| Whole converter at the trims applied, CS(5) precharged by its own tamp on clkgen's edges: \|residue gain of stage 5 / 2 - 1\| | at most 1 | 0.2783 | % | ss_cold | 0.0315 | 0.2783 | met on the schematic |
| clkgen and two tamps with their loads: shortest precharge window of CS(k) over every gain code | at least 0.35 | 0.37614 | ns | ss_cold | 0.37614 | 0.74363 | met on the schematic |
| Reported: the comparator output latch's deadband, inputs near the threshold after a decision the other way, at every corner | no limit | 0.23438 | mV | tt | 0.078125 | 0.78125 | measured on the schematic (stretch) |

signoff/comparator.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Extracted comparator: offset magnitude after trim, fixed mismatch seeds | at most 3 | 1.4258 | mV | tt sample 4 | 0.019531 | 1.4258 | met |

signoff/sampler.toml:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole converter with the extracted sampler, typical, 250 MS/s, input near fs/2, trims applied: SNDR | at least 32 | 33.212 | dB | tt | 33.212 | 33.212 | met on the schematic |

## Use

The project needs the `signoff` command (`signoff help`), ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`,
Icarus Verilog (d_cosim runs align as logic in the ramp), KLayout's Python module in `$PYTHON_EXE`, Python 3.11
with NumPy, and make. signoff is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending.

| Command | What it does |
|---|---|
| `make` | simulates the converter at typical (the sine bench) and prints its SNDR and power |
| `make check` | the Python tests, then `signoff run` on every configuration in signoff/, side by side, then the pending list |

`bash .ci/run` checks that the tools are present and runs `make check`. Outside CI, `make BENCH` runs one bench at
typical, `make crossed` runs each block's shortest bench at the crossed corners, `make decision` runs a decision
near the threshold after the opposite one at ss_cold, and `make tolerance` compares one ramp segment at reltol 1e-3
and 1e-4.

## Benches

| Bench | What it simulates | Figures |
|---|---|---|
| sine | whole converter with align on kit flip-flops, 128 coherent samples near fs/2 in two 64-sample segments side by side | sndr_db, sfdr_db, power_mw |
| ramp | whole converter with align as logic under d_cosim, 256 samples from -0.33 to +0.33 V in four segments | missing_codes, backward_steps |
| linearity | stage one in its fixture, 33 levels over +-0.32 V, with and without the auxiliary pair, and stage three | deviation_mv, deviation_noaux_mv, deviation_stage3_mv, aux_margin_mv |
| residue | the trim search's own checks: every stage in the whole converter at the final codes, and in its fixture | gain_error_k_pct, settling_error_k_mv, fit_residual_k_mv, fixture_gain_error_k_pct, dac_step_k_mv, gain_step_pct, gain_common_slope_k_pct |
| comparator | the comparator alone, 8 mismatch seeds a corner | offset_trimmed_mv, offset_untrimmed_mv, trim_range_mv |
| deadband | the comparator clocked by clkgen, near its threshold after a decision the other way, once a corner | deadband_mv |
| timing | clkgen and the tamps of stages four and five with their loads, gain codes 0, 128, 192, 231 and 255 | precharge_window_min_ns, precharge_window_231_ns, release_margin_min_ns, precharge_delay_min_ns, edge_delay_a_ns, edge_delay_b_ns |
| steps | every residue DAC and test path with its real loads, amplifiers idle | dac_step_k_mv, test_step_k_mv, test_cm_shift_k_mv, zero_tau_k_ns, top_plate_max_v |
| align | kit flip-flops and the logic that stands in for them in the ramp, 24 random samples | errors |

Every command bench characterises what it needs in the same run. Each stage runs in its own fixture
(netlists/fixtureK.spice under benches/stage.sp) with bench clocks of real edges, its previous residue DAC as
input capacitor and the next stage as load. Every stage is probed at two input common modes side by side. Then,
from stage one up, each stage is checked once at the common mode that the stage before it passes on and corrected
once towards gain 2, and each comparator is trimmed at the common mode of the chain; the probes and checks run at
trtol 3. The gains are then settled in the whole converter on 16 held levels in one segment at trtol 7. Each round
takes every stage's gain at its mean input common mode, with a term in the decision of the stage before fitted
apart, and corrects its code, taking the gain as the power of Tamp that the round before shows, and moves its
offset code by the offset's slope between the two rounds. At most three rounds run, the one whose worst stage lies
nearest gain 2 is kept, and the comparators are trimmed again at the converter's common modes. The run writes its
block figures to parameters.txt in its folder. The calibration engine and the real-number model will replace this
search.

## Simulation cost

CPU time of single bench runs. Command benches are counted from the CPU seconds that every ngspice run leaves beside
its log (`python3 -m decisionpipe.cost FOLDER`, which splits off the characterisation), in the clean-clone CI run
of commit dae575f on 8 cores (a 2.0 GHz Xeon) shared by all its runs. Deck benches are counted with `/usr/bin/time`
around `signoff sim`: timing and steps on the cells of commit 9871669 beside that commit's CI run, the comparator and
deadband on earlier commits with the same cells, on machines that may have been faster.

| Bench, one run | Characterisation, CPU min | Rest, CPU min |
|---|---|---|
| ramp, each corner (four 64-sample segments, align as logic) | 20.3 to 23.4 | 30.2 to 36.9 |
| sine, tt (two 64-sample segments, align on kit flip-flops) | 23.9 | 24.3 |
| sine, tt, signoff/sampler.toml (align as logic) | 23.5 | 18.3 |
| residue, each corner (the search alone) | 19.6 to 22.6 | 0 |
| linearity, each corner | 3.5 to 3.9 | 8.4 to 9.2 |
| align, each corner | | 1.7 to 1.8 |
| comparator, one seed at tt (extracted, 70 transistors; commit 7fe7cb3) | | 1.1 |
| deadband, each corner (clocked by clkgen; commits 4fbd635 and 55f15b5, whose comparator and clkgen are the same) | | 1.0 to 1.2 |
| timing, each corner (commit 9871669, beside its CI run on a machine loaded about three times over) | | 1.16 |
| steps, each corner (commit 9871669, beside its CI run on a machine loaded about three times over) | | 1.8 to 2.0 |

The CI run of commit dae575f took 53.5 minutes of wall time and 396 CPU minutes of user time, within the 120 minutes
that CI is given and against an aim of 30 minutes. That of commit 2eebae0, with the earlier DAC halves, took 104.1
minutes and 749 CPU minutes on a machine of the same kind. How much of the fall the smaller halves account for has
not been measured apart. The align bench, whose deck holds no residue DAC, fell from 4.2 to 1.8 CPU minutes a
corner too, so the state of the machine accounts for part of it.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | the nine leaf cells, one subcircuit a file, with the reason for each size beside the device |
| netlists/ | the parents: adc_top, pipeline and the five stage fixtures |
| benches/ | plain decks (stage, linearity, tamp, comparator, comparator_trim), the shared bench levels and benches/extra.toml for runs outside CI |
| layout/ | the KLayout script that draws stage one (`make layout`, GDS in build/layout/); its amp_lin and res_dac1 are an earlier drawing that does not match the present schematics and is not used (signoff/pending) |
| rtl/ | align as logic, for the ramp |
| decisionpipe/ | measurement code and the command benches |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | design review, design notes and pictures of the drawn cells (generated by `layout/stage_one.py build/layout --pictures doc`); the amp_lin and res_dac1 pictures show that earlier drawing, not the present schematics |
| tests/ | pytest tests of the measurement code, and the planted faults |
