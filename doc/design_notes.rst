Design notes
============

Every failure met while the circuit and its benches were built, with its cause and its fix. Figures name the
run that showed them. Runs called scratch were made outside the project's configuration, on the committed cells
named, and are not part of CI.

Amplifier memory from floating internal nodes
---------------------------------------------

- **Failed:** the stage-one residue jumped by about 20 mV between neighbouring input levels, in a pattern that
  changed with the simulator tolerance.
- **Cause:** the first amplifier switched its tail off between integrations. The sources, drains and tail node
  then floated at voltages left by the last sample and by the operating point, and charge-shared into the outputs
  when the next integration began. The outputs were also not fully precharged: a 2 um PMOS reaches only about
  1.2 kOhm, not the 500 Ohm assumed.
- **Fix:** the tail stays on and the output switches (the cascodes on CLKA) alone start and stop the integration,
  so every internal node discharges to VSS between integrations. The precharge devices are 6 um (about 400 Ohm).
  The residue then agreed within 0.4 mV between reltol 1e-3, 1e-4 and 1e-5.

Precharged input joins the held outputs
---------------------------------------

- **Failed:** by inspection, with the tail and input pair of amplifier k directly on CS(k+1), precharging CS(k)
  to VDD turns both input devices on and joins the two sides of CS(k+1) through them while stage k+1 reads it.
- **Fix:** the output switches open the drains whenever CLKA is low, so the input pair never reaches CS(k+1)
  outside its own integration.

Slow DAC halves
---------------

- **Failed:** an up half took 0.5 to 1 ns to reach VREFP, past the end of the integration.
- **Cause:** the driver PMOS sees only VREFP = 0.8 V of gate drive.
- **Fix:** 4 um PMOS and 1 um NMOS drivers; the step settles in about 0.3 ns.

Offset trim overlap capacitance
-------------------------------

- **Failed:** the first residue capacitors came out about 180 fF a side against 160 fF, so the DAC step was 0.28 V.
- **Cause:** wide, short trim varactors carry overlap capacitance that no code removes, 24 fF on one output.
- **Fix:** long, narrow varactors (about 6 fF of overlap in all) and smaller fixed capacitors.

One linearized amplifier at two common modes
--------------------------------------------

- **Failed:** an amp_lin sized for the 0.70 V input common mode of stage one gave 9 to 16 mV of deviation at the
  0.92 V input of stage two, and an amp_lin sized for either cannot have gain 2 into 160 fF at one and 80 fF at
  the other with one integration time.
- **Cause:** both stages use one cell, so both must see one operating point.
- **Fix:** the bench input common mode is 0.90 V (benches/levels.spice), which is near the output common mode of
  the first amplifier, and CS(3) to CS(6) are 160 fF like CS(2). The plain amplifiers share that size, so every
  DAC step is formed in the same proportion.

Common mode running away down the pipeline
------------------------------------------

- **Failed:** in the first whole-pipeline staircase, stage input common modes swung between 0.61 and 1.25 V from
  sample to sample, and stage three's gain fell to 1.4.
- **Cause:** tails driven from VDD sit in triode, so the current follows the input common mode. Common-mode gains
  were -2 to -4, and the auxiliary pair alone adds about 2 gm_aux of common-mode transconductance.
- **Fix:** every tail gate is on VREFP, which keeps the tail saturated; the auxiliary pair is smaller; the plain
  amplifiers use a wide input pair so that the tail keeps its headroom. Common-mode gains are now about -1 for
  amp_lin and -0.4 for amp, and the stage inputs stay between 0.82 and 1.05 V.
- **Still open:** amp_lin's output common mode moves by 60 to 90 mV with the square of its input, which is how
  the auxiliary pair works, and stage two's gain moves with its input common mode by about 7 % per 0.1 V. This
  limits SNDR and is the first thing to revisit at the corners.

Ports named like parameters
---------------------------

- **Failed:** the whole pipeline ran unpowered; its VDD had become a node called ``{vdd}``.
- **Cause:** in ngspice 45, a subcircuit call longer than about 90 nodes loses a node whose name equals a
  parameter (here VDD and the header's ``vdd``).
- **Fix:** the parents adc_top and pipeline list VDD and VSS first, and benches name their supply node ``supply``.

Trim search that diverged
-------------------------

- **Failed:** gain codes ran to 255 while stage gains fell.
- **Cause:** a stage's gain depends on its input common mode, which the stage before sets through its integration
  time, and a probe of +40 codes on every stage pushed the residues out of range.
- **Fix:** gain is taken as proportional to Tamp from a sweep of all 256 codes, samples outside the range are left
  out of each stage fit, and the codes are refined over up to four passes.

One-shot gain trim
------------------

- **Failed:** codes taken from one probe at gain code 128, with gain scaled by Tamp, left stage four 3.8 % and
  stage five 3.1 % below their targets (scratch run of ``python3 -m decisionpipe.residue`` at tt on the cells of
  commit e9b24f3, fixtures at reltol 1e-3).
- **Cause:** Tamp was timed from START, which includes the two gate delays before CLKA rises, so the gain grows
  faster than Tamp. The plain stages also sit far from code 128 (about 105), and their gain moves 6 % per 90 mV of
  input common mode, so every code change upstream moves them.
- **Fix:** the integration time is CLKA's width at half VDD. After the probes the chain is checked in the fixtures
  twice, the second correction on the line through both checked codes. In the same scratch run every stage then
  landed within 0.45 % of its target 2 Dk / Dk-1.

Concurrent runs and the simulator start-up file
-----------------------------------------------

- **Failed:** a tamp sweep started beside five fixture runs stopped with "Unable to find definition of model
  res_rppd".
- **Cause:** every run outside signoff rewrote the shared .spiceinit, and one ngspice read it half written, without
  its OSDI lines.
- **Fix:** the file is written once, whole, by rename, and only when its text changes.

align under d_cosim
-------------------

- **Failed:** in the first ramp deck with align as logic, every output bit stayed unknown.
- **Cause:** d_cosim maps a bridge list onto a vector port most significant bit first, so the phases arrived on
  decision inputs. Its outputs also lag by the code model's default delay of 1 ns.
- **Fix:** the lists are written most significant bit first and the model has ``delay=1p``. The align bench holds
  the kit flip-flops and the logic to the same codes at every corner.

Phases clocked twice through the logic's bridge
-----------------------------------------------

- **Failed:** the sine at tt with align as logic gave 12.49 dB, where the same converter with align on kit
  flip-flops gave 33.78 dB (CI run of commit b378e36, both configurations on the same trims). 17 of 128 codes had
  stage two's bit, and some stage four's, other than the flip-flops gave. The align bench gave one such code at
  ff_hot_low.
- **Cause:** the input bridge had thresholds 1 mV either side of VDD/2, and a time point that fell between them
  gave an unknown state. A phase that went 0, x, 1 was two rising edges to the module, so the registers clocked on
  that phase shifted twice. The decisions themselves were at full logic levels at every phase edge (scratch
  transient of the first 80 ns of that sine segment with DRAW1 to DRAW6 saved).
- **Fix:** both thresholds are VDD/2, so the bridge gives no unknown state. The same 80 ns gave 17 of 17 codes
  as the flip-flop chain takes them from the saved decisions, against 15 of 17 before, and the align bench 0
  errors at ff_hot_low (``signoff sim benches/extra.toml align --corner ff_hot_low``).

Whole converter without an operating point at reltol 1e-4
----------------------------------------------------------

- **Failed:** ``make tolerance`` at ss_cold (``signoff sim benches/extra.toml tolerance --corner ss_cold``) stopped
  in its tight run: at reltol 1e-4 the whole converter found no operating point ("Transient op failed, timestep
  too small" after gmin and source stepping), while the same segment at reltol 1e-3 ran. Two scratch variants, with
  rshunt=1e12 and with 50 gmin and source steps, failed the same way.
- **Cause:** not found. The converter holds latches (output latches of the comparators, enable latches of the
  DACs) whose undriven states give the tighter Newton iteration no unique solution.
- **Still open:** the comparison of codes at reltol 1e-3 and 1e-4 (V8) has not been made at any corner. A start
  from the looser operating point, or supplies ramped from zero, would let the tight run begin.

Comparator figures lost to a later run
--------------------------------------

- **Failed:** with the deadband search added, the comparator deck printed no offsets.
- **Cause:** each ``run`` opens a new plot, and the vectors that held the offsets were left in the old one.
- **Fix:** the figures are printed before the deadband search, which reads only shell variables.

Output latch deadband at ss_cold
--------------------------------

- **Failed:** at ss_cold the output latch keeps the previous decision for inputs up to 2.9 mV from the threshold
  on the schematic comparator, and for every input up to 20 mV on the drawn and extracted one (0.16 mV at tt and
  0.08 mV at ff_hot extracted). Runs: ``signoff sim signoff/decisionpipe.toml deadband --corner C``, with
  ``--schematic`` for the schematic figure. The near-threshold bench (``make decision``, schematic comparator)
  copied the previous decision in all 16 cases within 30 uV, and its DAC and align's flip-flop agreed in every
  case.
- **Cause:** the DAC edge closes the output latch 0.5 ns after the comparator fires. On the extracted comparator at
  ss_cold the StrongARM outputs part by 0.54 V 0.34 ns after the clock for 20 mV, 0.64 ns for 1 mV and 0.80 ns for
  0.2 mV, and the latch needs 0.17 ns more. Once the integrating nodes reach ground both outputs stall near 0.5 V,
  where the cross-coupled NMOS and PMOS both sit at threshold, because Vtn + |Vtp| is close to 1.08 V at ss and
  -20 C. The regeneration time constant there is about 100 ps and follows the load on OUTP and OUTN: removing
  their 6 fF of drawn wiring took the 0.2 mV time from 0.77 to 0.62 ns, while eleven sizing changes of the pairs,
  the tail and the front gates moved it by 0.05 ns at most, and a longer cross-coupled NMOS made it worse (scratch
  transients of the schematic with the drawn wiring added). The wrong-way decisions at 1 and 5 mV lay inside the
  +6.1 mV systematic threshold of the extracted cell; against the true threshold there is no memory.
- **Fix:** the DAC edges wait at the slow corner for a latch in clkgen that regenerates near threshold as the
  comparator does (see "DAC edge that tracks the comparator"), and the deadband deck now clocks its comparator from
  a clkgen with the other clock loads as kit devices. The edge comes 0.48, 0.84 and 0.47 ns after the clock in that
  deck, and the deadband is 0.23, 0.78 and 0.08 mV at tt, ss_cold and ff_hot (``signoff sim
  signoff/decisionpipe.toml deadband --corner C`` at commit 985d7fd). The figure is still printed once a corner
  (row comp_deadband, reported) for the calibration engine and the model, which must not vote inside it.
- **Tried, not kept:** PMOS loads that hold the StrongARM outputs near 0.7 V while undecided, where the NMOS pair
  has overdrive, took the time to part the outputs for 0.2 mV from 0.80 to 0.49 ns (scratch transients of the
  extracted cell at ss_cold). Drawn with their gates on the integrating nodes (72 transistors, DRC and LVS clean,
  ``signoff run signoff/comparator.toml`` SIGNOFF PASS, worst trimmed offset 1.50 mV), the deadband was still
  18.98 mV at ss_cold, and the losing load conducted until the reset: 126 uW a comparator against 40 uW at tt,
  0.76 mW for six against 0.30 mW budgeted. Gated by EDGE instead, the charge fell to 0.209 pC a period, and the
  deadband was 19.2 mV at ss_cold and 0.39 mV at tt. The output latch is the other half of the delay: its 0.13 um
  set NMOS, five times weaker near threshold than a 0.22 um one at ss_cold, conducts only once SP passes 0.6 V,
  and 4.9 fF of DP to DN wiring couples the falling output into the other one. With the DAC edge placed by hand
  after the clock at ss_cold, the drawn cell takes 1 mV at 0.8 ns and 0.2 mV at 1.0 ns, and with the loads and
  without any OUT wiring 0.2 mV at 0.65 ns. A later DAC edge at the slow corner is therefore needed in any case;
  see "Whole converter frozen at ss_cold".

Comparator trim bank extracted finger by finger
-----------------------------------------------

- **Failed:** the extracted comparator had 174 transistors against 43 in the schematic, 124 of them in the trim
  bank, because Magic extracts every finger as a device. Six comparators were about half of the whole converter's
  transistors, and a 40 ns scratch segment of the whole converter took 180 CPU s with them against 107 s with the
  schematic comparator.
- **Fix:** every trim bit is one single-finger MOS capacitor of the summed width (0.3 to 4.8 um) over one
  single-finger switch, and the FIXED half repeats it bit by bit as its mirror image. 70 transistors are
  extracted, the area is 574 um2, and signoff/comparator.toml ends SIGNOFF PASS (worst trimmed offset 1.43 mV, least
  reach 39.1 mV at ss_cold, 8 seeds at three corners).
- **Failed on the way:** a FIXED half merged into one 9.3 um capacitor and one switch (63 transistors) no longer
  matched TRIM at code 0, so the sign bit alone moved the threshold, the signed code stopped being monotonic through
  zero and the bisection ended at code 0: 14 of 24 samples kept more than 3 mV, up to 9.98 mV
  (``signoff run signoff/comparator.toml``).

Plain amplifier below its degeneration rule
-------------------------------------------

- **Failed:** the first amp had gm*R of 0.23 (423 ohm against 0.55 mS at its operating point) and a 0.33 V drop
  at gain 2, with about 20 mV of deviation at tt in a scratch stage fixture.
- **Cause:** a short, wide input pair over a 2 um by 3 um rppd is lightly degenerated, and a small tail reaches
  gain 2 with little current.
- **Fix:** input pair 4.5 um, rppd 2 um by 8.5 um (1.13 kOhm, gm*R 1.04 at tt), tail 2.3 um, cascodes 6 um.
  ``signoff sim signoff/decisionpipe.toml linearity --corner tt`` gives 6.1 mV for stage three (22.6 mV before).
  At ff_hot its drop reaches 0.54 V in a scratch fixture, above the 0.48 V bound.

Auxiliary pair in triode under heavy degeneration
-------------------------------------------------

- **Failed:** amp_lin with twice the degeneration gave 6.5 to 10 mV of deviation at 0.90 V input in a scratch
  fixture, although the same sizes gave 1 to 4 mV at 0.78 V.
- **Cause:** the larger drop across the degeneration pulls the tail node to about 0.18 V, while the conducting
  auxiliary device needs about 0.2 V of Vdsat at full scale. It leaves saturation and its square law is lost.
- **Fix:** moderate degeneration (rppd 1 um by 2.5 um), tail 1.8 um, cascodes 6 um, auxiliary pair 2.5 um behind
  8.3 fF shift capacitors. ``signoff sim signoff/decisionpipe.toml linearity --corner tt`` gives 3.77 mV (4.62 mV
  for the first cell in the earlier bench).

Auxiliary margin read on the stop edge
--------------------------------------

- **Failed:** aux_margin_mv read -84 mV for the first amp_lin and -93 mV for the present one at tt.
- **Cause:** the window ran to the last point where CLKA was above VDD/2. As the output switches turn off, the tail
  node empties and CLKX lifts the auxiliary gates, so the figure measured the stop edge, not the integration.
- **Fix:** the margin is read while CLKA is above 90 % of VDD. It is still negative (-29.6 mV at tt), so the
  conducting auxiliary device leaves saturation near full scale. Still open.

Gain spread over the corners beyond the gain trim
-------------------------------------------------

- **Failed:** at gain code 128 and 0.90 V input, amp_lin's gain is 1.49 at ss_cold, 1.97 at tt and 2.46 at ff_hot
  in a scratch fixture, so TG cannot reach gain 2 at ss_cold or ff_hot, and at ss_cold stage two cannot reach it
  at its own common mode either.
- **Cause:** tamp keeps Tamp nearly flat over the corners (1.10, 1.13 and 1.15 ns at code 128), because its trip
  near VDD - |Vtp| cancels the slower logic and with it any tracking of rppd and cap_cmim, while the amplifier's
  transconductance follows the MOS and rppd corners.
- **Fix:** the ramp is charged by an eightfold PMOS mirror of a 0.15/1.5 um NMOS whose gate sits on VREFP, as the
  amplifiers' tails do, and whose current follows amp_lin's tail within 1 % at ss_cold and ff_hot. The ratioed trip
  detector stays, because its trip near VDD - |Vtp| and the delay of its weak pull-down add the rest of the
  tracking. Tamp at code 128 is now 1.00, 1.24 and 0.95 ns at tt, ss_cold and ff_hot, and every gain code of the
  search lies between 52 and 171 (``signoff sim signoff/decisionpipe.toml residue --corner C`` on the tamp rework).
- **Still open:** the detector's delay does not scale with the trim load, so Tamp at code 255 against code 0 fell
  from 2.0 to 1.78, 1.63 and 1.90 at tt, ss_cold and ff_hot (reach -22.7 % and +26.1 % at ss_cold). A trip at a
  fixed fraction of VDD with a fast edge would give it back. Five tamps draw 0.37 mW at tt against 0.35 mW in the
  budget, because the ramp charge now comes from VDD.

Plain copy of the tail current in tamp
--------------------------------------

- **Failed:** a ramp charged by a plain copy of the tail current stretched Tamp at code 128 to 1.31 to 1.8 times its
  tt value at ss_cold and shrank it to 0.66 to 0.86 at ff_hot, against 1.2 to 1.3 and 0.93 to 0.98 that the
  amplifiers need (scratch tamp bench at three corners).
- **Cause:** with rppd degeneration the amplifiers' Gm/C moves much less than their tail current, so a trip at a
  fixed voltage overdoes the tracking. An inverter detector made it worse: its trip stays near 0.75 V at ss_cold
  and its slow edge adds 0.4 ns there.
- **Fix:** the copy is a long 0.15/1.5 um device, the detector keeps its ratioed stage, and Tamp is set by the
  length of the detector's pull-down rather than by a weaker mirror, which lost the tracking.

False backward step in the Tamp sweep
-------------------------------------

- **Failed:** the first sweep of the new cell stepped back by 0.024 % from code 127 to 128 at tt.
- **Cause:** the four copies of the sweep deck shared one START resistor, so one copy's edges kicked the others,
  and with a 50 ps time step the interpolated CLKA edges of two copies disagreed by about one code step.
- **Fix:** every copy has its own START driver and the sweep runs with a 10 ps time step. No backward step at any
  corner, largest step 0.31 %.

PRE_B ahead of its window at ff_hot
-----------------------------------

- **Failed:** PRE_B fell only 8 ps after CLKA at ff_hot, against 15 to 45 ps, in the old cell and the new one.
- **Cause:** the delay is the difference of two paths from STOP_B and shrinks at the fast corner.
- **Fix:** DLY's pull-up is 0.68 um, giving 25, 44 and 15 ps at tt, ss_cold and ff_hot, with no margin at either
  end. With the real loads of the timing bench these were 35, 57 and 23 ps. The precharge latch has since replaced
  DLY (see "PRE_B far behind CLKA").

Trim search led astray by the common-mode drop
----------------------------------------------

- **Failed:** with the tracking tamp, residue_gain read 5.00 % at ff_hot (stage five at 1.900) and 1.008 % at
  ss_cold (stage three at 2.020), against 0.66 % at tt.
- **Cause:** the search took each stage's common-mode drop as proportional to Tamp. At ff_hot the drop grows faster
  (stage two's output common mode fell from 0.906 to 0.785 V for Tamp from 767 to 862 ps), each stage's output
  common mode moves up to 2.3 times its input's, and the gains move 5 to 7.5 % per 0.1 V of input common mode, so
  the predicted common modes alternated from stage to stage and the checks landed off target.
- **Fix:** in the second correction the output common mode, like the gain, follows the line through both checked
  codes.

Offset beyond the offset trim
-----------------------------

- **Failed:** after the amp_lin rework, stage one ended at TA code 0 with 17.8 mV of output offset and stage two
  with 9.1 mV in ``signoff sim signoff/decisionpipe.toml residue --corner tt``, and the gains landed 2 to 4.7 %
  off.
- **Cause:** the larger load on OUTP shrank the trim bank's reach, and the bank is not binary: the probe read
  0.26 mV a code between codes 32 and 44, while codes 10 and 52 differed by about 0.8 mV a code. The correction
  then pushed the code to the end of the bank.
- **Fix, partial:** the probe now crosses the bank's most significant bit (codes 24 and 40), and the second
  correction uses the slope between the two checked codes. The bank itself still needs more reach.

Comparator offset and reach after extraction
--------------------------------------------

- **Failed:** the first drawn comparator left 8.9 mV after trim at tt with a systematic 16.3 mV without
  mismatch, and its trim bank reached 22.8 mV against 44.6 mV on the schematic
  (``signoff sim signoff/comparator.toml comparator --corner tt --samples 0``).
- **Cause:** unequal wiring on the two sides. Removing groups of coupling capacitors from a copy of the extracted
  netlist and bisecting by hand showed INP, DIP, TRIM and FIXED couplings each worth 10 to 15 mV. The drawn wiring
  also adds about 7 fF to each integrating node and 13 fF to TRIM and FIXED, which dilutes the trim bank.
- **Fix:** the FIXED half of the trim bank is drawn as the mirror of the TRIM half, the clock runs on the axis,
  the INP vias moved off the drains, and the trim units are 0.3 um wide. ``signoff run signoff/comparator.toml``
  then gave SIGNOFF PASS: worst offset after trim 0.33, 0.88 and 1.27 mV at tt, ss_cold and ff_hot with 8 seeds,
  least reach 35.5, 30.3 and 51.3 mV. The reach holds with only 0.3 mV to spare at ss_cold.

Residue DAC drawn as unit capacitors
------------------------------------

- **Failed:** a DAC half drawn as four units cannot match the schematic's one 4.56 um cap_cmim in LVS, because
  parallel capacitors are compared by area and perimeter.
- **Fix:** the drawn halves are four 2.28 um units. The schematic must take the same form before res_dac1's
  configuration can run, since the units carry about 2 % more edge capacitance.

Residue DAC memory and late halves
----------------------------------

- **Failed:** in the step bench (``signoff sim signoff/decisionpipe.toml steps --corner tt`` on the first-circuit
  cells) a subtraction left the next idle integration 58 to 67 mV apart on the two top plates, and the plates
  reached 1.28 V. At ss_cold a falling half took 0.5 ns to return and the last half settled 1.1 ns after EDGE.
- **Cause:** the halves returned through the enable latch, two gate levels and a PMOS driver with only 0.8 V of
  gate drive, 0.3 to 0.5 ns after PRE_B fell, and the precharge ended while they still moved. The edge also went
  through a latch of 0.5 um devices and three-high NOR stacks.
- **Fix:** a decision now raises both halves of one side by 0.32 V while a pair of common-mode units falls by
  0.16 V on both sides, so no half of one side has to fall and return. Every switched plate returns straight from
  PRE_B, an 8 um PMOS joins the top plates during precharge, and the selection settles before a NOR latch that
  falls one gate after EDGE. Memory is 0.1 mV at tt and ss_cold, and the step settles 0.9 ns after EDGE at
  ss_cold. These scratch runs reassembled benches/steps.sp outside the project.

Unequal DAC steps
-----------------

- **Failed:** measured directly, the first circuit's steps were 332 mV at CS(2) and 324.5 mV at CS(3) to CS(6)
  at tt, 2.3 % apart. CS(3) and CS(4) were equal, so most of the 9 % in the review came from the staircase fit.
- **Cause:** the fixed capacitors did not account for the amplifiers' loads, and amp_lin's level-shift node loads
  CS(2) through a switch whose resistance follows the corner.
- **Fix:** every switched capacitor is one 16 fF unit (res_dac1's 1 % smaller), with no fixed capacitor, and
  res_dac carries a replica of amp_lin's level-shift input load. With the amplifiers of that time the steps were
  0.13, 0.17 and 0.07 % apart at tt, ss_cold and ff_hot.

DAC steps after the amplifier rework
------------------------------------

- **Failed:** with the reworked amplifiers the steps were 1.43, 3.34 and 1.85 % apart at tt, ss_cold and ff_hot
  (``signoff sim signoff/decisionpipe.toml steps --corner C`` at commit f4dad47).
- **Cause:** three things. The bench integrated the plain amplifiers 1.2 ns, which now drops their plates 0.62 V
  at tt, so CS(4) to CS(6) sat 0.23 V below CS(2) and CS(3), and a step grows 0.6 % for 0.1 V of plate voltage
  at tt. res_dac's level-shift replica still copied the earlier amp_lin. CS(2) carries amp_lin's smaller input
  pair, which the old 1 % smaller units of res_dac1 had only made up against the old replica.
- **Fix:** the plain amplifiers integrate 0.82 ns in the bench, which puts every top plate within 30 mV of the
  others. The replica is an exact copy of amp_lin's level shift, plate driver included. res_dac1 has the same
  17 fF units as res_dac (3.31 um, for a 314 mV step at tt) and a 1.75 um NMOS gate on each top plate for amp's
  larger pair. The steps are now 0.08, 0.12 and 0.09 % apart (same command at commit edbde44), and the bench
  prints dac_memory_k_mv, at most 0.31 mV.
- **Failed next:** in conversion the plain amplifiers drop about 80 mV more than amp_lin at gain 2, and at ss_cold
  a step moved 1.8 % for 0.1 V of plate common mode, most of it through amp_lin's 0.5 um level-shift switches,
  which are nearly off there, so the plate saw more or less of the 12 fF behind them. At the conversion common
  modes the steps were 0.42, 0.85 and 0.28 % apart at tt, ss_cold and ff_hot (scratch first cycle of the steps
  deck with the plain amplifiers integrating 0.95 ns).
- **Fix:** the level-shift switches are 2 um, in amp_lin and in res_dac's replica, and the units 3.45 um (18 fF)
  to keep the step near 314 mV. At the conversion common modes the steps are now 0.13, 0.29 and 0.08 % apart
  (same scratch deck), and the steps bench gives 0.07, 0.09 and 0.24 % (``signoff sim
  signoff/decisionpipe.toml steps --corner C`` at commit dd152ab). Stage one's deviation at tt fell from 3.01 to
  0.86 mV, while the auxiliary pair's smallest margin went from -27 to -142 mV at tt (``signoff sim
  signoff/decisionpipe.toml linearity --corner tt`` on the level-shift change alone). The sampler's test level now
  gives 0.973 of D1 at tt and must be retuned for the calibration engine.

Single-sided test level and slow input short
--------------------------------------------

- **Failed:** the test step moved the input common mode by 84 mV, and the sampler's short (one 1 um NMOS at
  0.87 V) never settled within the run at tt.
- **Fix:** one side rises and the other falls by 80 mV, POL swapping them, so the common mode moves by at most
  2 mV. The shorts are transmission gates, with time constants of 0.15, 0.19 and 0.11 ns (sampler) and at most
  0.10, 0.13 and 0.08 ns (residue DACs) at tt, ss_cold and ff_hot. About 35 fF of CS(1) is an NMOS gate, so that
  the sampler's test level follows D1 over the cmim corners (ratio 1.003, 0.993 and 1.003).

Device voltages
---------------

- **Failed:** the top plates reach 1.419 V at ff_hot from clock feedthrough when the precharge releases, and the
  sampler's boost PMOS XGTP and XGTN had their gates on PHB, 0 V while tracking, so they saw 2.10 V gate to source
  at ff_hot. XTN1 saw 1.61 V drain to source at ff_hot and XSH4 1.53 V at ss_cold_high.
- **Rating:** the kit's process specification gives 1.65 V gate to source for the thin-oxide devices, and its lv
  MOS model notes give 1.5 V drain to source. The amplifier's idle cascode sees the whole plate voltage, so the
  plates keep 81 mV below 1.5 V.
- **Fix:** the boost PMOS gate is a node that a PMOS pulls to VDD in hold and two NMOS join to the bottom plate,
  that is to the input, while tracking, as in the classic bootstrapped switch. Larger recharge PMOS (3 um) and
  cascodes (3 um) stop the bottom plate dipping 0.23 V below VSS as tracking starts and keep the cascode under
  1.5 V at the sampling edge. CLKSN sits at the foot of the test NAND3 stacks. The worst device voltage is now
  1.435 V at ff_hot and 1.470 V at ss_cold_high (scratch transient of the sampler with its loads on 50 ohm
  sources, slow and near-Nyquist full-scale inputs, TEST in both polarities and one ZERO cycle).
- **Moved:** the test step fell 0.45 % at tt, and the test common-mode shift at ss_cold rose from 2.6 to 4.9 mV
  (``signoff sim signoff/decisionpipe.toml steps --corner C``).

Trim search diverging at ss_cold
--------------------------------

- **Failed:** in the CI run of commit 7fe7cb3 the three-round search put stage three at gain code 0 at ss_cold,
  where its gain is 1.46: residue_gain read 26.8 % there (0.26 % at tt, 3.47 % at ff_hot). Its checks had given
  2.110 at code 176 and 2.058 at code 170, 0.02 V apart in input common mode.
- **Cause:** the last secant ran through two codes only six apart, after each had been moved to the new common
  mode with a gain slope extrapolated from probes at 0.75 and 0.81 V. The corrected gains came out nearly equal,
  so the slope was near zero and the target lay far beyond both codes, at the end of the trim.
- **Still open:** the secant must be kept to a positive slope near the proportional one, and the step it takes
  bounded, or the search must trim each stage at the common mode that the trimmed stage before it gives.

Stage fixtures at a loose time-step tolerance
---------------------------------------------

- **Failed:** at ff_hot the stage-by-stage search saw stage three's gain move 4 % over five codes and fall back
  (1.933 at code 92, 2.036 at 105, 1.957 at 100), where Tamp moves 0.3 % a code. The deck of the check at code 100,
  run again by hand, gave 1.994.
- **Cause:** signoff's configuration set xtrtol to 20 for every deck, so that align under d_cosim would not cut
  the whole converter's trtol to 1. The stage fixtures and the linearity bench feed their staircase through an
  XSPICE file source, so they ran at trtol 20 too, not at the trtol of 1 at which their reltol of 1e-3 had been
  checked against 1e-4. Scratch runs of that deck (stage three, code 100, ff_hot):

  =========================== ========== ============ =========
  tolerances                   gain       residues     CPU s
  =========================== ========== ============ =========
  reltol 1e-3, trtol 20        1.9584     up to 10 mV  about 55
  reltol 1e-3, trtol 7         1.9849     up to 3 mV   80
  reltol 1e-3, trtol 1         1.9944     0.1 mV       118
  reltol 1e-4, trtol 7         1.9944     reference    143
  =========================== ========== ============ =========

- **Fix:** the configuration no longer sets xtrtol. The whole-converter decks set it to their own trtol in their
  control section, and the fixture and linearity decks set it to 1. A fixture run costs about twice as much.

Whole converter frozen at ss_cold
---------------------------------

- **Failed:** the ramp at ss_cold missed 58 codes and stepped back once (CI run of commit 7fe7cb3). Its codes held
  for 15 to 17 samples at a time (10, 21, 53, 42), so the decisions changed only now and then.
- **Cause, in part:** the same search left stage three at gain code 0, and on the extracted comparator the output
  latch keeps its decision for inputs up to 20 mV from the threshold at ss_cold. The stage fixtures run on bench
  clocks placed as clkgen gives them at tt, so the residue bench cannot show what the real clocks and the longer
  Tamp (up to 1.5 ns at the codes in use) do at ss_cold.
- **Failed again** with the bounded secant (stage three at code 156): 50 missing codes, 5 backward steps, the
  codes held for about 60 samples in each segment (``signoff sim signoff/decisionpipe.toml ramp --corner ss_cold``
  at commit 2387187, 65 CPU minutes).
- **Cause:** the precharge of CS(2) is lost. A 60 ns scratch run of the first segment with the node voltages saved
  shows, from the CLK edge: PB falls 0.20 ns after it, PA rises 0.51 ns after it (a non-overlap of 0.31 ns against
  the plan's 0.1 ns), CLKA rises 0.16 ns after START, and stage two's Tamp is 1.51 ns at code 231, which its gain
  needs at ss_cold. tamp releases PRE_B when its START falls, so CS(2) is precharged for about 0.06 ns (CLKA2
  falls at 6.17 ns, PB at 6.23 ns). CS(2) then runs down by about 0.25 V a period, stage one's residue collapses to
  zero after four periods and every later decision repeats. The DAC edge also comes only 0.59 ns after PA there,
  where the drawn comparator needs about 0.8 ns to take 1 mV.
- **Fix:** tamp holds PRE_B from the end of its CLKA until the phase of the stage before rises, through a new
  RELEASE port, and clkgen's DAC edges come later at the slow corner. The timing bench (clkgen and the tamps of
  stages four and five with their loads, gain codes 0, 128, 192, 231 and 255) gives:

  =============================== ============= ============= =============
  figure, ns                       tt            ss_cold       ff_hot
  =============================== ============= ============= =============
  precharge window at code 231     0.675         0.384         0.727
  shortest window (code 255)       0.614         0.330         0.662
  release before the next CLKA     0.050         0.077         0.040
  CLKA fall to PRE_B fall          0.019-0.021   0.024-0.027   0.016-0.019
  PRE6B window                     1.383         0.930         1.453
  PRE6B release before CLKA5       0.308         0.474         0.229
  EDGEA after PA                   0.485         0.853         0.473
  EDGEB after PB                   0.503         0.905         0.457
  =============================== ============= ============= =============

  (``signoff sim signoff/decisionpipe.toml timing --corner C`` at commit 985d7fd, 27 to 30 CPU seconds a corner).
  On the cells before the change the same deck gave windows of 0.450 and 0.569 ns at code 231 at tt and ff_hot,
  and at ss_cold no PRE_B pulse reached half VDD at codes 231 and 255, nor on phase A at 192. A scratch 10 ns run
  of the whole converter with every gain code at 231 gives stage two, whose amp_lin loads CLKXB and so starts CLKA
  later, a window of 0.372 ns and a release 98 ps ahead of CLKA1 at ss_cold and 47 ps at ff_hot, with the DAC
  edges 0.884 and 0.939 ns after their phases at ss_cold. The ramp at ss_cold no longer freezes: 19 missing codes
  and one backward step, against 56 and 4, and none of either at tt (``DECISIONPIPE_WORKERS=3 signoff sim
  signoff/decisionpipe.toml ramp --corner C`` at commit 985d7fd, 38 and 40 CPU minutes). The codes now follow
  the ramp. They run from 4 to 57 and miss 8, 16, 30 to 32, 47, 48, 55 and 56, where the stage gains fall short:
  the search left stage two at gain code 255, the end of its trim, with its input common mode at 0.76 V.
- **Failed next:** at code 255 the window at ss_cold was 0.33 ns in the bench, and stage two's was 12 ps shorter
  than the bench's at code 231, so codes above about 240 left less than the 0.35 ns of the plan.
- **Fix:** tamp's ramp current is 8.8 times its replica, not 8. Tamp at code 255 is 1.475 ns at ss_cold against
  1.555 ns, and the shortest window over every code is 0.398, 0.696 and 0.755 ns at ss_cold, tt and ff_hot
  (``signoff sim signoff/decisionpipe.toml timing --corner C`` at commit 51bf458). Around code 128 the trim now
  reaches -25.3 / +28.5 %, -21.4 / +24.4 % and -27.9 / +31.4 % at tt, ss_cold and ff_hot, with a largest step of
  0.28, 0.25 and 0.30 % and none backward (scratch Tamp sweeps). The precharge_window row holds the shortest window
  at 0.35 ns at every corner.

Precharge lost where START ends the integration
-----------------------------------------------

- **Failed:** the first latch set PRE_B from START and the trip, as the old NAND did. At ss_cold no PRE_B fell on
  phase A at gain codes 192 and above, nor on phase B at 231 and above (scratch runs of the timing bench on that
  version of the cell).
- **Cause:** at ss_cold a phase stays high only about 1.6 ns and CLKA rises 0.18 ns into it, so at the upper codes
  START falls before the trip has raised DLY, and the set condition never holds.
- **Fix:** RAN is set while CLKA is high and PRE_B falls from CLKXB, which rises whichever of the two ends CLKA.

PRE_B far behind CLKA
---------------------

- **Failed:** with PRE_B pulled down by an inverted copy of CLKA, it fell 136 ps after CLKA at tt, against 15 to 45
  ps, and still 76 ps once the stack was reordered (scratch runs of the timing bench).
- **Cause:** two more gates after CLKA, and the PRE_B fall coupled through the stack's gate into RAN, which a weak
  keeper left sagging to 0.8 V.
- **Fix:** the stack is driven from CLKXB, with RAN at its foot. PRE_B and CLKA then leave CLKXB together, and PRE_B
  trails by its three times larger load: 16 to 27 ps over the corners.

Release no earlier than the next CLKA
-------------------------------------

- **Failed:** a release through the clear of RAN, and then one through a 2 um inverter, came 1 to 17 ps ahead of
  the next CLKA at tt and 1 to 14 ps at ff_hot (scratch runs of the timing bench).
- **Cause:** RELEASE and the next START are the same slow phase edge (about 80 ps from 20 to 80 %), both paths are
  two gates long, and the clear NMOS fought RAN's keeper.
- **Fix:** an 8 um NMOS inverter, which switches early on the slow edge, drives the 16 um release PMOS and opens the
  stack at once, and RAN clears on its own. The margin is 40, 50 and 77 ps at ff_hot, tt and ss_cold. Margin and
  window share what the 2 ns between the phases leaves after Tamp, and a gate's delay at ss_cold is about twice that
  at ff_hot, so 10 ps more margin at ff_hot would have cost the window about 20 ps at ss_cold.

Whole converter without an operating point on the new tamp
----------------------------------------------------------

- **Failed:** a 10 ns scratch run of the whole converter at ss_cold stopped with "Transient op failed, timestep too
  small" after gmin and source stepping, on the tamp with RAN set only from CLKXB. The cells before the change ran.
- **Cause:** at the operating point phase B is high and CLKA of the phase-B tamps is already low, so neither the set
  nor the clear of RAN is on and its latch has two solutions.
- **Fix:** a weak long PMOS sets RAN while START is high. It outweighs the keeper, so RAN has one solution, but it
  is far too slow to set RAN in the tens of ps before CLKXB falls when START rises.

Phases 2.0 ns apart one way only
--------------------------------

- **Failed:** PB rose 1.964, 1.973 and 1.978 ns after PA at ss_cold, tt and ff_hot (scratch runs of the timing
  bench), which the precharge windows of the phase-A stages lose in full.
- **Cause:** the rising edge of PB waits for one gate fewer than that of PA.
- **Fix:** the PA_LATE pull-up is 1.9 um against 3.5 um for PB_LATE, which puts the phases 1.996 to 2.000 ns apart
  both ways.

DAC edge that tracks the comparator
-----------------------------------

- **Failed:** a first latch in clkgen, tipped by a 4.7 % larger load and a 3 % wider NMOS, moved its decision at
  ss_cold from 0.56 to 0.74 ns when these went to 1.9 and 1 % (scratch runs of the timing bench). Device
  mismatch, not the design, would have set that time, and a latch tipped back to balance would hold the edge
  indefinitely. A tail fed only through a PMOS diode gave no decision within the phase at ss_cold.
- **Cause:** with a small imbalance the decision time is mostly regeneration from it. With a large one the latch
  decides early and the ratio of ss_cold to tt fell to 1.7, against about 1.8 that the edge needs.
- **Fix:** the NMOS on the falling side is 30 % wider, the main tail's gate is charged through a PMOS diode, so its
  current follows VDD - Vtn - |Vtp|, and a 0.22 um plain tail bounds the time at ss_cold. The latch decides 0.28,
  0.64 and 0.14 ns after its phase at tt, ss_cold and ff_hot, and the edge is the later of it and the long-NMOS
  delay. A first version fed the diode straight from VDD and drew current through it while the phase was low; a
  PMOS switch on the phase now feeds it.
- **Still open:** the latch has not been run with the kit's mismatch models.

Comparator loads in the timing bench
------------------------------------

- **Failed:** with the six comparators as kit gates of their input sizes plus the whole extracted wiring of CLKC and
  EDGE, the timing bench put the DAC edges 4 to 20 ps later than the same bench with extracted comparators, and with
  the extracted comparators it cost 75 CPU seconds at tt (scratch runs).
- **Cause:** the extracted couplings to nodes that move with the input do not load it in full, and the latch gates'
  channels are off while their sources sit low.
- **Fix:** clock inputs are gate devices alone, and the latch gates have source and drain on VSS with 4 fF of wiring
  a comparator. A scratch deck that drives two extracted comparators and the kit devices from equal inverters puts
  them within 1 ps on the clock and 6 ps on the edge at every corner. Against scratch 10 ns runs of the whole
  converter at commit 985d7fd with every gain code at 231, the bench's edges are within 5 ps at tt and ff_hot and
  31 to 34 ps early at ss_cold, and its windows at code 231 within 8 ps of those of the plain amplifier stages. Its
  margins are those of the plain amplifier stages, 10 to 20 ps below the amp_lin stages'.

amp_lin drawn, not yet merged
-----------------------------

- **Done:** amp_lin is redrawn at its present schematic with single-finger devices outside the two
  common-centroid pairs, DRC and LVS clean, 528 um2, 30 extracted devices (branch allay,
  ``signoff run signoff/amp_lin.toml --only drc,lvs,pex,lock``). A spare OUTN wire balances the output wiring to
  7.71 and 7.28 fF; without it OUTP carried 2.8 fF more, about 9 trim steps of offset. The linearity bench now
  reads the auxiliary margin from the tail node and two kit probe devices of the auxiliary pair's size, because
  extraction renames and splits the pair; on the schematic it reads the same -129.3 mV as the device vectors.
- **Failed:** with the extracted amp_lin in the main configuration, the steps bench gives D1, D2 and D3 at 292, 307
  and 313 mV at tt, 7.2 % apart (``signoff sim signoff/decisionpipe.toml steps --corner tt`` with the merge), and
  the gain codes climb to 223, 241 and 168 at tt, ss_cold and ff_hot (linearity bench on the extracted cell).
  Stage one's deviation rose from 0.63 to 1.89 mV at tt, and is 3.48 and 2.67 mV at ss_cold and ff_hot.
- **Cause:** the drawn wiring adds about 8 fF on each output (2 fF was estimated) and 8 fF on each level-shift
  gate, which CS(2) sees through the switches. CS(2) carries both (amplifier one's outputs and amplifier two's
  inputs), CS(3) only the outputs of amplifier two, and res_dac's replica neither. The gate wiring also divides
  the level shift, by a hand estimate from about 0.46 V to 0.34 V.
- **Still open:** the merge waits for res_dac1 to be drawn too; then the units, res_dac1's make-up gate and
  res_dac's replica must be retuned to the drawn loads, the amplifiers' gain at mid code brought back near 2, and
  the shift capacitors placed nearer the pair row.

res_dac1 drawn, not yet merged
------------------------------

- **Done:** res_dac1 is redrawn at its present schematic, DRC and LVS clean, 6544 um2, 111 transistors and 19
  cap_cmim extracted (branch rdlay, ``signoff run signoff/res_dac1.toml --only drc,lvs``). The twelve units sit
  in a 4 by 3 common-centroid array between dummy rows, with mirrored top-plate wiring (19.0 and 17.3 fF).
- **Failed:** with 3.45 um units D1 came out 7.1 % low, and with 3.83 um units it matches D2 at tt (311.7 against
  312.8 mV) but is 144 mV at ss_cold (``signoff sim signoff/decisionpipe.toml steps --corner C`` with res_dac1
  keyed). The residue bench gives 5.5 % for stage one at tt, its gain trim at code 255
  (``signoff sim signoff/res_dac1.toml residue --corner tt``).
- **Cause:** the drawn wiring puts 25 fF on EN, 33 fF on ENB and PRE and 23 to 38 fF on each bottom plate, where
  the schematic had about 2 fF or none. At ss_cold EN reaches 0.6 V only 0.4 ns after the edge and the bottom
  plates reach 0.35 to 0.39 V of 0.8 V when the step is read. Larger units restore the step at tt but lower the
  stage's gain.
- **Second drawing** (branch rdlay, which also carries the drawn amp_lin, commit a511530): the logic in four row
  pairs with the plate drivers right under the array and the top-plate devices over it, every device one finger
  (109 transistors, 19 cap_cmim), the enable latch and plate drivers sized for the drawn loads, the make-up gates
  dropped, units of 3.9 um. EN, ENB and PRE came down to 15, 12 and 20 fF, the bottom plates to 19 to 29 fF and
  the top plates to 16 and 14 fF. D1 lies within 0.11 % of D3 at every corner (313.09 / 322.40 / 301.07 against
  313.14 / 322.60 / 300.73 mV at tt / ss_cold / ff_hot, ``signoff sim signoff/decisionpipe.toml steps --corner
  tt,ss_cold,ff_hot``) and the plates settle 0.58 ns after the edge at ss_cold. DRC 0, LVS match.
- **Failed:** ``signoff sim signoff/res_dac1.toml residue --corner tt`` on the second drawing gave
  gain_error_1_pct 10.93, stage one's gain 1.781 at code 255, the end of its trim (23.4 CPU minutes).
- **Cause:** with D1 held to D3 the units grow with every other load on CS(2), and the integrating amplifier's
  gain falls with the total. The drawn amp_lin adds about 14 fF to each plate (6.4 fF on its input wiring, 7.7 fF
  on its output wiring); once the units are retuned, each fF on a top plate costs about 1 % of stage one's gain.
  Even without any wiring on res_dac1's plates the unit would be 3.6 to 3.65 um.
- **Still open:** stage one needs about 12 % more gain at code 255: more transconductance in amp_lin, a longer
  reach of its gain trim, or less wiring and smaller top-plate switches on CS(2).

Plain amplifier tail in triode at ss_cold
-----------------------------------------

- **Failed:** stages three to five move their gain by 12.2 % per 0.1 V of input common mode at ss_cold, with a
  common-mode gain of -1.10 (``signoff sim signoff/decisionpipe.toml residue --corner ss_cold`` at commit 2387187).
- **Cause:** the tail gate on VREFP needs about 0.3 V of drain voltage before its current stops following it, and
  the pair's Vgs plus the 55 to 95 mV across the degeneration leave about 0.1 V at 0.8 V of input. A DC sweep of
  the cell alone gives a tail current that rises 3.6 % per 10 mV of input common mode at 0.8 V (scratch).
- **Tried, not kept** (branch amp2): the degeneration between the two sources, so that it carries no common-mode
  current, and a tail for each source mirrored from a diode fed from VDD through 68 kohm, with a MOS capacitor on
  the mirror gate against the kick of each integration. The gain slope fell to 1.1 % per 0.1 V at ss_cold, but the
  common-mode gain stayed at -0.83 to -0.90 there, the gain slope rose to -5.0 % per 0.1 V at ff_hot, stage three's
  deviation grew by 3 to 29 % over the corners, and the mirror draws about 10 uA from VDD in every amplifier, a bias
  current that the dynamic converter otherwise does without. These runs were made before the fixtures' tolerance
  was corrected (see "Stage fixtures at a loose time-step tolerance").
- **Still open:** listed under common_mode_gain.

Attempts on rows still missed
-----------------------------

Each attempt is a change of the circuit or of the trim search aimed at the row, with the run that judged it.

- **residue_gain.** Attempt 1: stage fixtures with a cubic term in every fit, gains chained from stage one up, two
  checks and a secant correction, residue DACs of equal units, and the amplifiers reworked. Result: 2.18 % at tt,
  5.91 % at ss_cold and 5.97 % at ff_hot (``signoff sim signoff/decisionpipe.toml residue --corner C`` at commit
  3bc018c). The extremes fail because the gain trim cannot reach 2 there; at tt the search leaves stage two 2.7 %
  from its target, because its gain moves 12 % per 0.1 V of input common mode and the chain moves that common
  mode after stage two was checked.
  Attempt 2: tamp tracks the amplifiers' tail current, so every gain code lies inside the trim, and the search
  runs three rounds of checks with the output common mode on the secant too. Result at ff_hot: 3.47 %, stage two at
  1.931 (``signoff sim signoff/decisionpipe.toml residue --corner ff_hot`` at commit 7618b46 with the three rounds,
  before the level-shift change); with two rounds and the common mode proportional to Tamp it was 5.00 %. Stage
  one settles to 0.23 %, but each round moves the common mode of the next stage, whose output common mode moves
  up to 2.2 times its input's at ff_hot, and whose gain moves 4 to 14 % per 0.1 V. The probes sit at 0.95 and
  1.04 V there while the chain puts stages two to five between 0.82 and 0.98 V, so the gain slope is extrapolated.
  In the CI run of commit 7fe7cb3: 0.26 % at tt, 26.8 % at ss_cold (stage three driven to code 0, see "Trim
  search diverging at ss_cold") and 3.47 % at ff_hot. Attempt 3 must bound the search's secant and lower the
  amplifiers' common-mode gain (the architecture's 0.7), or trim each stage at the common mode that the trimmed
  stage before it really gives, as the calibration engine will.
  Attempt 3: the search goes stage by stage from stage one up, each stage checked and corrected (at most three
  checks) at the common mode that the trimmed stage before it gives, towards gain 2, with the secant kept near the
  proportional slope, and the fixtures at trtol 1 (see "Stage fixtures at a loose time-step tolerance"). Met:
  0.16, 0.20 and 0.25 % at tt, ss_cold and ff_hot (``signoff sim signoff/decisionpipe.toml residue --corner C``
  at commit c05c2fb, 34.5 to 35.0 CPU minutes a corner, and the same in the CI run of commit 5af7c60). With the
  secant bound alone and the loose fixtures it had read 1.57 % at ss_cold and 1.90 % at ff_hot (commit 2387187),
  and stage by stage with the loose fixtures 0.51 and 2.08 % (commit 95fe9e2).
  The search then ended in the whole converter, and the amplifiers grew 1.3 times, so that stage two reaches
  gain 2 at ss_cold within its precharge (see "Stage two short of gain 2 in the converter at ss_cold"); the CI
  run of commit 7d91536 met the row at every corner. Attempt 4: 16 um output switches, DAC units of 3.65 to
  3.85 um for the full scale, and the power of Tamp in the converter rounds. Result at ss_cold: 1.13 % with
  3.45 um units (stage one swinging), 1.33 % with 3.65 um and 9.5 % with 3.85 um (stage two short, see
  "Converter short of full scale"); 0.14 % at tt and 0.37 % at ff_hot with 3.45 um (``signoff sim
  signoff/decisionpipe.toml residue --corner C`` on the cells of commits 4fbd635 and 55f15b5).
  Attempt 5: 12 um precharge devices, so that CS(k) settles within its window at ss_cold, DAC units of 3.8 um,
  and the offset codes of the converter rounds moved by the slope between rounds (see "Precharge of CS(k) cut
  short at ss_cold"). Met: 0.47, 0.86 and 0.42 % at tt, ss_cold and ff_hot, every converter gain within 0.86 %
  (``DECISIONPIPE_WORKERS=2 signoff sim signoff/decisionpipe.toml residue --corner C`` on the cells of commit
  2720afe, 37 to 58 CPU minutes a corner, and the same in the CI run of that commit). Without the offset slope
  the same cells gave 0.69 % at ss_cold.
- **amp_linearity.** Attempt 1: amp_lin reworked for a 0.40 V drop and residue DACs without memory. Result:
  9.43 mV at ss_cold (stage one at the end of its gain trim, gain 1.94), 3.01 mV at tt and 1.04 mV at ff_hot
  (the clean-clone CI run of commit 41ffdd4). Attempt 2: tracking tamp and 2 um level-shift switches. Met:
  0.71, 3.21 and 2.02 mV at tt, ss_cold and ff_hot (``signoff run signoff/decisionpipe.toml`` at commit d60d51b,
  stopped after its linearity runs), and 1.89, 3.48 and 2.67 mV with amp_lin drawn and extracted (branch allay,
  ``signoff sim signoff/amp_lin.toml linearity --corner C``). The 1.3 times wider amplifiers lost it again,
  7.70 mV at ss_cold (CI run of commit 7d91536). Attempt 3: 16 um output switches. Met: 1.28, 4.72 and
  1.93 mV at tt, ss_cold and ff_hot (``signoff sim signoff/decisionpipe.toml linearity --corner C`` with 3.85 um
  DAC units), see "Linearity lost with the wider amplifiers".
- **ramp_missing_codes.** Attempt 1: the trim search of this round with align as logic, the amplifier and residue
  DAC rework. Result: no missing code at tt, 6 at ss_cold and 1 at ff_hot, and no backward step at any corner
  (the clean-clone CI run of commit 41ffdd4). Before the rework the ramp missed 2 codes at tt
  (``signoff sim signoff/decisionpipe.toml ramp --corner tt`` at commit fb5fc3e). The extremes miss because the
  gain trim cannot reach 2 there. Attempt 2: tracking tamp, DAC steps retuned, three-round search. Result: none at
  tt, 58 at ss_cold and 1 at ff_hot, and one backward step at ss_cold (CI run of commit 7fe7cb3), see "Whole
  converter frozen at ss_cold". Attempt 3: the search's secant bounded near the proportional slope, so that no
  stage is driven to the end of its trim. Result: 50 missing codes and 5 backward steps at ss_cold
  (``signoff sim signoff/decisionpipe.toml ramp --corner ss_cold`` at commit 2387187, stage three at code 156),
  which showed that the freeze comes from the lost precharge of CS(2), not from the search. With the search stage
  by stage on accurate fixtures, the clean-clone CI run of commit 5af7c60 gave none at tt and ff_hot and 56 at
  ss_cold. Attempt 4: tamp holds each precharge until the phase of the stage before rises, and the DAC edges
  come about 0.85 ns after their phase at ss_cold (see "Whole converter frozen at ss_cold"). Result: none at
  tt and 19 at ss_cold, where the converter no longer freezes and stage two ends at the top of its gain trim
  (``DECISIONPIPE_WORKERS=3 signoff sim signoff/decisionpipe.toml ramp --corner C`` at commit 985d7fd); not yet run
  at ff_hot. Attempt 5: the amplifiers 1.3 times wider and the search settled in the whole converter. Result:
  none at tt and ff_hot and 6 at ss_cold (CI run of commit 7d91536). Attempt 6: 16 um output switches and DAC
  units of 3.75 um. Result: none at tt and ff_hot and 8 at ss_cold, codes 0 to 2, 31, 32 and 61 to 63 (CI run of
  commit b378e36). Attempt 7: 12 um precharge devices, 3.8 um units and one bridge threshold for align as logic.
  Result: none at tt and ff_hot and 5 at ss_cold, codes 0, 1, 32, 62 and 63, the best so far (CI run of commit
  2720afe). The ramp from -0.33 to +0.33 V gives codes 2 to 61 only there, so the converter's full scale at
  ss_cold lies beyond the ramp; stage one's DAC step in conversion is 322 mV there, 311 mV at tt and 297 mV at
  ff_hot (residue bench, same run).
- **ramp_monotonic.** Attempt 1: the circuit of attempt 2 above. Result: one backward step at ss_cold, none at tt
  and ff_hot (CI run of commit 7fe7cb3), in the frozen ss_cold ramp. The runs before it had no backward step at
  any corner. Attempt 2: the search changes of attempt 3 above. Result: 5 backward steps at ss_cold with the
  bounded secant alone (same run), and 4 at ss_cold, none at tt and ff_hot, in the CI run of commit 5af7c60.
  Attempt 3: the timing rework of ramp_missing_codes' attempt 4. Result: one backward step at ss_cold and none at
  tt (same runs). With attempt 5 of ramp_missing_codes the row was met at every corner (CI run of commit
  7d91536), and with attempt 6 it read one backward step at tt (CI run of commit b378e36): one code 3 among 7s and
  8s, stage four's bit, the pattern of the double clock in "Phases clocked twice through the logic's bridge".
  Attempt 4: that bridge mended. Met at every corner (CI run of commit 2720afe).

Fixture gains against the converter
-----------------------------------

- **Failed:** at tt the stage-by-stage search put every stage within 0.16 % of gain 2 in its fixture, but at its
  codes (TG 181, 187, 146, 153, 148) the whole converter gave 0.71, 0.45, 1.29, 1.16 and 0.45 % (scratch
  transient of the pipeline at commit bfccbf5, 32 held levels over +-0.31 V, reltol 1e-3, trtol 1, each gain the
  best line through G v + c v^3 with one DAC step). At ss_cold the same search left the converter frozen: CS(2)
  fell to a common mode near 0 V within one period and stages two and three took one decision on every sample.
- **Cause:** a fixture holds one input common mode a level and loads CS(k) from a bench switch, while in
  conversion each stage's input common mode moves with the signal by 80 to 130 mV, CS(k) is precharged by tamp k
  at its own code on clkgen's edges, and the next stage runs at its trimmed code. Stage two's gain moves 13 % per
  0.1 V of input common mode at tt, and a fit without that term leaves 15 mV rms on its residue.
- **Fix:** the search ends in the whole converter. Each round runs the pipeline on 32 held levels (four 8-sample
  segments side by side), fits all five stages at once and corrects each gain code on Tamp, with the common mode
  that the corrected stage before it passes on, until every stage lies within 0.25 % or three rounds are spent.
  The comparators are then trimmed again at the converter's common modes. At tt the rounds gave 1.20, 0.63 and
  0.12 % as the worst stage (``signoff sim signoff/decisionpipe.toml residue --corner tt`` at commit 2e33d9e, 44
  CPU minutes for the whole bench against 14 before). The residue bench reports these converter gains, a row a
  stage, and the fixtures' figures beside them.

Whole converter at trtol 20
---------------------------

- **Failed:** the pipeline at reltol 1e-3 and trtol 20, as the ramp and the sine run, put stage gains 0.30, 1.44,
  0.21, 2.40 and 0.79 % from 2 where trtol 1 gave 0.71, 0.45, 1.29, 1.16 and 0.45 % (the scratch runs above, same
  codes and levels). trtol 3 gave the trtol-1 gains within 0.1 % for 75 % of the cost (708 against 941 CPU s).
- **Cause:** at trtol 20 the time step during each integration is set by the 50 ps print step rather than by the
  truncation error, and the integrated charge is off by up to 10 mV, as in the fixtures.
- **Fix, partial:** the converter rounds of the search run at trtol 3. The ramp and the sine still run at trtol
  20, so their transfer carries gain errors of this size (V8, still open).

Converter read halfway through an integration
---------------------------------------------

- **Failed:** with clkgen's later DAC edges the first converter rounds at ss_cold showed stage gains of -96 % and
  an undecided comparator (``signoff sim signoff/decisionpipe.toml residue --corner ss_cold`` at commit b34c555
  after the timing merge).
- **Cause:** the rounds read stage k's input a fixed 0.1 ns after the clock edge of its phase, and its decision
  1.6 ns after it, as the fixtures do on their tt clocks. At ss_cold PA rises 0.58 ns after CLK and a 1.5 ns
  integration ends 2.3 ns after it, so CS(2) was read while amplifier one still drove it.
- **Fix:** each input is read 20 ps before its own phase rises on the pipeline's PA or PB, after the amplifier
  before it has stopped and before its comparator kicks it back, and each decision 0.1 ns before the next phase
  rises.

Stage two short of gain 2 in the converter at ss_cold
-----------------------------------------------------

- **Failed:** in the whole converter at ss_cold no gain code brought stage two near 2. Codes up to 144 left it at
  1.62 to 1.72, and from 176 on CS(2) fell to a common mode of 0 to 0.56 V and the converter froze (scratch runs
  of adc_top on a staircase of held inputs over +-0.3 V, on the cells before commit af4dc07). Stage five stopped
  converting at TG5 = 144. The residue bench read 0.20 % at the same corner, because each fixture loads CS(k)
  from a bench switch, with the next tamp at code 128 on tt clocks.
- **Cause:** the precharge of CS(k) starts when CLKAk falls and ends with its phase, so a longer Tamp leaves less
  of it. At ss_cold CLKA2 fell 0.38, 0.19 and 0.11 ns before PB at TG2 = 128, 200 and 231, and CS(2) started
  amplifier one's phase at 1.13, 0.98 and 0.24 V. A higher code lowered stage two's own input common mode and
  with it its gain, by about 13 % per 0.1 V.
- **Fix:** tamp holds the precharge until the phase of the stage before rises (see "Whole converter frozen at
  ss_cold"), and every amplifier is 1.3 times wider at the same overdrive and gm*R (pair, tail, degeneration,
  auxiliary pair and shift capacitors, commit af4dc07), so that gain 2 comes at a shorter Tamp. tamp's ramp
  current is 8.8 times its replica, which keeps a 0.35 ns window at code 255. The trim search ends in the whole
  converter: each round takes every stage's gain at its mean input common mode, with its common-mode slope and
  common-mode gain fitted in the same round, and corrects the codes of the stages that are more than 0.5 % out.
  The residue bench reports these converter gains as rows converter_gain_1 to 5, and the timing bench holds the
  shortest window as the precharge_window row. In the CI run of commit 7d91536 residue_gain, every converter
  gain row and precharge_window passed at tt, ss_cold and ff_hot.

Linearity lost with the wider amplifiers
----------------------------------------

- **Failed:** after the scale-up amp_linearity read 7.70 mV at ss_cold (3.91 to 7.70 mV over the corners), and
  the sine at tt gave 30.55 dB against 33.67 dB before (CI run of commit 7d91536). The SNDR had another cause,
  see "Converter short of full scale".
- **Cause:** the 6 um output switches carried 1.3 times the current, so their larger Vgs pulled the input
  device's drain down into triode at full scale. The residue error stays under 1 mV up to 280 mV of input at tt
  and then falls by 2 to 3 mV within the last 40 mV, a hard limit rather than a smooth cubic.
- **Fix:** the output switches are 16 um in two fingers, with the inner diffusion on the input device's drain,
  so that the input drain keeps the junction of a single 8 um finger, and tamp's CLKA driver grows with them
  (6.5 and 13 um), so that PRE_B still falls 24 to 36 ps after CLKA. Stage one's deviation is 1.93, 4.63 and
  2.48 mV at tt, ss_cold and ff_hot (``signoff sim signoff/decisionpipe.toml linearity --corner C`` on the cells
  of commit 4fbd635, about 12 CPU minutes a corner), and the shortest precharge window 0.364 ns at ss_cold.
- **Tried:** 12 um in two fingers with the outer diffusions on the input drain gave 2.68, 5.78 and 3.27 mV, and
  16 um the same way 4.79 mV at ss_cold. 20 um in four fingers gave 4.47 mV at ss_cold, but its load left the
  shortest window at 0.352 ns there (scratch copies of the project through the same benches).

Converter short of full scale
-----------------------------

- **Failed:** with the output switches mended the sine at tt still gave 30.70 dB (``signoff sim
  signoff/decisionpipe.toml sine --corner tt`` at commit 4fbd635, 76 CPU minutes). The codes clip at 0 and 63,
  and a sine fitted to them runs from -1.0 to 64.5 codes with 0.68 LSB rms of error.
- **Cause:** the DAC step, and with it the converter's input range, fell to 293 mV at tt in the steps bench and
  290 mV in conversion (residue bench), because the 1.3 times wider amplifiers and their 16 um output switches
  added gate and junction load to every CS(k). The 0.31 V sine then overdrives the converter by about 7 %.
- **Tried:** units of 3.65 and 3.85 um against 3.45 um, in every stage. The steps came to 307.5 and 320.8 mV at
  tt, within 0.04 % of each other (``signoff sim signoff/decisionpipe.toml steps --corner tt``), and the sine to
  31.98 and 33.27 dB (the sine bench at tt, 71 and 78 CPU minutes). But at ss_cold stage two then ended 1.33 and
  9.5 % short of gain 2 in the converter (the residue bench), because its longer integration shortens the
  precharge of the larger CS(2), whose common mode fell to 0.73 V with 3.85 um units.
- **Fix, partial:** the units are 3.75 um, for a step of 314.3 mV at tt, between the two. residue_gain at ss_cold
  is listed, and the drawn sampler's test step, which did not grow with the units, too.

Stage one swinging about gain 2 in the converter rounds
-------------------------------------------------------

- **Failed:** at ss_cold the converter rounds left stage one at -1.43, +1.16, -1.13 and +1.23 % from gain 2 in
  rounds one to four, and residue_gain read 1.13 % (``signoff sim signoff/decisionpipe.toml residue --corner
  ss_cold`` at commit 4fbd635). At tt stage one crept from +1.01 to +0.51 and +0.09 %.
- **Cause:** each round took every gain as proportional to Tamp, but stage one's gain moved about twice as much as
  Tamp at ss_cold and about half as much at tt. Why the power differs between the corners has not been analysed.
- **Fix:** from the second round on, each stage's gain is taken as the power of Tamp that its last two rounds
  show, with the earlier gain moved to the present input common mode, within 0.5 to 2.5, where its code moved by
  at least 1 % of Tamp.
- **Failed again:** with the 12 um precharge devices stage one still went -0.52, +0.88, -0.52 and +0.44 % from
  gain 2 at ss_cold in rounds one to four, while its offset code went 20, 37, 26 and 34 (``DECISIONPIPE_WORKERS=3
  signoff sim signoff/decisionpipe.toml residue --corner ss_cold`` on the cells of commit 2720afe, without the fix
  below).
- **Cause:** in conversion stage one's offset moved 0.44 mV an offset code at ss_cold, against 0.25 mV in its
  fixture's probe, so each round's offset correction overshot by 1.7 times. The offset trim loads one output, and
  four rounds of that run fit a gain change of about 0.05 % an offset code beside a gain close to proportional to
  Tamp (power 0.9), which the power of the last two rounds had taken as Tamp's. The probe's own segment with the trim
  moved showed under 0.02 % a code; why the fixture and the converter differ is not known.
- **Fix:** where two rounds used different offset codes, the next offset code follows the slope between them, if
  that slope lies within a factor of two of the fixture's. Stage one's offset then ended at 0.24 mV and its gain
  at -0.27 and -0.19 % in rounds three and four at ss_cold, and at +0.03 % in round four at tt (the residue runs
  of attempt 5 of residue_gain).

Precharge of CS(k) cut short at ss_cold
---------------------------------------

- **Failed:** at ss_cold the converter rounds raised stage two's gain code to 233 and then 255, and its gain stayed
  3.5 to 4.3 % short of 2 while its input common mode fell from 0.779 to 0.735 V (CI run of commit b378e36,
  residue bench; converter_gain_2 3.51 %).
- **Cause:** amplifier one's 6 um precharge devices charge CS(2) with a time constant of about 0.12 ns at ss_cold,
  and at code 255 PRE_B is low for only 0.36 ns, from 37 ps after CLKA2 falls (which the end of PB cuts short) to
  0.1 ns after PA rises. 0.15 ns after PA rose, CS(2) had reached 1.03 to 1.04 V in round four against 1.10 to
  1.11 V in round one, so a higher code lowered stage two's own input common mode, and with it its gain, by about
  as much as it added (the round decks of that run, and a 14 ns copy of round four's deck with CLKA1, CLKA2 and
  PREB2 saved).
- **Fix:** the precharge devices of amp_lin and amp are 12 um in two fingers, with the inner diffusion on the
  output, so that the output carries about the junction of the 6 um device; tamp's PRE_B stack, release device
  and release inverter are 1.5 times wider for the doubled gate load. In the same 14 ns copy stage two's input
  common mode in the second sample rose from 0.765 to 0.833 V: CS(2) now settles within the window, and the
  wider device's overlap lifts it about 40 mV above VDD as PRE_B releases (16 um gave 0.850 V). The overlap and
  junction took 1 % off the DAC step (311.0 mV at tt with 3.75 um units), so the units are 3.8 um, for 314.3 mV
  (``signoff sim signoff/decisionpipe.toml steps --corner tt``). The shortest precharge window is 0.376 ns at
  ss_cold, 0.499 ns at the crossed corners, and the release margin at least 58 ps (the timing bench at each
  corner). The release lifts the top plates to 1.446 V at ff_hot_wcs, under the 1.5 V of "Device voltages",
  against 1.43 V before (``signoff sim benches/extra.toml steps --corner ff_hot_wcs``). residue_gain then read
  0.47, 0.86 and 0.42 % and the sine 33.52 dB at tt, with 2.70 mW against 2.57 mW before (CI run of commit
  2720afe).

Decision of the stage before taken as gain at ss_cold
-----------------------------------------------------

- **Failed:** at ss_cold the converter check fitted V(k+1) = G V + b V (cm - mean cm) + c V^3 - s D + O with no
  term in the decision of the stage before, and so read converter_gain_5 at 0.855 % with stage five at gain code
  157 (CI run of commit 2720afe). With that term fitted, the same search on the same cells ended with stage five
  at code 141, and the fitted error with the sign of the decision before was -5.2, -15.6, -3.8 and -10.6 mV at the
  outputs of stages two to five (``DECISIONPIPE_WORKERS=4 signoff sim signoff/decisionpipe.toml residue --corner
  ss_cold`` on the cells of commit e9e76a8 with the new fit). On 32 levels an unfitted error of that kind is partly
  taken as gain.
- **Cause:** two effects, each with the sign of the decision before. In conversion at ss_cold EDGEB rises 0.97 ns
  into its phase, the DAC's enable latch took 0.3 ns more to raise EN into the NAND gates, and the 6 um driver
  PMOS, with 0.8 V of gate drive, raised its half over 0.5 ns, so the halves were still moving when the next
  phase rose. And VREFP - VREFN, drawn on by every stage's steps and returns through the bench's 10 ohm sources,
  sat about 20 mV low at the phase edge and recovered during the next amplifier's integration, which moved the
  input that amplifier integrated away from the held value. These scratch runs ran the pipeline at ss_cold at the
  codes above on 12 held levels at 10 ps steps, and fitted two figures at each stage input against the decision
  before, beside the held value and the stage's own decision: the move over the last 100 ps before the read, and
  the mean over the first 0.6 ns of the stage's phase less the held value. On the old cells they were -5.6, -16.7,
  -4.9, -10.4 and -5.5 mV and -2.3, -5.1, -1.8, -4.0 and -2.0 mV at stages two to six. With the halves made
  faster alone the first fell to 0.8 to 2.2 mV and the second stayed at 3.1 to 3.9 mV, and in the converter the
  fitted term did not fall (-6.7, -12.2, -6.7 and -10.8 mV in round one of the residue bench at ss_cold, against
  -4.8, -14.0, -3.6 and -10.0 mV on the old cells). With ideal references both stayed under 0.6 mV.
- **Fix:** the conversion fit carries a term in the decision of the stage before wherever the other columns do not
  hold it, and the residue bench prints that term (settling_error_k_mv) and the rms that the fit leaves
  (fit_residual_k_mv). In res_dac and res_dac1 the enable latch's PMOS stack is 6 um, the NAND gates' NMOS 2 um and
  their release PMOS 4 um, the driver PMOS 16 um, the rest NMOS 3 um, the returns 6 um and the common-mode units'
  stack 1.4 um: in the step bench's first cycle at ss_cold the step settles within 0.5 mV 0.55 ns after EDGE,
  against 0.9 ns before (scratch copies of benches/steps.sp at 5 ps steps). Each DAC also holds a 19 pF gate
  capacitor between VREFP and VREFN beside its 0.5 pF cap_cmim. In the scratch runs both figures then lay within
  0.7 mV at every stage input; with the capacitor and the old halves the move over the last 100 ps still reached
  11.5 mV at stage three, and with 10 pF a DAC the mean reached 0.8 mV. In the first converter round at ss_cold
  the fitted term was then -1.6, -2.1, -1.7 and -1.2 mV at the outputs of stages two to five, with 0.6 to 0.8 mV
  rms left by the fit (the characterisation of ``DECISIONPIPE_WORKERS=4 signoff sim signoff/decisionpipe.toml ramp
  --corner ss_cold`` on these cells), and stage one's deviation in its fixture 4.26 mV at ss_cold, against 4.62 mV
  (``DECISIONPIPE_WORKERS=2 signoff sim signoff/decisionpipe.toml linearity --corner ss_cold``).

CI past its two hours
---------------------

- **Failed:** the clean-clone CI run of commit 9871669 did not finish within the 7,200 s that CI is given. When it
  was stopped its command benches had taken 971 CPU minutes (``python3 -m decisionpipe.cost`` on its run folder),
  and the ramps at tt and ss_cold, the sine and the residue runs at tt and ss_cold were still running; the whole
  CI run of commit 2720afe had taken 649 CPU minutes.
- **Cause:** the trim search. Every bench run that needs trims (the ramp and the residue bench at three corners,
  the sine in two configurations) runs it in full, and in the tt ramp 107 of its 142 CPU minutes went to four
  converter rounds of four 8-level segments at trtol 3, about 6.5 CPU minutes a segment. The same decks also cost
  more on this machine (8 cores of a 2.0 GHz Xeon): the linearity bench, whose code had not changed, took 21.7 to 24.8
  CPU minutes a corner against 11.4 to 12.3 in the CI run of commit 2720afe. The present DACs add to it: the first converter segment
  of the tt ramp took 373 CPU s on an idle machine, 365 s without the 19 pF reference decoupling and 315 s with
  the DACs of commit e9e76a8 (scratch copies of that run's deck). Looser tolerances were tried on the same segment
  and not taken: vntol 1e-5, abstol 1e-10 and chgtol 1e-13 halved its cost but moved the stage gains by up to
  0.65 %, about as much as trtol 20 does.
- **Fix:** each converter round runs 16 held levels in one segment, 88 ns of simulation against 208 ns, at trtol 7,
  which on that segment moved each stage's transfer by at most 0.18 % in gain against trtol 3 for 79 % of its
  cost; at most three rounds run, and the round whose worst stage lies nearest gain 2 is kept. Each stage is
  checked once in its fixture and corrected once from that check, and the probes and checks run at trtol 3 in
  place of 1 (gains within 0.35 %, for 74 to 79 % of the CPU time). The order of the benches in
  signoff/decisionpipe.toml does not set the order in which signoff starts their runs: with the residue bench
  moved before the linearity bench, the CI run of commit 590c30a again started the three ramps, the sine, the
  three linearity runs and the first comparator seed first. The residue bench then took 33.0,
  28.1 and 28.5 CPU minutes at tt, ss_cold and ff_hot, against 117.6, 104.5 and 96.6, and read residue_gain at
  0.658, 0.489 and 0.499 % (``DECISIONPIPE_WORKERS=4 signoff sim signoff/decisionpipe.toml residue --corner C``
  at commit 590c30a). At tt stage one still swings about gain 2 from round to round (+1.00, +0.66, -0.72 %), so
  the second round is kept there.
  In the clean-clone CI run of commit 590c30a the whole ``.ci/run`` took 93.4 minutes of wall time and 690 CPU
  minutes under ``/usr/bin/time``, and the search 35.7 to 41.8 CPU minutes a run on the loaded machine.

Power over 3 mW at tt
---------------------

- **Failed:** the sine bench read 3.0022 mW at tt against power_tt's 3 mW (CI run of commit 590c30a): 2.741 mW
  from VDD and 0.262 mW from the references. The CI run of commit 2720afe read 2.7032 mW.
- **Cause:** the faster DAC halves of commit e978f2a. In the whole adc_top on a sine at 31/64 of the sample rate, at
  fixed codes, the DACs of that commit drew 3.018 mW, the same DACs without their 19 pF gate capacitor 3.008 mW, and
  the DACs before it 2.709 mW, so the decoupling costs nothing that shows (figures from a filed report, not run
  again here). A scratch copy of benches/steps.sp with each DAC on ammeters of its own gave the charge that res_dac
  draws from VDD in one subtraction cycle at tt: 437 fC, against 292 fC before commit e978f2a. Putting one group
  back at a time took off 47 fC for the driver PMOS and rest NMOS, 34 fC for the NAND gates, 34 fC for the enable
  latch, 25 fC for the returns and 5 fC for the common-mode stack. It is charge switched on VDD in every cycle, on
  EN, PRE and the driver gates of the selected halves. In the same bench at ss_cold (5 ps steps) the 16 um drivers
  bought little: the step settled within 1 mV 0.78 ns after EDGE, and 0.79 ns with the earlier 6 um drivers, 3 um
  returns and 0.7 um common-mode stack and the latch and NAND gates unchanged.
- **Fix:** the halves are sized for a 13 um driver PMOS, with 2.5 um rest NMOS, 5 um returns, an enable latch of
  1.5 um, 4 um and 4 um, and a 1 um common-mode stack, and the NAND gates keep 2 um NMOS and 4 um release PMOS.
  Per subtraction cycle at tt res_dac draws 393 fC from VDD, and at ss_cold its step settles within 1 mV 0.70 ns
  and within 0.3 mV 0.88 ns after EDGE, against 0.78 and 0.88 ns for the cells of commit 9871669. The sine bench
  reads 2.9079 mW at tt (2.670 mW from VDD and 0.238 mW from the references) with SNDR at 33.561 dB
  (``DECISIONPIPE_WORKERS=4 signoff sim signoff/decisionpipe.toml sine --corner tt``), and the ramp gives no
  missing code at tt and ff_hot, 5 at ss_cold, and no step backward at any corner (the same command with ``ramp
  --corner C``). These runs shared the machine with each other. The clean-clone CI run of commit dae575f gave the
  same power, SNDR and codes, and residue_gain at 0.658, 0.278 and 0.466 % at tt, ss_cold and ff_hot. Three
  sizings were run:

  - A 10 um driver with 2 um rest NMOS, 4 um returns, NAND gates of 1.5 um and 3 um and the same latch and
    common-mode stack read 2.8217 mW at tt (2.611 mW from VDD and 0.211 mW from the references) with SNDR at
    33.301 dB, and residue_gain at 0.608, 0.398 and 0.377 % at tt, ss_cold and ff_hot, against 0.658, 0.489 and
    0.499 %. At ss_cold its ramp gave one step against the ramp's direction (codes 53, 55, 54 at sample 213),
    which ramp_monotonic does not allow and which the CI run of commit 590c30a did not give. Comparator five had
    -1 mV at its input in that conversion and its outputs stayed between the levels for about 1.4 ns after EDGEA,
    DAC five began to move with both decisions half high, and comparator six read CS(6) before the step had
    settled. The same segment with the cells of commit 9871669 at the same codes put 16 mV at comparator five and
    gave 54. It was not kept.
  - The 13 um driver above, kept. At ss_cold its ramp gave 5 missing codes and no step backward.
  - The 16 um driver and NAND gates of commit 9871669 with 3 um release PMOS, 5 um returns and the latch and
    common-mode stack above drew 396 fC a cycle and its ramp at ss_cold also gave 5 missing codes and no step
    backward. It saves less than the 13 um driver, so it was not kept.

  A one-bit stage has no room for a late decision. Any sizing moves the levels that reach each comparator, and a
  conversion that puts about 1 mV at a comparator's input at ss_cold can still cost a code; no figure here
  bounds how often.

Stage one's deviation in conversion at ss_cold
----------------------------------------------

- **Failed:** the documents said that in the whole converter at ss_cold the schematic stage one gave 4.73 mV against
  amp_linearity's 5 mV. That figure came from the last converter round of an earlier search (32 levels over ±0.31 V,
  CI run of commit 9871669). On the cells of commit 9871669, at the codes that the search gave at ss_cold there (TG
  156, 205, 135, 141, 138; TA 28, 31, 31, 31, 29; TC -2, -1, -2, -1, -2, -1), with stage one's residue fitted
  against its held input with one slope, one step and one offset as the linearity bench fits it, the deviation is
  5.9 mV over ±0.32 V (84 held levels), 5.7 mV over ±0.31 V and 5.4 mV over ±0.30 V.
- **Cause:** the search's converter rounds hold 16 levels, which reach only -0.29 to +0.27 V at stage one's
  input. Fitted the same way, those rounds give 4.3 to 4.6 mV, in line with 4.8 mV over ±0.28 V on the 84 levels,
  so the shorter span kept the figure under the limit.
- **Fix:** the README and the design review state that stage one missed the limit in conversion at ss_cold over
  ±0.32 V on those cells. The row binds for the extracted amplifier, which stays listed (layout_amp_lin); none of
  these figures were run again here, nor on the DAC halves of commit b7ff2b8.
