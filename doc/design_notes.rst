Design notes
============

Every failure met while the first circuit was built, with its cause and its fix. Figures name the scratch run
that showed them; none of those runs is part of CI.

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
