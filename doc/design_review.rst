Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation only. The first review found
the ten faults R1 to R10; the second raised four more cases (S1 to S4). The first circuit was then reviewed with
its CI run and profiling runs (V1 to V11), and its calibration paths and model by hand (W1 to W4). The table keeps
what each one became in this circuit and which run covers it. "Run" says whether that run has been made on the
circuit as it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 30 18 10

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Run
   * - R1
     - Precharging CS(k+1) during the phase in which stage k+1 reads it destroys the residue.
     - breaks the converter
     - CS(k+1) is precharged, and DAC k reset, from the moment amplifier k+1 stops until the phase of stage k
       rises, about 50 ps before amplifier k integrates again. A latch in tamp(k+1) holds PRE_B through the end of
       its own phase, so a long trimmed integration shortens the window without closing it: at least 0.40 ns at
       ss_cold over every gain code.
     - timing bench, precharge_window; sine and ramp benches
     - yes, every corner
   * - R2
     - With one threshold voltage the auxiliary pair sits in triode and loses its square law.
     - fails amp_linearity
     - Capacitive level shift: the gates follow the input through a switch, then drop by about 0.45 V when a
       plate steps from VREFP to VREFN at the start of the integration. No static current.
     - linearity bench, aux_margin_mv
     - yes, tt
   * - R3
     - Comparators trimmed on the offset built up from stage one run out of reach by stage five.
     - fails model_sndr
     - CAL_ZERO shorts each stage's own input (in the sampler for stage one, in res_dac for the others), and
       every amplifier has an offset trim TA.
     - comparator bench; calibration bench
     - comparator bench only
   * - R4
     - A DAC that switches when its decision latches gives an input-dependent residue error.
     - 0.5 LSB error
     - Every DAC switches on EDGE, one fixed edge a phase. The comparator's output latch takes a decision only
       until EDGE, so an unresolved comparison leaves the previous state, which the DAC and align both use.
     - ramp bench
     - yes, tt
   * - R5
     - A gain search against one comparator turns its offset into gain error.
     - fails residue_gain
     - CAL_POL sets the sign of the test level. CAL_FORCE is not built: with a test level of 0.16 V the stage's
       own comparator decides its sign, so the DAC subtracts or adds with the test level's sign anyway, and a
       forced path would cost about 20 devices in every stage.
     - calibration bench
     - no, not built
   * - R6
     - Seven gain bits give 0.79 % steps.
     - fails amp_gain_step
     - TG[7:0] over 0.75 to 1.43 ns. The three MSB loads are 1, 2 and 4 copies of one unit cell rather than a
       thermometer group, whose decoder would need more devices than the delay line.
     - residue bench, gain_step_pct
     - yes, tt
   * - R7
     - Plain amplifiers without degeneration compress by 12 % and leave missing codes.
     - missing codes
     - Source degeneration and a wide input pair; stage three's deviation is printed.
     - linearity bench, deviation_stage3_mv
     - yes, tt
   * - R8
     - DAC and test steps taken from netlist capacitors miss gate and junction load.
     - fails residue_gain
     - Each DAC step is fitted, with the stage's cubic term, from its own fixture at the run's corner, with the
       real neighbours on both sides; a never-clocked amplifier loads CS(6) like the others.
     - residue bench, dac_step_k_mv
     - yes, tt
   * - R9
     - The CI budget counted no per-run characterisation, fault or analog configuration.
     - CI time
     - Measured: see README. Long records run as side-by-side segments at reltol 1e-3. The whole-converter
       transient still costs more than 10 CPU minutes a microsecond.
     - README CPU table
     - yes
   * - R10
     - The residue was written with d in {0, 1}, and the amplifier's inversion was not stated.
     - breaks model and calibration
     - V(k+1) = 2 Vk - sk 0.32 V with sk = 2 dk - 1; amplifier k's OUTP drives the N side of CS(k+1).
     - sine bench
     - yes, tt
   * - S1
     - Trimming gains from stage five down to one lets each later trim move the common mode of a stage already
       trimmed.
     - fails residue_gain
     - The calibration engine is not built. Its rule: trim gains from stage one to five, reading comparator
       k+1. The interim search chains the codes from stage one up in the fixtures, each stage at the common mode
       that the trimmed stage before it gives, and then settles all five in the whole converter, correcting each
       code with the common mode that the corrected stage before it passes on.
     - residue bench (interim search); calibration bench
     - residue bench yes; engine not built
   * - S2
     - Precharging CS(k) turns on amplifier k's input pair and discharges CS(k+1).
     - breaks the converter
     - Held for this plan. Output switches on CLKA open the drains whenever amplifier k is idle.
     - pipeline staircase in every trim search
     - yes, tt
   * - S3
     - A decision that resolves after the DAC edge gives DAC and align different bits.
     - missing codes
     - Held for the plan. One latch, closed at the DAC edge, feeds both. The near-threshold bench (comparator,
       res_dac1 and align's first flip-flop, 1 to 30 uV after each previous decision, at ss_cold with the DAC edge
       0.88 ns after its phase) found the DAC and align in agreement in all 16 cases, 4 of which kept the previous
       decision (W4).
     - ``make decision`` (benches/extra.toml, outside CI)
     - yes, ss_cold
   * - S4
     - Comparators trimmed at the wrong common mode and not trimmed again after the gains.
     - fails comp_offset_trimmed
     - The engine is not built. Its rule: trim comparators again after the gains and before the last offsets.
       The interim search trims the comparators again after the gains, at the common modes that the whole
       converter gives its stages.
     - every command bench's comparator trim; calibration bench
     - interim search yes; engine not built
   * - V1
     - The whole converter cost 38 CPU minutes a microsecond, and the trim search ran six whole-pipeline
       staircases one after another.
     - CI time
     - Codes come from cell-sized stage fixtures run side by side (W3). The ramp runs align as logic under
       d_cosim with trtol kept at 20, which cost 92 CPU s against 150 s for the kit flip-flops on one 8-sample
       segment at tt (scratch runs); the align bench holds the two to the same codes at every corner. The drawn
       comparator extracted 174 transistors, 124 of them trim-bank fingers, and six of them were half of the
       converter's cost (a 40 ns scratch segment: 180 CPU s, 107 s with the schematic comparator); its bank is
       now drawn as single fingers (70 transistors). Ramp and sine run in 64-sample segments, which repeat the
       warm-up and latency half as often.
     - README CPU table; align bench
     - yes
   * - V2
     - Gains trimmed against DAC steps that carry the plain amplifier's compression; the steps of res_dac1 and
       res_dac differ.
     - fails residue_gain
     - Each stage's fit now carries its own cubic term, so the compression stays out of the step. The residue
       DACs are built of equal units with a replica of amp_lin's load, and the step bench measures every step
       directly. After the amplifier rework the units were retuned and amp_lin's level-shift switches widened, so
       the steps are 0.07, 0.09 and 0.24 % apart at tt, ss_cold and ff_hot in the bench and within 0.3 % at the
       conversion common modes. Every gain now aims at 2, each stage checked at the common mode that the
       trimmed stage before it gives, with the fixtures at trtol 1: residue_gain 0.16, 0.20 and 0.25 % at tt,
       ss_cold and ff_hot (residue bench at commit c05c2fb).
     - steps bench, dac_step_k_mv; residue bench
     - yes
   * - V3
     - amp_linearity at 4.62 mV against 5 mV on the schematic.
     - margin
     - amp_lin resized (more degeneration, tail and cascode), tamp made to track the amplifiers so that stage one
       reaches gain 2 at ss_cold, and the level-shift switches widened. With the amplifiers 1.3 times wider the
       output switches are 16 um in two fingers: 1.93, 4.63 and 2.48 mV at tt, ss_cold and ff_hot on the
       schematic (linearity bench on the cells of commit 4fbd635), and 4.72 mV at ss_cold with the larger DAC
       units of commit 55f15b5. The 3.5 mV aim misses at ss_cold, and the
       crossed corner ff_hot_low misses the limit (listed). amp_linearity is met by stage one in
       its fixture; in the whole converter at ss_cold the schematic stage one missed the 5 mV limit over ±0.32 V
       at the codes that the search gave there on the cells of commit 9871669, not run again on the present DAC
       halves.
     - linearity bench at every corner
     - yes
   * - V4
     - Stage two's gain moves with its input common mode.
     - costs SNDR
     - Measured in the residue bench's probes: about 12 to 14 % per 0.1 V for amp_lin and 4 to 5 % for amp at tt,
       with common-mode gains of -0.9 to -1.1, and at ff_hot an output common mode that moves 2.2 times the input's
       in stage two, so the stages' common modes alternate down the chain and the interim search misses its targets
       there (residue_gain 3.47 % at ff_hot). The search now trims each stage at the common mode that the
       trimmed stage before it gives on its checks, which meets residue_gain at every corner, but the
       signal-dependent part is not removed and the common-mode gains stay above 0.7. Still open.
     - residue bench, gain_common_slope_k_pct
     - yes, tt; still open
   * - V5
     - Top plates above VDD when the DAC halves return before the precharge holds them.
     - device stress
     - The DAC halves now return straight from PRE_B, inside the precharge, and no half of one side falls. The
       plates peak at 1.419 V at ff_hot from clock feedthrough, under the 1.5 V drain-source rating of the idle
       cascode. The sampler's boost PMOS gates now follow the bottom plate, as in the classic bootstrapped switch,
       and no sampler device exceeds 1.65 V gate to source nor 1.5 V drain to source at ff_hot or at the crossed
       corner ss_cold_high (1.494 V worst, extracted).
     - steps bench, top_plate_max_v
     - yes
   * - V6
     - One amp_lin at two common modes.
     - margin
     - At code 128 amp_lin's gain spread from 1.49 at ss_cold to 2.46 at ff_hot while Tamp stayed nearly flat.
       tamp now charges its ramp from a copy of the amplifiers' tail current, and every stage reaches gain 2 at
       codes 52 to 171 at every corner. The residue gain still misses at ff_hot, where the common modes alternate
       down the chain (V4).
     - residue and linearity benches at every corner
     - yes
   * - V7
     - The comparator was trimmed and measured at 0.90 V only.
     - hides a fault
     - The interim search trims each comparator at its own stage's common mode. The comparator bench still
       measures offset and reach at 0.90 V.
     - every command bench's comparator trim
     - yes
   * - V8
     - Whole-pipeline transients at reltol 1e-3.
     - hides a fault
     - ``make tolerance`` compares one 32-sample ramp segment through mid-scale at reltol 1e-3 and 1e-4 at every
       corner. At ss_cold the tight run found no operating point, so no comparison has been made. Stage fixtures
       moved by 0.3 mV at most between the two at tt, at trtol 1. The configuration's xtrtol of 20 had loosened
       the fixtures' trtol too, which moved their residues by up to 10 mV; the linearity bench's staircases now keep
       trtol at 1, the probes (those that set its gain codes too) and the search's checks run at trtol 3 (probe
       gains within 0.35 % of trtol 1), and only the decks set xtrtol. Still open for the whole converter.
     - ``make tolerance``
     - no
   * - V9
     - The residue bench's fixtures load CS(k) from a bench switch on tt clocks, so none showed stage two's
       precharge lost at ss_cold at the codes that the search chose.
     - hides a fault
     - tamp holds each precharge until the phase before rises, 12 um precharge devices settle CS(k) within that
       window at ss_cold, and the search ends in the whole converter, whose stage gains are rows, as the shortest
       window is.
     - residue bench, converter_gain_k; timing bench, precharge_window
     - yes
   * - V10
     - The converter check had no term in the previous stage's decision; at ss_cold it read as gain.
     - hides a fault
     - Term fitted, printed with the fit's residual; faster DAC halves; 19 pF reference decoupling a DAC.
     - residue bench, settling_error_k_mv
     - yes
   * - V11
     - The faster DAC halves of V10 took power over 3 mW at tt.
     - fails power_tt
     - Halves resized for a 13 um driver, with a smaller latch, returns and common-mode stack. The step still
       settles within 1 mV 0.70 ns after EDGE at ss_cold.
     - sine bench, power_mw; residue bench
     - yes
   * - W1
     - The test step raises one side only, so the common mode moves by 80 mV.
     - fails residue_gain
     - One side rises and the other falls by 80 mV, POL swapping them. The common mode moves by at most 2 mV.
     - steps bench, test_cm_shift_k_mv
     - yes
   * - W2
     - CAL_ZERO leaves DAC k-1 switching, and the short is one slow PMOS.
     - fails comp_offset_trimmed
     - ZERO holds every DAC half and test half at rest, and every short is a transmission gate. Time constants
       are at most 0.19 ns at ss_cold.
     - steps bench, zero_tau_k_ns
     - yes
   * - W3
     - A characterisation with five stage fixtures of about 350 transistors costs about 15 CPU minutes.
     - CI time
     - Fixtures of one stage and its neighbours on bench clocks, 12 held inputs a probe and 8 a check, at reltol
       1e-3. One probe or check costs 1 to 1.5 CPU minutes on a loaded machine, within the 4 asked, and a whole
       characterisation (Tamp sweep, five probes, fifteen checks in three rounds, comparator search) about 23 CPU
       minutes in the CI run of commit 7fe7cb3.
     - README CPU table
     - yes
   * - W4
     - Inside the comparator's deadband its latch copies the previous decision.
     - margin
     - The StrongARM regenerates slowly where Vtn + |Vtp| nears 1.08 V, so clkgen's DAC edge waits at ss_cold for
       a small latch that slows as the comparator does: 0.85 to 0.90 ns after the phase there, 0.49 ns at tt. On
       the drawn comparator the latch keeps the previous decision up to 0.78 mV from the threshold at ss_cold,
       0.23 mV at tt and 0.08 mV at ff_hot (20 mV at ss_cold before). The deadband bench prints it once a corner
       for the engine and the model, which must not vote inside it.
     - deadband bench, deadband_mv; ``make decision``
     - yes
