# decisionpipe

decisionpipe is a 6-bit, 250 MS/s fully dynamic pipelined ADC on IHP SG13G2, built from 1.2 V sg13_lv devices and
cap_cmim. Five 1-bit stages use post-amplification residue generation: each stage samples its input and then
compares and amplifies the whole sample by 2 at the same time, and a capacitive DAC forms the residue after the
amplifier. A sixth stage is a lone comparator. Stages one and two use the linearized dynamic amplifier, whose
clocked auxiliary pseudo-differential pair adds a square-law current that cancels the compression of the input
pair. Clock and references come from the bench; there is no bias current in the converter.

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

The table is signoff's spec/table.md of the run named below it. Every figure comes from the schematic netlists of
the cells, simulated in ngspice; no cell is drawn yet.

Runs: `signoff sim signoff/decisionpipe.toml sine --corner tt`; `signoff sim signoff/decisionpipe.toml comparator
--corner C --samples N` with tt and ss_cold at 2 samples and ff_hot at 3; and the linearity bench at tt, made
before it moved to benches/long.toml. All on the committed cells.

| Row | Limit | Value | Corner |
|---|---|---|---|
| sndr_tt, SNDR near fs/2 (128 samples, bin 63) | at least 32 dB | 34.09 dB | tt |
| SFDR, same record | reported | 38.42 dB | tt |
| power_tt | at most 3 mW | 1.48 mW | tt |
| comp_offset_trimmed | at most 3 mV | 0.92 mV | tt, 2 seeds |
| comp_offset_trimmed | at most 3 mV | 0.57 mV | ss_cold, 2 seeds |
| comp_trim_range | at least 30 mV | 44.6 mV | tt, 2 seeds |
| comp_trim_range | at least 30 mV | 35.6 mV | ss_cold, 2 seeds |
| comp_offset_trimmed | at most 3 mV | 1.39 mV | ff_hot, 3 seeds |
| comp_trim_range | at least 30 mV | 62.7 mV | ff_hot, 3 seeds |
| amp_linearity (stage one, schematic) | at most 5 mV | 4.62 mV | tt |
| deviation without the auxiliary pair | reported | 10.9 mV | tt |
| stage three deviation | reported | 22.6 mV | tt |

The whole `signoff run` has not yet been made on this circuit; the rows it has not judged stand in
signoff/pending.

## Use

The project needs the `signoff` command (`signoff help`), ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`,
Python 3.11 with NumPy, and make. Only a run whose last line is SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make` | simulates the converter at typical (the sine bench) and prints its SNDR and power |
| `make check` | the Python tests, then `signoff run signoff/decisionpipe.toml`, then the pending list |

`bash .ci/run` checks that the tools are present and runs `make check`.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | the nine leaf cells, one subcircuit a file, with the reason for each size beside the device |
| netlists/ | the parents: adc_top, pipeline and the two stage fixtures used by the linearity bench |
| benches/ | the comparator deck and the bench levels shared by every deck (input common mode, references) |
| decisionpipe/ | measurement code and the command benches (sine, ramp, linearity, residue) |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
| tests/ | pytest tests of the measurement code |

## Simulation cost

Estimated from the runs above on this machine (8 cores), from their start and end times, not from a CPU counter:

| Bench, one corner | CPU | Wall |
|---|---|---|
| sine at tt: trim search (Tamp sweep, six pipeline staircases), comparator search, four 32-sample segments | about 65 min | about 50 min |
| comparator, one mismatch seed | 0.7 min | 0.7 min |
| linearity at tt | about 15 min | about 9 min |

The whole-converter transient costs about 50 CPU minutes for each microsecond simulated, against 10 in the plan.
It has been restructured into 32-sample segments that run side by side and a looser tolerance for pipeline-long
runs (reltol 1e-3, trtol 20); align is still transistor level. The ramp, linearity and residue benches are in
benches/long.toml (`make ramp`, `make linearity`, `make residue`) until they fit CI's time.

## Trim codes

The calibration engine and the real-number model are not built yet. Until they are, every bench that needs trim
codes finds them by a direct search on figures that the same run simulates: a sweep of the integration time over
all 256 gain codes, whole-pipeline staircases from which each stage's gain, DAC step and offset are fitted, and a
bisection of each comparator's threshold at its stage's common mode.
