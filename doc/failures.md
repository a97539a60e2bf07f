# Design failures

Each entry is a failure met while the lane was built, with its cause and the fix that was taken.
Figures are from schematic simulations at the corner named.

## Equaliser

- **Code 0 still boosted 2.4 to 4.4 dB a stage.** Quad base current through 1.3 kohm DAC loads cut the
  control swing to ±86 mV, so alpha stayed at 0.035. Fix: 2.2 kohm loads give ±190 mV.
- **DAC swing collapsed at ss_hot.** Cascodes 2 um wide pulled their sources to 78 mV and starved the
  unit sources, so the code-0 cascade boost reached 11.7 dB. Fix: 20 um cascodes.
- **Direct path peaked.** The wide sg13_hv tail capacitance sat on the degenerated emitters. Fix: denser
  tail units (6 um for each 50 uA instead of 10 um).
- **Stage 2 and 3 compression margin 2.5 to 2.8 dB** with 240 ohm loads. Fix: 320 ohm loads with the
  degeneration scaled to match.
- **Stage 2 at code 31 had 0.66 dB of compression margin at ff_cold.** An rsil DC degeneration against
  rppd loads moved the ctle gain by 2 dB over corners. Fix: the DC degeneration is rppd, rsil stays in
  series with the cmim only, and stages 2 and 3 get a 0 dB ctle while stage 1 keeps its -6 dB one.
- **Headroom operating point failed at ss_cold** with ideal voltage sources on the HBT bases. Fix: 50 ohm
  source resistors in the bench, as the previous stage gives.
- **The SPICE level's title line broke the include.** signoff pastes included files inline, so a bare
  title is a syntax error there. Fix: the title is a comment line.
- **Stage 2 boosted 6.99 dB at code 31 at the crossed corner `rc_fast_q_slow`** (resistors and capacitors
  at bcs, HBTs and MOS slow, 125 C, 2.375 V), against its 7.5 dB share of the cascade budget (8.07 dB at
  ss_hot). The loads and the DC degeneration are rppd and scale together, while the emitter resistance
  of the 1 mA pair at 125 C and the zero capacitor's reactance at 5 GHz (about 100 ohm at 350 fF, more at
  cap bcs) do not, so low resistors cut the high-frequency gain more than the DC gain. A 541 fF zero capacitor instead of 350 fF gave 7.51 dB, and 20 ohm instead
  of 25 ohm in series with it 7.08 dB. Not fixed: the cascade gives 21.7 dB there against its 20 dB aim
  and the 18 dB row, and stage 1 gives 9.27 dB against its 7.5 dB (open item `eq_boost_crossed`).

## Bias

- **A CTAT resistor across the beta multiplier's diode made the current more PTAT**, because it shifts the
  density ratio inside the loop. Fix: a separate Vgs-over-R loop, added in the output mirror.
- **The start-up latched a wrong state at ss_cold (199 uA).** An NMOS start-up sensing a weak-inversion
  gate near 0.2 V stayed half on. Fix: sense a PMOS copy of the loop current against a weak pull-down,
  with a PMOS kick.
- **en edges put 1.39 V across sg13_lv devices.** A long pull-down gated by en coupled the edges into the
  start nodes. Fix: a small en switch in series with an always-on long device.
- **A node between two off devices reached 4 V in the vdd_lv ramp.** It had no capacitance, a numerical
  artefact. Fix: a 2 fF wire load.
- **The lv mirror sink went into triode at ss_cold (0.19 V drain)** and lost 4%. Fix: a 100u/0.5u
  sg13_hv cascode and an 8u/4u lv mirror.
- **The PMOS gates rose 35 mV above vdd_lv** through the large Cgd of the 8x NMOS when the start-up
  kicked. Fix: 1 pF cap_cmim from the PMOS gate line to vdd_lv.
- **en pushed its inverse 31 mV below vee.** Fix: 24 fF cap_cmim on that node.
- **The reference took 130 to 290 ns to start** (en_on_delay_ns 213 at tt, 276 at ss_hot; 189 ns after a 2 ns
  power-up at tt), where the lane needs every output within 5% some 20 ns after power-up or en. A 0.5u/0.5u kick
  charged several pF of 2 um NMOS gates, the 1 pF cap_cmim slowed the PMOS gate line, and 100 uA slewed the 40
  outputs' 3.5 pF gate line. Fix: 0.5 um loop devices (16 x MN1 at 17 uA), start-ups that kick until an NMOS copy
  of the loop current catches up with a PMOS copy, a second en inverter, a replica cascode under the lv mirror,
  8u/0.4u outputs and a 400 uA reference branch. en_on_delay_ns 15.0 (tt) to 18.2 (ss_hot), power_up_settle_ns
  8.1 (tt) to 10.4 (ss_cold). Cost: overhead_ma 0.55 against 0.21 at tt, and an output's mismatch sigma 4.0%
  against 1.1% (tt, 20 samples), mostly from the 0.5u/0.5u lv mirror.
- **Without the 1 pF cap, the en edge pushed cgate 70 mV above vdd_lv at ff_cold** (1.34 V across MPC3), from
  MECG's fast gate and MNC2's Cgd as the CTAT kick raised cdrain. Fix: MECG 1u wide on the slow en, MNC2 5u wide;
  lv_max_en_toggle_v 1.29 at ff_cold.

## Slicer and clock

- **The mismatch operating point failed in 28 of 30 samples** (HBT latches, NaN in the self-heating
  limiter). Fix: `.nodeset` on the bias inputs and the latch outputs in the bench.
- **Four input devices a side gave 59 fF of tracking input capacitance** by Miller effect, so a 300 ohm
  source reached 7 of 20 mV at the sampling instant. Fix: six base-emitter-shorted neutralisation copies
  a side, 19 fF.
- **A systematic -1.5 mV offset with no mismatch.** The operating point was taken with full-swing data,
  which heated one side of the input pair (thermal time constant 4.9 ns). Fix: data at 0 V differential
  at t = 0.
- **Memory of 7.5 mV at tt and 11.9 mV at ss_hot** when sampling at the source-bit centre, from the obuf
  pole. Fix: the clock sits 20 ps later, at the eye centre at the slicer input.
- **The transient stalled at the first clock edge in 1 of 30 samples.** Fix: gear integration and a
  2 ps step limit in the slicer bench.
- **Tail NMOS at 4/1 um needed 0.6 V.** Fix: 20/0.5 um with 4 fingers for each 100 uA, 0.25 to 0.3 V.
- **The mismatch operating point failed again, at ss_hot sample 18**, after the divider load's mirrors were
  shortened, with the divider's outputs started at their balanced level. Fix: `.nodeset` puts the divider
  load in a legal state (latch a holding `qip` high, latch b tracking it) in `slicer` and `slicer_offset`.
  All 30 samples then run; sample 6 still makes 3 wrong decisions of 6 at 20 mV, its offset (the budget
  row stands open).
- **Memory of 6.4 mV at tt and 11 mV at ss_hot with no mismatch** (first attempt: eight input and
  eight latch instances a side, twelve neutralisation devices, a 1.6 mA master with 200 ohm loads,
  obuf at 137 ohm; `slicer_offset` rewritten to drive the slicers through obuf, 100 ps bits, each slicer
  mid-bit). The slicer input held under 0.7 mV of the previous decision at the sampling instant, but
  the master's outputs, loaded by 36 collectors and bases a side, recovered from the last decision with
  a 36 ps time constant over the 100 ps of track, and still held 24 mV of it when the clock latched
  (about 2Vt e^(-t/tau) at the input, whatever the current). Second attempt: 2.6 mA into 120 ohm,
  memory 0.75 mV at tt and 3.5 mV at ss_hot. Fix: 3.2 mA into 100 ohm (320 mV swing), the clock
  transistors at Nx=2: memory 0.25 mV at tt and 2.0 mV at ss_hot with no mismatch.
- **The detector's low-pass input held 2.4 mV of the previous bits at the slicer input** (tt, no
  mismatch): with two equal full-swing bits before a test, `pwrdet`'s 4 kohm `lf` path on obuf's
  output shifted the slicer input by -2.2 and +2.6 mV at the sampling instant, against +-0.7 mV with
  the detector removed, and the bisection read it as 3 mV of slicer memory. This is the eye's
  baseline wander (design review 20), not the slicer's: the benches now put the opposite full-swing
  bit of the other slicer ahead of each test's previous decision, so the two bits before a test
  average to zero; the lane and the model carry the wander.
- **The operating point of the benches with obuf, limamp and pwrdet failed** (NaN at the first
  iteration): first at tt and ss_hot in every run until the bias inputs of swing_dac and pwrdet were
  preset, then at tt until `rshunt=1e12`, then in 3 of 30 mismatch samples at ss_hot (3, 15, 24) from
  swing_dac's PMOS mirror. Fix: the limiter's last tail takes swing_dac's code-0 current from a plain
  20 uA source in the slicer benches; all three samples then converge. Then tt sample 4 failed
  (singular matrix in the demux stand-in on the slicer under test): the ck180 slicer's latches had no
  preset. Fix: the ck180 slicer's latch nodes are preset like the slicer under test's; sample 4 and
  ss_hot samples 3 and 15 then converge.
- **The operating point of `slicer` failed in 4 of 30 samples at ff_cold** (4, 7, 24, 28), with the
  bias presets, `rshunt`, the plain iswing source and both slicers' latch presets in place. In all
  four the first analysis, the DC sweep that measures obuf's gain and offset, got NaN in an HBT thermal
  node at the first iteration (the clock buffer's tail went NaN), then gmin, source stepping and the
  transient fallback failed, "trouble with xclk.xqp" (the clock buffer's off transistor). A plain `op`
  failed the same way, and a DC sweep run after a good transient operating point converged to a false
  state (obuf's outputs at 0.59 V). The transient's own operating point converged by source stepping in
  every one of the four. Dropping the latch presets or presetting only the clock buffer's tail fixed
  sample 4 only. Fix: obuf's gain and offset are read at t = 0 of two one-step transients, at 0 and
  +10 mV, and the clock buffer's tail is preset one Vbe under the high clock input, in `slicer` and
  `slicer_offset` alike.
- **obuf's offset correction failed in 2 of 30 samples at tt**: operating points taken at +-10 mV
  after `alterparam` returned a gain of 0 (sample 10) or failed in the transient's own operating point
  (sample 19, which still printed 0 errors because its loop ran on missing vectors). Fix: gain and
  offset from one DC sweep off the operating point, and the correction stepped in by a source after
  t = 0, so the transient starts from the operating point that the sweep found.

- **With two eight-instance slicers on obuf the model's front-end operating point failed at ff_cold**
  ("AC operating point failed", NaN in every node), and the slicer was withdrawn for a while. Cause, found
  on the AC deck cut to one operating point at ff_cold (5 minutes a failure, seconds a success): the
  held halves of the slicers. With the bench clock held, slicer 0's slave and slicer 1's master hold,
  and the common emitter of each one's off data pair (`sdata`, `mdata`) has no DC path but junction
  leakage, which at -40 C is far below gmin's 1 pA. The HBT thermal nodes went NaN at the first
  iteration, and gmin stepping, source stepping and the transient fallback all failed. Either slicer
  alone, both slicers with their masters tracking, both without the adaptation blocks, and self-heating
  off in the slave's data pair alone all converged; both masters holding failed. Tried and failed:
  nodesets of every node from an operating point without self-heating, nodesets of the held latches in
  a decided state, a 1 uA current deciding each held latch, more gmin and source steps, `itl1=1000`,
  `pivtol`, `pivrel`, KLU, `abstol`/`vntol`, and the neutralisation as two Nx=6 devices a side.
  Self-heating off in both slicers converged at ff_cold (with twelve neutralisation devices a side) but
  failed at tt (with two Nx=6). Fix: `rshunt=1e9` in the
  model's front-end decks, 1 nS from every node to ground (`1e10` failed at a second code, `1e8` moved
  the slicer input by 1.6 mV). With it the front end's operating point converges at ff_cold at every
  code; at tt it moves the slicer input by 0.2 mV and obuf's transfer by under 0.05 dB up to 20 GHz.
  The benches' and the lane's transients do not use it.
- **Twelve neutralisation devices a side were 48 HBTs in the lane's two slicers**, each evaluated at every
  time step. Fix: two Nx=6 devices a side, the same collector-base capacitance (it scales with Nx);
  the neutralisation needs no matching, unlike the input and latch pairs.

- **Offset 4 sigma 10.3 mV at ss_hot against the plan's 10 mV** (bench `slicer_offset`, 30 samples;
  8.3 mV at tt, 7.4 mV at ss_cold, 7.1 mV at ff_cold; memory 3.0 mV or less everywhere), with eight
  separately drawn input and latch instances a side. The plan's estimate from the two pairs alone was
  8.7 mV. Broken down at tt on the deck of bench `slicer_offset` with no mismatch, one device changed at
  a time and the bisection run to 0.03 mV: one of the eight input devices drawn 50 % larger moved the
  offset 2.1 mV (its Vbe alone gives 1.6 mV), one latch device 0.42 mV, one device of the slave's data
  pair 0.34 mV, one load 5 % longer 2.07 mV, one neutralisation device 0.14 mV, a clock follower 0. With
  the kit's 10 % area sigma on every HBT and 0.7 % on each load (100 draws of the rppd, 4 by 1.28 um),
  that is a sigma of 1.70 mV from the input pair, 0.41 mV from the loads, 0.34 mV from the latch and
  0.10 mV from the slave: 7.1 mV 4 sigma against the 8.3 mV that the 30 samples gave. The input pair
  is nine tenths of the variance.
- **Ten input instances a side put the memory over its budget** (third attempt). At ss_hot with no
  mismatch the memory rose from 1.9 mV (eight a side, neutralisation two Nx=6) to 3.2 mV (ten) and
  5.3 mV (twelve): the larger inputs load obuf, and the previous bits' tail still sits at the slicer
  input. More neutralisation brought ten a side back to 2.0 mV (three Nx=8 a side; three Nx=10 gave
  1.95), and eight a side to 0.45 mV (two Nx=9). In 30 samples at ss_hot, ten a side with three Nx=8
  gave an offset 4 sigma of 8.7 mV but memory up to 3.75 mV. Fix: nine a side with two Nx=10 a side
  (1.3 mV of memory at ss_hot with no mismatch): 30 samples at ss_hot give 9.75 mV 4 sigma (sample
  sigma) and memory 0.25 to 2.75 mV, and row `slicer_20mv` has no wrong decision in any of them.
- **The nine-instance slicer with its bleeds failed the lane at ss_hot and ff_cold** (`.ci/run` on a clean
  clone of a452237, commit 6912a7d's cell: nine input instances a side, two Nx=10 neutralisation
  devices a side, 100 kohm bleeds to `vee`). At ss_hot the lane's own front-end AC at its codes (31,
  16, 0, from a fresh start at 31) failed its operating point at all three codes and ngspice exited 1
  after 861 CPU seconds; at ff_cold the lane's transient aborted after 143 CPU seconds. The whole
  32-code chain in Gray order had converged at ss_hot by hand, and the lane had run at ss_cold (0 errors
  in 416 bits). Not mended in the time left: the slicer is back to commit 5fd608b's cell (eight input
  instances a side, neutralisation two Nx=6 a side, no bleeds), so the offset at ss_hot is 10.3 mV
  again and the model's front end is back to the failures of the entries above.
- **One mismatch sample of `slicer_offset` printed a threshold from a failed operating point** (tt,
  sample 29 of 30): the transient operating point at +10 mV failed, obuf's gain read 0, and the
  bisection printed -31.75 mV, the edge of its range, as the offset. Fix: the bench stops with an
  error when obuf's gain reads under 1 (it is 1.6 to 2.1 at every corner). That sample stays unmeasured.
- **The slicer benches could still print figures from a failed run** (design review 47): a
  `slicer_offset` step whose transient stopped was judged on the previous step's plot, `slicer` read its
  decisions with no check, and both loaded each slicer with a stand-in of ideal resistors and current
  sinks for `demux12`. Fix: each transient's last time point is compared with its stop time and each
  measure starts from a sentinel, and a miss stops the bench with an error; each slicer drives a real
  `demux12` on the divider phase that samples it mid-bit, with two pairs like `demux12_slow`'s input on
  each output. With that load tt sample 29 converges, and offset 4 sigma reads 8.4, 10.3, 7.4 and
  7.1 mV (tt, ss_hot, ss_cold, ff_cold, 30 samples each), so ss_hot stays over its 10 mV budget.

- **The lane's energy at tt rose to 12.6 pJ/bit** (CI run of a477f7e; 126.3 mW) against the 12.5 pJ/bit
  that the redraw was to stay under: the eight-instance slicers and obuf at half its former output
  resistance take 9.6 mW more (bench `power`, tt), and the half-current `demux12_slow` and the
  hand-drawn CMOS did not pay all of it back. Open; the specification's 15 pJ/bit is met.
- **The obuf fault patch no longer applied** after obuf was redrawn (CI run of 1d34150, "1 out of 1 hunk
  FAILED"). Fix: the patch lengthens today's loads (w=8u, l=3.97u to 39.7u); it failed its row in the
  CI run of a477f7e.

- **The slicer row's bench with demux12 as each slicer's load lost its operating point in 3 of 120
  runs on the stock ngspice build** (tt sample 5, ss_hot samples 13 and 15, in a clean-clone `.ci/run`
  of commit 302a479), where the session build had run all 120. The landed bench, which loaded obuf
  with a pwrdet, then lost one run at ss_hot (sample 23) with the redrawn pwrdet. Fix for the row: the
  landed bench with obuf loaded by det_sel, as the receiver now places it (`signoff/pending`,
  `slicer_bench`); `slicer_offset` keeps the new drive.
- **The slicer fault went uncaught in CI** (CI run of e5586d3): with the master's latch drawn as one
  device a side (`slicer_latch_m8`), ss_hot sample 10's 1 ps transient that reads obuf's operating
  point failed its first step in the clock buffer, so the row gave no value instead of failing. The
  1 ps run's smallest step lay far under any real time constant. Fix: both benches' operating-point
  transients run to 5 ps; the value is still read at t = 0. On the session's ngspice the row then
  met in all 120 runs unpatched and missed in 8 of 120 with the fault (up to 3 wrong decisions).

## Dividers and demultiplexers

- **The div2 reset switch at 2 um sank only 100 uA**, so the latch kept toggling in reset. Fix: a 20 um
  switch in series with 2.7 kohm rppd.
- **The demux12 operating point failed** (NaN in the HBT thermal node) with an ideal 100 uA source into
  an unbiased diode. Fix: `.nodeset v(ibias)=0.9` in the block benches.
- **The chain bench looped for ever.** A failed `meas` keeps its old value, so a loop stepping from the
  last edge never moved. Fix: a sentinel before each `meas` and loop bounds that leave a later edge.
- **Comparisons in control blocks went wrong silently.** `>` and `<` redirect output there. Fix: `gt` and
  `lt`.
- **The chain bench's operating point failed with the half-current demultiplexer** (`demux_chain`, tt,
  real slicers): NaN in an HBT thermal node, then gmin, source stepping and the transient operating
  point all failed. The same bench with four `demux12` had converged only by true gmin stepping, to the
  balanced solution of every latch. Fix: start values that put every slicer, divider and demultiplexer
  latch in the legal state of the low data and the clock at t = 0, and each bias diode's start value
  at its own level (0.82 V for the four-unit diode of `demux12_slow` and for the slicer's).
- **The chain bench's Vce check named a demultiplexer's outputs as inner nodes** (`xd.q0p`), which are
  its ports and carry the outer net's name, so ngspice refused 96 lines and the figure left out the
  output latches. Fix: the output devices take the stage's output nets.

## CMOS interface

- **The converter's fall took 430 ps against 250 ps rise (72% duty at ff_cold)**, because the amplifier
  swing was not centred on the inverter threshold. Fix: a resistor self-biasing the first inverter.
- **A divider ratio of 0.6 left the tail at 0.14 V at ss_cold.** Fix: ratio 0.65 and a wider tail.
- **A 50 uA tail gave over 400 ps of delay** and no full swing at ss_cold. Fix: 100 uA.
- **A mux-based load in deser14 missed setup by 19 ps at ss_hot.** Fix: clock gates (lgcp) for the shift
  and word registers, +173 ps of slack.
- **The hand-drawn C2MOS flip-flop needed 170 ps of setup for rising data, 64 ps for falling data** (tt,
  the probes of bench `deser`). The local ckb, which closes the master's n-channel path, leads ck by
  one inverter (60 ps), and 0.3 um master n-channel devices took 58 ps to pull the master node down.
  A pass-gate copy of ckb matched to ck cut the skew to 11 ps but slowed clock to output from 52 to
  112 ps, so it was not taken. Fix: 0.5 um master n-channel devices and a 1 um ck inverter: setup
  152 ps at tt and 225 ps at ss_hot, against 536 and 624 ps of arrival margin.
- **A clk_word flip-flop clocked by clk_par lagged clk_par by 139 ps** (tt), where the standard-cell
  divider toggled it on the same clk edge. Fix: its clock is tg_n, a NAND of ckb and the state a=1 b=0,
  so it moves on the clk edge that raises b: clk_word leads clk_par by 62 ps at tt and 95 ps at ss_hot.
- **A toggle flip-flop reset in its slave alone would have started clk_word high** (found reading the
  first drawing). Its clock tg_n stands high through the reset, so the slave is open, and the master
  keeps what it last held, the next state. Fix: the reset holds the master node high as well
  (`dffr_c2mos`, 11 devices), so every counter stage stays low until its first edge after the release.
- **The operating point of bench `deser` failed at ss_cold** (gmin and source stepping, then the
  transient operating point with "timestep too small"), and at tt it fell through to the transient
  operating point. The dynamic nodes of the new flip-flops have no DC path while their clocked stage is
  off. The word check then looped on a failed measure. Fix: the bench takes the lane's `rshunt=1e12`,
  with which dynamic gmin stepping converges at every corner, and the word loop is bounded when its
  measure fails. The lane starts with `uic` and takes no operating point of these cells.
- **The word outputs held 0.24 to 0.33 V and 1.035 V at ss_hot** (bench `deser`, 242 mV from
  mid-supply). The word flip-flop's 0.3 um slave could not settle the 17 fF word wire while load is high
  (400 ps). Fix: a 0.8/1.6 um slave, held levels 475 mV from mid-supply at ss_hot; the word register
  is now clocked inverters of that size (`cinv_c2mos`, below).
- **The clock converter's followers stopped the lane's transient** ("timestep too small" at its HBT).
  At 24 uA into a 60 kohm divider the speed-up capacitor cut them off on every falling edge. Fix: the
  divider is four times lower (95 uA a follower), the ratio and the speed-up capacitor unchanged.
- **The word outputs floated while `load` stayed low.** The word register's clocked inverters had no
  keeper, and `load` stays low through `clkdiv4`'s reset and the bias wait, microseconds. Bench `deser`
  with the reset held 1 us, clock and data running and a standard-cell inverter on each output: the
  outputs came within 128 mV of mid-supply at ss_cold and 163 mV at ff_cold (0.40 and 0.13 uA in the
  four inverters), and at ss_hot they were pushed 153 mV above `vdd_lv`.
  Fix: a weak keeper on each word bit (`keeper`): a smallest sense inverter and a long feedback inverter
  (0.15/0.5 um pmos, 0.15/2 um nmos) that gives 5 to 16 uA against the clocked inverter's 93 to 212 uA,
  so a write leaves q within 31 mV of its rail against it and then turns it over. Held outputs now stay
  within 5.1 mV of their rail at every corner, with under 3 nA in the inverters. It costs 16 transistors
  a deserialiser (74), 10 to 20 ps of word clock to output (673 ps at ss_hot), 4 % of the
  deserialiser's power, and CPU time: nine converters, `clkdiv4` and eight `deser14` (30 ns at tt, the
  lane's options, `uic`, six runs each, one machine) took 12.5 CPU seconds against 10.6, with the same
  time points, and the converters alone 2.9, so `clkdiv4` and the deserialisers cost a quarter more
  (nearly a third more in 10 ns at 3 ps steps, as in the lane: 9.4 against 7.3 s, four runs each). At
  the 76 of 211 s that they took in the lane's first 10 ns, the lane would take 9 to 11 % more (not run).
- **A pass-gate static word latch lost bits at ss_hot.** A pass gate from the master node to x, an
  inverter from x to the output and a weak inverter back (six devices a bit, eight fewer a deserialiser
  than the keeper, and no more CPU time than the clocked inverters) gave 12 errors in 36 bits, 40 ps of
  arrival margin and 2.6 ns of word clock to output (bench `deser`, ss_hot): while `load` is high the
  master must rewrite x against its keeper as well as its own node before the slave reads it. Not taken.

## Front end and channels

- **The pad strap was 3.1 ohm at 4 um width**, because its end resistance dominates, and the input read
  106 ohm. Fix: a 10 um strap (1.3 ohm), the rppd trimmed to 1.61 um and the pad cap to 7.86 um.
- **The channel generator ended the series arm in a 0 ohm resistor.** Fix: the last R-L pair ends on the
  output node.
- **The iFFT known-answer test picked any point of a flat-topped pulse.** Fix: compare the centroid.
- **The return-loss bench found no operating point at ff and 125 C** (crossed corner `ff_hot_lv`, 2.375 V;
  also `ff_cold` moved to 125 C). gmin and source stepping failed with the 1 Gohm shunt that the bench had
  taken for ss_hot. The hv MOS models at ff alone made the difference (mos_tt for the hv devices converged),
  and the same deck with no shunt converged to 17.92 dB, so the circuit had its operating point and the
  solver missed it. Fix: a 1 Tohm shunt, which converges at the four locked corners and the four crossings
  with the locked figures unchanged (15.90 to 18.12 dB), and the row `return_loss_hot_low_supply`, which
  judges every corner again at 125 C and 2.375 V.

## Lane

- **The behavioural stand-in closed the eye at codes 31, 31, 18.** Its first ctle model boosted by 6
  times a stage, so the slicer input swung ±30 V. Fix: 8 dB of boost a stage, as the cells give.
- **Presetting the pads to their common mode at power-up forward-biased stage 1.** The bases sat at
  2.28 V with the emitters at 0 V. Fix: the coupling capacitors' charge rises with the supplies, as a
  source in series at the channel's end.
- **After power-up nothing moved for 160 ns.** The bias reference started in 100 to 250 ns. Presetting
  its nodes with `.ic` stopped the transient at its first point at the slow corners. First fix: the clock
  and the pattern waited 300 ns, which cost most of a run's CPU time. Final fix: a faster start-up in
  the bias block (below).
- **The lane's transient stopped in the dividers** ("timestep too small" 0.2 to 2 ns after the bench clock
  started at 300 ns). The divider reset pulled the first divider's output, and with it the second divider's
  clock followers and tail, down by about 0.3 V, so the second divider's off clock transistor held 1.48 V
  and more (1.68 to 1.71 V in a deck with ideal bias), at and above BVceo. A clock held balanced until the
  bias had started left every latch at its balanced point as well. Fix: `div2` has no reset (the word
  boundary is found by the lane's comparison and, later, by the logic) and the bench clock toggles from
  t = 0. The `divider` bench then runs at every corner with the largest npn13G2 Vce at 1.19 to 1.32 V,
  in the followers of the clock path.
- **No operating point of the whole lane.** With the bias block feeding them, the demultiplexers defeated gmin
  and source stepping in the first lane, and the plan then asked for a DC operating point with the bias running.
  Each part converges alone (front end with bias, clock and dividers in 2 s at tt; the demultiplexers with
  ideal inputs in under 1 s), but only to the balanced solution of every latch, and any `.nodeset` or
  `.ic` that puts the dividers in a legal state makes the first Newton iteration return NaN in every
  node ("the temperature limiting function received NaN"). The smallest deck that shows it is the bias
  block with its forty diode loads beside one `demux12` with DC inputs and ideal bias: each converges
  alone, the two together fail gmin and source stepping. With self-heating off (`selft=0`) the same deck
  converges by source stepping. The demultiplexers, converters and deserialiser together did not
  converge in 300 s even with fixed inputs, and the whole lane with the bias disabled did not converge in
  400 s. Fix: the lane starts from power-up instead, with no latch waiting at its balanced point. The
  supplies ramp over 2 ns, the clock toggles from t = 0, and the bias reference was made to start within
  11 ns. Only the input's common mode, which the board's coupling capacitors hold, comes from an
  operating point of the front end.
- **The deserialiser's standard cells took 82 % of the lane's CPU time.** 10 ns of the whole lane with
  ideal bias took 274 s at tt, and 48 s without the clock divider and deserialiser (about 2,700 PSP
  transistors against about 600 other devices). KLU instead of the default sparse solver took the whole
  lane to 187 s. Fix: the lane runs with KLU. Its operating-point weakness does not matter, because the
  lane takes no operating point of the latches. With reltol 1e-3 instead of 1e-4 the lane ran twice as
  fast but stopped 6 ns into power-up in the second divider at tt and ss_cold ("timestep too small"), so
  the lane keeps 1e-4.
- **The first hand-drawn CMOS part cost a fifth of the standard cells' CPU time, where a lane at a
  third of its cost needs about a sixth.** A scratch deck of the nine converters, `clkdiv4` and eight
  `deser14` (10 ns at tt, the lane's solver options, one machine, runs one after the other) was run
  with both; the converters alone take 6 CPU seconds. First attempt, C2MOS flip-flops for the shift and
  the word register with the load clock gated once in `clkdiv4`, 625 transistors against 2,704: the
  CMOS part took 35 to 38 CPU seconds against 190 when started with `uic` as the lane starts, and 67
  against 173 to 194 with an operating point, which its held nodes push into source stepping (27 s
  against 16 s). Second, word latches on the shift register's outputs (511 transistors), dropped on
  paper: load falls 150 to 200 ps after clk at tt, through the gate and its driver, about when those
  outputs move. Third, taken: the word latches read the shift register's master nodes, which stand
  still from one falling clk edge to the next, so the end of load falls in the middle of that window
  (latch hold margin 125 to 213 ps over the corners); one more clocked inverter makes the master node
  after the last stage. 58 transistors a deserialiser, 529 in all: the CMOS part took 28 to 35 CPU
  seconds with `uic` (15 to 19 %) and 57 with the operating point. Open: the lane has not been rerun.
- **Errors in the first words after the start: the dividers woke 15 ns after the bias.** With the fast
  bias start the lane compared from 24 ns and had 21 to 41 errors in 384 to 416 bits at the four corners,
  all in the first three words, with a 355 to 532 mV slicer-input eye over the same window. A 34 ns run at
  tt that saved the clock path's nodes showed the cause: both dividers and the demultiplexers drew no
  current until about 17 ns (their outputs sat at `vcc`), the dividers left their balanced point at 21 to
  22 ns, and the clock converter's first edge came at 23.2 ns, so the words after the clock divider's reset
  held no data yet. Their current mirrors were built of 2 um long units (w=20u l=2u, 40 um2 of gate a 50 uA
  unit): 1,200 um2 of gate on a divider's `ibias` and 1,680 um2 on a demultiplexer's, some picofarads for
  the bias block's 100 uA to charge. The bias bench had loaded each output with one 20 um2 diode, so its
  settling figures did not show it. A 1.5 % shorter load resistor in `div2`, tried first as a start seed,
  changed nothing, because the dividers had no tail current to regenerate with. Fix: units of the same W/L at 0.5 um (w=5u l=0.5u; 75 and 105 um2 a
  block), and the bias bench now loads every output like the heaviest block input, the slicer's (270 um2):
  every output within 5 % 7.7 to 12.2 ns after the ramp. A six-unit output at 0.6 V gives 4 % less
  than before (285 against 296 uA at tt, an ngspice DC check of one mirror). The lane's power figures
  still rise, because the old window averaged over blocks that were still waking: at ss_hot the `vcc`
  current was 32.5 mA over 24 to 40 ns and 38.8 mA over 40 to 66 ns, and is now 41.2 mA over both.
  The divider bench's largest Vce went from 1.19-1.33 V to 1.19-1.34 V.
- **With the dividers awake early, the lane stopped at tt 12.3 ns in** ("timestep too small" in the clock
  buffer's `xqn`). The same lane without the clock divider and deserialisers ran to 16 ns at all four
  corners, so the stop came from the whole lane's step sequence, and the circuit state at that moment was
  the cause: the slicers had resolved a zero input from their bias start until the pattern, sent from
  10 ns, reached them at 13.1 ns, regenerating from their balanced point every 200 ps. Fix: the pattern
  starts at 2 ns, as the supplies reach their level, so the slicers decide data from the start.

- **The lane cost about 60 % of its old CPU time after the CMOS was redrawn, not a third.** With the
  hand-drawn deserialiser (529 transistors against 2,704) and the half-current second demultiplexers,
  the tt lane took 2,089 CPU seconds for 60 ns, while the old lane's 62 ns ran past 3,000 on the same
  loaded machine. Cut-down decks of the first 10 ns at tt (`uic`, the lane's options) found where the
  time goes: the whole lane 211 s, without `clkdiv4` and the deserialisers 135 s, also without the
  adaptation blocks 123 s, and with ideal bias in place of the bias block 174 s (more Newton iterations
  while ideal currents meet ramping supplies). The CML path and its bias take about two thirds of the
  time, because every device is evaluated at the 3 ps steps that the 5 GHz edges need (3,150 time
  points and 10,600 iterations in 10 ns). Two more attempts failed. A DC operating point of the whole
  lane with `.nodeset` on both dividers fell through dynamic and true gmin stepping after four CPU
  minutes at tt ("the temperature limiting function received NaN"), as the first lane's did. With
  `reltol=1e-3` the tt lane stopped 8.9 ns in ("timestep too small" in the clock converter's `xq2`).
  Kept: the new CMOS, and a start 2 ns shorter (the divider's reset ends at 8 ns, bits are compared
  from 18 ns). The lane's cost stays open in `signoff/pending`.
- **Compared from 12 ns, the tt lane had 13 errors in its first word.** The divider's reset ended at
  8 ns, and the first word after it was still wrong. From 14 ns on it had no error. First fix: bits
  compared from 16 ns. In the CI run of b0ccb78 the ss_cold lane then had 1 error in 416 bits, in its
  first word, where the bias wakes slowest; measured again from 18 ns the same waveform had none
  (tt and ss_hot none from 16 or 18 ns). Fix: bits are compared from 18 ns to the end at 60 ns.
- **Solver options for the lane's cost, which at 60 ns needed about 12 % less CPU at every corner.**
  Cut-down decks of the lane's first 14 ns, run by hand one option at a time: device evaluation takes
  82 % of a run, so the cost follows the Newton iterations, and these are counted, because the CPU
  seconds of one unchanged deck moved by 9 % with the machine's load. Default options: 4,978 time points
  and 17,730 iterations at tt, 5,349 and 24,448 at ff_cold. About 30 % of the time points after 8 ns
  crowd the clock's and the pattern's corners, where each source breakpoint cuts the step to a tenth
  and the order to one. `minbreak=20p`, meant to merge those breakpoints, changed nothing (the same points to
  the last one at tt and ff_cold), and `itl4=25` changed nothing at ff_cold (no point needs 10
  iterations; every rejected point is a truncation-error rejection). `trtol=20` saved 26 % of the
  iterations at tt, but moved the slicer input by up to 7.8 mV and its crossings by 0.9 ps, twice what
  `trtol=14` does; not kept. With `trtol=14 abstol=1e-9 vntol=1e-5`, `chgtol=1e-13` and, instead,
  `abstol=1e-8` each stopped ff_cold 7.06 ns in ("timestep too small" in the clock converter's `xq2`,
  after "the temperature limiting function received NaN"), the device where `reltol=1e-3` stopped tt.
  Around the kept options, `trtol` 12 and 16 and `abstol=3e-9` ran past that point at ff_cold, and so
  did `abstol=1e-8` with the default `trtol`. Kept: `trtol=14 abstol=1e-9 vntol=1e-5`, 13,462 and 19,535
  iterations (0.76 and 0.80), the slicer input within 4.5 mV and 0.5 ps of the default's at tt; ss_hot
  and ss_cold ran the 14 ns too.

- **The lane's model and adaptation runs cost 0.60 to 0.62 of its transient** (bench `lane` at tt)
  against the aim of a third: the block benches that the loop reads (pwrdet 273 and det_trim 91 CPU
  seconds) alone cost more than a third, and the front end's AC at 32 codes 191. Taking the AC a block
  of codes at a time as the logic read them gave the same codes, but once the reach table read stage 3
  at every code it ran all 32 codes in four rounds of AC and Icarus, so the lane went back to one AC at
  every code and one adaptation run. Open (`signoff/pending`, `lane_adaptation_cost`).

## Adaptation blocks

- **An emitter follower ahead of the limiter's last stage put its off side near 1.9 V Vce at -40 C**,
  two Vbe above the emitters. Fix: no followers; the first two stages hang their loads from a common
  resistor, half rsil and half rppd, whose rise with temperature offsets the fall of Vbe, so the last
  stage keeps 1.22 to 1.32 V.
- **The limiter bench's DC sweep, run after its transient, gave a linear transfer.** Fix: the bench runs
  its DC and AC analyses ahead of the transient loop.
- **PRBS7 at 200 mV moved the detector's `lf` output by about 1 mV.** The low-pass alone left the
  rectifier too little signal. Fix: an AC-coupled npn13G2 gain pair (about 3 times) ahead of the `lf`
  followers.
- **A resistor load and a follower at the detector's output spread its no-input level by about 19 mV**
  over mismatch, because the level followed absolute currents. Fix: a reference follower at the same
  current and an hv NMOS pair with a mirror load that compares the filtered node with it, into a
  20k/20k divider.
- **An npn13G2 input pair could not serve the comparator's 1.0 to 1.9 V input range**: at 1.0 V its tail
  had no room (Vbe up to 1.01 V at ss_cold), and at 1.9 V its collectors could not stay out of saturation
  and under 1.4 V Vce. Fix: an sg13_hv NMOS input pair.
- **The comparator's output rang by up to 43 mV** with the default trapezoidal integration. Fix: its bench
  runs with gear.

## Detector trim

- **The selector's gain from its two inputs differed by 0.12 dB (3 sigma) at 5 GHz** (`det_sel`, 30
  samples at tt, sigma 0.041 dB, range -0.105 to +0.059 dB; 0.016 dB sigma at 1 GHz). Each side's a and b
  devices shared an emitter, with the degeneration between the two emitters and a 250 uA tail on each
  (50 um of hv NMOS drain). With the HBT mismatch switched off the sigma fell to 0.0005 dB, so it came
  from the kit's 10% area draw: the unselected input's emitter-base capacitance sits on the shared
  emitter, whose tail capacitance put the degeneration's pole near 5 GHz, and it is a different device
  in each mode. Two separately drawn devices a position cut the 1 GHz sigma to 0.006 dB but raised the
  5 GHz one to 0.096 dB (Nx=2: 0.118 dB), because they double that capacitance. Fix: the degeneration in
  two halves to one common tail, whose capacitance then sits on a node that carries no differential
  signal, and one instance a position: 0.0054 dB sigma at 5 GHz, 0.018 dB at 1 GHz (tt, 30 samples; two
  instances with the common tail gave 0.030 dB at 5 GHz).
- **The selector lost 2.7 dB at 1 GHz into the signal detector** (`det_sel`, tt, 1.2 kohm loads straight
  into `pwrdet`): the detector's input (the 4 kohm `lf` path past its 65 fF, and the high-pass path)
  is about 3.5 kohm differential at 1 GHz and 2.4 kohm at 5 GHz, against 2.4 kohm of loads. Without the
  emitter peaking of the first version it lost 4.9 dB at 5 GHz. First fix: emitter followers on 1.65
  kohm loads, drawn w=8u for 80 uA, which gave 40 uA because the symbol's w is the total width of its
  fingers. With them the limiter's output read 39 mV less through the selector than directly in
  high-pass mode and 13 mV more in `lf` mode (`pwrdet_trim`, tt, no mismatch): the high-pass offset
  alone took 61% of the trim's -64 mV, against about 50 mV of detector mismatch at 3 sigma and 125 C.
  125 uA followers gave -8.6 and +11.5 mV but 0.68 mA. Fix: 100 uA followers (w=20u) and the tail cut
  to 340 uA, 0.590 mA at tt: gain +0.92, +0.28 and -1.07 dB at 100 MHz, 1 GHz and 5 GHz.
- **The followers' collectors at vcc put 1.48 V across the input devices at ss_cold** with 400 mV at
  5 GHz into a (`det_sel`), and the followers themselves near 1.5 V. Fix: the followers' collectors
  hang from 0.35 V of resistor, and the input bases sit 0.2 V under vcc instead of 0.3 V: 1.34 V at
  ss_cold, 0.43 V at least at tt.
- **The bias-off operating point of the selector bench failed in 2 of 30 samples at tt** (NaN at the
  diode-connected bias inputs with no current). Fix: the bench sets `rshunt=1e12`.
- **With an ideal 100 uA bias no unit current gives the trim both steps of at most 1.0 mV and +-64 mV**:
  the detector's output resistance (its rppd divider) is 9.91, 11.12, 10.80 and 8.83 kohm at tt,
  ss_hot, ss_cold and ff_cold, a spread of +-11.5%. The bias block's output (99.5, 93.0, 93.0 and
  106.5 uA) is Vgs and delta-Vgs over rppd, so the product spreads only 0.940 to 1.034 V. Fix: the unit
  is ibias/1056 and the trim bench takes every bias from the bias block; the range is still short of
  +-64 mV where the product is lowest (see `det_trim`).
- **128 separate operating points of the trim bench took 3.7 CPU minutes at tt**, each with dynamic gmin
  stepping in the bias block. Fix: one DC sweep of the code, the bits made from it in the bench.
- **The 7-bit binary trim's top bit against its 63 lower units** (design review 42: in 13 samples at
  ss_hot the largest step reached 1.59 mV, and two samples had steps of 0.0016 and 0.054 mV). The carry
  at code 0 swapped 64 units for 63, and the kit draws a MOS's width error (3 nm, `dw_mm` in its
  mismatch library) once an instance for all its m copies, so the 64-unit bit (m=64 of w=0.5u) carried
  one 0.6% width error, 0.38 of a code, on top of its threshold term; the 0.5u x 20u unit itself
  spread 1.7%. Those runs also read the sweep at ngspice's default reltol (next note). Fix: 8 bits;
  the top three bits of c + 128 switch seven 32-unit segments as a thermometer code, each through its
  own series-parallel network of switches (no decoder), so the largest carry swaps 32 units for 31;
  units of 1u x 40u (0.9% sigma at tt), each bit and segment one device of unit fingers, whose single
  width draw is then a small part of its width (figures in README, `det_trim`).
- **The default reltol (1e-3) gave steps of +3.4 and -2.1 mV** on alternate codes from -90 to -50 of
  the segmented trim at tt without mismatch, while the trim's supply current rose 0.127 uA every
  code: a point may land anywhere within 1.3 mV of the detector's 1.3 V output, twice a step. Fix:
  reltol 1e-6 (0.619 to 0.633 mV).
- **With the detector's output free, every point of the code sweep took dynamic gmin stepping**
  (about 500 Newton iterations a point, as many with the trim removed; 60 CPU seconds a sample at
  ss_hot), and at ff_cold with mismatch one sample's output alternated steps of 0.9 and 0.27 mV while
  the trim's current rose evenly, and another's sweep stopped at code 12 (NaN in the self-heating of
  the detector's `xq1`). With the detector unpowered during the sweep, code 84 of a sample landed on
  code 83's solution (steps of 0.115 and 1.209 mV) and another sweep stopped at code 68. Fix: the
  sweep runs into the detector's code-0 level held by a source, and the steps are the trim's current
  steps times the detector's resistance from its own range at three operating points (20 CPU seconds
  a sample); a sweep that stops is taken up again at the next code, and a code that is never reached,
  or lies next to a step more than 20% off the mean, is simulated again on its own. The held sweep
  still stopped in one sample of 27 at ff_cold (`xq1` again, at code -74, and at -73 and -72 when
  taken up again); its 203 codes simulated one by one took about 10 CPU minutes. At ss_hot the NaN
  then left every later analysis of one run failing (sample 6 of 10, no figures). Fix: a `reset`
  (which keeps the sample's mismatch: a code simulated after it matched the sweep to all digits)
  before the sweep is taken up again or a code is tried again, up to three times. Still open: signoff
  voids every run whose log holds the error, although its figures are whole (1, 8, 2 and 0 of 30
  at tt, ss_hot, ss_cold and ff_cold);
  the NaN is the detector's (`xq1`'s self-heating under gmin stepping).
- **The range at Iu = ibias/1568 left too little for mismatch at ff_cold**: six samples at ss_hot
  spread it -4.0 to +3.8% around its value without mismatch (the bias block's output and the
  detector's resistance), and ff_cold's value was +76.2 mV, so a -6% sample would fall under 72 mV.
  First fix: ibias/1504 (a unit diode of 94 fingers), +79.4 mV at ff_cold without mismatch; its
  samples there spread -9.4% to +6.4%, and one read +71.9 mV (27 samples). Fix: ibias/1440, the
  reference taken at ibias/32 into a unit diode of 45 fingers so that the supply current stays near
  0.05 mA.

- **The two detectors differed by 0.57 dB (high-pass) and 1.39 dB (`lf`) sigma** (both on one source, 300 mV
  PRBS7 from 260 ohm, 30 samples at tt, one-instance cell): 11.2 and 14.2 mV at the outputs against slopes of
  19.5 and 10.2 mV/dB. With the HBT draws switched off 7.1 and 7.0 mV were left, from 0.5 um wide rppd
  (0.54 % sigma at 0.5 by 19 um, 2.1 % at 0.5 by 2 um), the output divider (0.19 % a resistor moves the
  output 1.2 mV), and the transconductor, mirror and bias sources drawn small (the kit's Vt draw is
  7 mV/sqrt(m w l) for hv NMOS). Four instances a position gave 0.31 and 0.43 dB; eight cut the high-pass
  slope to 11.6 mV/dB (0.29 dB), because the sixteen bases loaded the 25 fF coupling with about 27 fF.
  Fix: the rectifier and reference followers as eight separately drawn instances each, the gain pair as
  four, 96 fF coupling with 1.5 kohm bias (corner kept at 800 MHz), resistors 2 to 4 um wide, the
  transconductor at 320 um2 a side and the mirror at 160 um2, every current source at l = 2 um.
- **With eight instances the `lf` mismatch was still 0.60 dB sigma at ss_hot** (15 samples): the millivolts
  are common to both modes (4.4 and 4.9 mV), but the `lf` slope was 8.1 mV/dB against 19.0. Fix: the gain
  pair at 100 uA with 300 ohm degeneration and 6 kohm loads, gain 7.3 against 4.9 and its limit 0.6 V
  against 0.5 V; `lf` slope at 200 mV 12.3 against 9.0 mV/dB (tt); C1 and C2 cut for the pair's Miller
  and the twelve devices on each load, so the corner stays at 205 MHz.
- **8 kohm loads (400 mV drop) made the time constant 1.14 us at ss_cold** (1.54 us in `lf` mode): the
  lower common mode took the filter nodes to about 1.1 V, where the pass devices, gate at vee, hardly
  conducted. Fix: 6 kohm loads (300 mV) and pass devices 40 um wide: 0.37 and 0.38 us.
- **M4's 320 um2 gate raised the time constant to 0.35 us at tt.** Fix: the filter capacitor cut to
  2.45 pF: 0.31 us.
- **Placed behind their selectors and fed by the bias block, the pair still differed by 10.3 mV (1.4 dB) sigma
  in `lf` mode** (`pwrdet_trim`, tt, 12 samples, the gain pair's tail a mirror of ibias; high-pass 5.0 mV,
  0.43 dB): 4 uA more into one detector's ibias moved its `lf` output 10 mV and its high-pass output
  under 0.3 mV, while 4 uA more into one selector moved neither, and the bias block's outputs differ by
  4 % sigma. The one-instance cell had the same fault (`lf` -12 to +33 mV in 20 samples). Fix: the gain
  pair's tail is a 12.3 kohm resistor from vlb, and vlb a resistor divider of vcc, so the `lf` gain and
  limit follow matched resistors and Vbe; the gain pair then runs with the bias off (0.82 V Vce).
- **Placed as in the receiver, the pair still differs by 0.47 dB (high-pass) and 1.15 dB (`lf`) sigma at tt**
  (`pwrdet_trim`, swing code 4, 25 samples, commit 42bb16c; 0.47 and 0.93 dB at ss_hot, 20 samples), against
  0.45 dB: 3.9 and 7.2 mV at the outputs, where a detector alone on a 300 mV PRBS7 from 260 ohm differs by
  3.5 mV in both modes (0.18 and 0.23 dB at slopes of 19.2 and 15.2 mV/dB, 8 samples at tt). The slopes at
  the limiter's swing through det_sel are only 8.3 and 6.3 mV/dB: the limited NRZ loses 1 to 2.2 dB at
  5 GHz in det_sel, and the `lf` path limits at that level. Not fixed: more slope at the limiter's level
  (less `lf` gain with more limit, less high-pass loss) or sixteen instances a follower would be next.
- **The trim bench took 10.8 CPU minutes a sample** with a transient and an `.ic` operating point for
  each output read (each with dynamic gmin stepping in the bias block), and a DC sweep over 256 trim codes
  needed gmin stepping at half its points. Stepping the swing code within one transient biased the
  high-pass averages (code 4 read 9 mV low at the rectifier, tt): the limiter's common mode moves about
  20 mV a code and the selector's input coupling takes 40 ns to follow. Fix: one short transient a swing code from its own operating point, the outputs
  from a DC sweep of the held filter nodes, and the trim's ends and bisection as operating points.

## Model

- **The model at tt ran past its 20-minute time-out in the CI run of 1d34150**: the front end's AC deck
  (32 codes in one run) took 928 CPU seconds, against 213 to 366 at the other corners, because code
  31's operating point, started from code 30's, failed gmin and source stepping and went to ngspice's
  transient fallback; the detector's block run then added 369 s. Code 31 alone from the netlist's start
  converges in 7 s. Tried and failed by hand on the CI's deck: a `reset` before each code (code 10 then
  stalled over 3 minutes at tt), `rshunt=1e8` (ff_cold stalled after code 0, ss_cold after code 9), and a balanced held
  clock, which converged at every corner but left the held latches at their metastable point, whose AC
  load moved obuf's transfer by up to 1 dB at 5 GHz. Kept: `rshunt=1e9`, and the model bench's time-out
  at 60 minutes. Open: the held slicers' operating point needs a start that converges at every code.
- **In the CI run of a477f7e the front end's operating point at tt, code 31, failed outright**: gmin
  stepping, source stepping and the transient fallback ("timestep too small") all failed, and ngspice
  ran that code's AC from its last iterate. Its transfers lie on the trend of codes 29 and 30, but the
  model read them without a check of the operating point. Open, with the previous entry: the model
  must refuse an AC run whose operating point failed, once every code's operating point converges.
- **A failed operating point made ngspice write the previous code's AC under the next code's name.**
  Cut down to the front end's AC at tt on its own (commit 5fd608b's cells), the chain of 32 codes failed
  at codes 10 and 17 in one run ("AC operating point failed", NaN at every node, 740 CPU seconds with the
  fallbacks); ngspice skipped those analyses, and `ac10.raw` held code 9's AC and `ac17.raw` code 16's,
  to the last digit. Codes 28 to 31 run on their own converged in 30 CPU seconds, so the failure comes
  from the chain's starting points. Cause in the circuit: with the clock held, the off pair of every
  held latch (the master's latch pair in one slicer, its data pair in the other, and the slaves) has
  its common emitter on an off clock transistor, with no DC path but leakage, and the self-heating
  node goes to NaN on the way. Fix in the slicer: 100 kohm (rhigh) across each of its four clock
  transistors, from the emitter node to its tail, so every pair's emitters keep a level with the clock
  stopped; the bypass takes its few microamperes from the tail, not the supply. The whole chain then
  converged at every code (216 CPU seconds; a 100 kohm to `vee` instead did too, 183 s), and stage 1's
  and obuf's transfers at 5 GHz moved by 0.015 dB or less at every code that had converged before.
  The model now refuses any other run whose log holds either failure message; the front end's AC chain
  names each failed code instead (below).
- **The bypass across the clock transistors still failed three codes at ff_cold** (bench `model` through
  `signoff sim` on commit 9becf37: codes 6, 10 and 15 each wrote the previous code's AC again, after
  about 8 CPU minutes of fallbacks each; tt, ss_hot and ss_cold converged in 180 to 278 CPU seconds).
  Tried: the four 100 kohm from each emitter node to `vee` instead of to the tail, about 13 uA each, so
  a held pair's emitters no longer follow its tail node. Codes 0 to 15 at ff_cold then converged, but
  code 16 failed after 15 (all five DAC bits flip there). Kept: the bleeds to `vee`, and the codes run
  in Gray order, one bit a step; tt, ss_hot and ss_cold then converged at all 32 codes (213 to 289 CPU
  seconds), and ff_cold failed at code 24 alone (after code 8, where the top bit turns on).
- **Three ways round code 24 at ff_cold did not finish or failed.** Each DAC bit moved through three
  intermediate levels with an operating point at each: ff_cold took about 3 CPU minutes a code, far
  over the bench's time-out for 32 codes. Code 24 after a fresh code 25, and code 24 on its own: both
  still in ngspice's fallbacks after 3 CPU minutes, stopped. The reverse Gray chain from a fresh code
  16: code 19 was still in the fallbacks after 4 minutes, stopped. Open (`signoff/pending`,
  `model_front_op`): the model names each failed code, prints `front_failed_codes`, and uses the
  previous code's AC there, as ngspice writes it.
- **The stale AC under a failed code's name read 6.5 dB too much boost** (design review 43): at tt on
  commit 449ce5e's cells the chain failed at codes 10 and 17, and `ac10.raw` held code 14's AC, 14.8 dB
  from 10 MHz to 5 GHz at the slicer input, where code 10 itself gives 8.4 dB. Fix: each failed code
  runs again on its own from a `.nodeset` of every circuit node at the operating point of a neighbour
  one DAC bit away in one stage (the last stage first, the bit that the chain stepped first), up to
  four neighbours; if none converges the bench fails. A neighbour three stages away, (14, 14, 14), did
  not converge code 10; (10, 10, 14) did by hand but not in the bench, where the same nodeset values
  written with nine digits instead of six failed, so the basin is narrow and the retry walks the
  neighbours. In the bench at tt code 10 converged from (10, 10, 2), after its run from (10, 10, 14) and the
  operating points at (10, 10, 11) and (10, 10, 8) had failed, and code 17 from (17, 17, 16) after its
  run from (17, 17, 19) had failed: 352 CPU seconds of retries, 339 of them in the four failed runs'
  fallbacks.
- **The data path's offset at the slicer input closes the long and 20 dB channels' model eyes**
  (design review 45): in 30 seeded operating points at tt (pads, termination, bias, the three stages,
  obuf with both slicers and the adaptation blocks as its load, no input), v(dp) - v(dn) has a 4 sigma
  of 205 mV at the short channel's codes (13, 0, 0), 180 mV at the long channel's (31, 31, 0) and 170
  mV at (31, 31, 31), against the slicer's own 7.2 mV (1.80 mV sigma); single samples reach -96 mV.
  With both taken out as eye height - 2 x 4 sigma, the model's eye at tt is 219.7 mV short, -8.2 mV
  long, -61.0 mV on the 20 dB channel and -265.7 mV on the 30 dB channel (629.6, 352.1, 298.2 and 73.7
  mV without them), so rows `model_eye_height_long` and `model_eye_height_20db` fail; at ff_cold the
  4 sigma is 201 to 211 mV and the long and 20 dB eyes 1.0 and -86.1 mV. It builds up
  along the path: in nine seeds at ff_cold at the long channel's codes (31, 31, 1) the offset's sigma
  is 9.0 mV at stage 1's output, 18.4 mV at stage 2's, 24.0 mV at stage 3's and 55.1 mV at the slicer
  input (hand runs of the bench's own decks with each node printed; the input itself within 2.5 mV).
  Not fixed: the path needs its offset cut about fivefold, or cancelled, ahead of the slicer.

- **The channel fit was free at DC and above 20 GHz** (design review 31): fitted from 10 MHz to 20 GHz
  with a constant term, the long fit's DC gain was 0.9816 and the short fit kept a constant of 0.44
  (-7 dB at any frequency above the band, where its ladder falls to -25 dB at 40 GHz). Its worst-case
  opening at tt through the front end at (31, 31, 31) read 139.4 mV on the 30 dB channel against
  131.6 mV for the ladder's own S21, and 329.1 against 315.5 mV on the 20 dB channel. First tries that
  failed: scikit-rf's own DC enforcement (a 0 Hz sample, the first residue eliminated) with no constant
  term gave errors against C(f,l) to 10 GHz that jumped with the pole count (0.06 dB on the long
  channel with 10 poles over 10 MHz to 40 GHz, 4.4 dB with 16; 7.0 dB on the 20 dB channel with 10 poles
  to 20 GHz), and residues
  weighted by 1/|S21| to follow the ladder in dB above 20 GHz cost up to 0.65 dB below 10 GHz. Fix:
  scikit-rf's poles with no constant term over 10 MHz to 40 GHz (the top of the front end's AC grid),
  the residues solved again by least squares with H(0) held at the ladder's as an equality constraint,
  15 real starting poles: every channel within 0.053 dB of C(f,l) to 10 GHz, DC gain exact to 2e-15,
  and the four worst-case openings at tt within 0.6 mV of the ladder's (30 dB 131.4 against 131.6 mV).
  The fit's error against its ladder to 40 GHz is printed: 1.33 dB short, 27.3 dB long where the long
  ladder is 81 dB down, its residual at most -40.7 dB under the DC gain (short).
- **`model_error_pct` could measure the two eyes over different bits** (design review 32): each eye
  took its bits from its own latency and its own end, the model's at (bits - 1) UI after the start and
  the lane's at the end of its transient, so a stop off the bit grid or latencies on either side of a
  bit boundary put one bit more into one eye. In the CI run of a477f7e both windows happened to hold bits
  160 to 545 at all four corners. Six slips planted in the model survived the tests. Fix: the lane's eye
  gives its bits, and the model's eye is measured again over those; known-answer tests of the lane
  transfer, waveform and prediction on a pure delay, of the front response on synthetic AC runs, of the
  window's first and last bits, of both phase searches and of the error; each planted slip now fails
  at least one test.
- **The clock-buffer delay from AC pointed 20 ps the wrong way.** The model first took the clock buffer's
  phase delay at 5 GHz from an AC run with the bench clock held at one level. The buffer's pair was then
  fully switched and only its feed-through capacitance passed, which is ahead in phase. Holding the clock
  balanced instead made the operating point fail, because every slicer latch then has its balanced
  solution. Fix: a 1.4 ns transient of the clock buffer with its lane loads (both slicers, the first
  divider), which gives 5.99 ps at tt. The tt lane run before this change had 5.89 ps between its source
  and the slicer clock.
- **The placement run put the clock 19 ps from the eye's middle.** It placed the slicer clock at the
  phase of the largest opening, and the slicer-input eye is flat on top (0.84 UI wide at tt), so that
  phase lay 19 ps before the middle of the open run. The model's eye on the same bits had the same
  height within 0.7 % and the same middle within 0.5 ps, but its largest opening fell elsewhere on the
  flat top. Fix: the eye measurement gives the middle of the open run as well, and the clock is placed
  at the middle that the model predicts. The lane's `clock_offset_ps` is measured against the middle.
- **Thirty mismatch samples of the slicer in one deck took minutes to converge at ss_hot** (over 4 CPU
  minutes, against 37 s at tt), and ten took 12.9 s against 1.8 s for three. Fix: one slicer a run with
  its own seed, 30 runs in 10 s at ss_hot.
- **The spectral eye refused its own voltage grid at ss_cold.** The grid step was set to a third of the
  noise sigma, and the step read back from the grid came out larger by rounding. Fix: the check allows
  a relative 1e-9.
- **A zero capacitor drawn at a quarter of its area moved no model row.** Drawn so in `ctle`, `ctle1` or
  both, it left the long channel's model eye at 379, 368 and 178 mV (366 mV without it, tt), because
  the model searches the codes that open the eye most and the cascade has boost to spare. The circuit
  fault of the model rows is therefore a pair of obuf load resistors drawn ten times too long, which
  closes the long channel's model eye (-71 mV at tt).
- **The planted obuf fault crashed the model at ff_cold instead of failing its row.** The eye refused a
  noise sigma larger than the pulse's peak (24 uV against 0.52 mV), a guard against millivolts passed as
  volts, and then sized its voltage grid from that tiny peak, which needed 1.9 million points. Fix: no
  such guard, because a closed eye is a result, and the grid takes a thousandth of the largest outcome.
  The fault now closes the long channel's model eye at every corner (-54 to -93 mV).
- **The adaptation model's short-channel case at +3 sigma high-pass and -3 sigma `lf` rails the
  high-pass trim at +63** (design review 34): at tt the short channel's matched swing is code 5 or 6
  (360 to 400 mV), where pwrdet's high-pass curve climbs 23 to 31 mV/dB, so 2.7 dB of mismatch asks for
  about 63 mV against the trim's 63 codes of 1.0 mV. The logic ends ready at (12, 0, 0) against (14, 0, 0)
  and sets the trim-limit bit; the long channel (matched at code 3) asks for 49 to 50 codes. Not fixed:
  at 125 C the mismatch grows 1.32 times, so the plan's ±64 mV covers 3 sigma in high-pass mode only at
  the lower swing codes (bench logic, tt, model blocks; the drawn det_trim's figures are not in yet).
- **cocotb refused det_cmp's decision time as a Timer** (31.1459 ns at a 1 ps precision). Fix: the
  adaptation bench rounds the delay to a picosecond.
- **The adaptation bench's cases took about 32 CPU seconds for 90 us** with clkdiv4's clocks and data
  written from Python every half period. Fix: clk_par and clk_word as cocotb clocks from clkdiv4's
  release and PRBS7 words only from the checker's enable (15 CPU seconds); the mismatch cases run at a
  tenth of the waits with the time-out scaled alike.
- **With det_sel and det_trim in the receiver, the front end's AC lost its operating point at codes
  12, 11 and 16 at tt, and code 12 failed again from each of its four neighbours** (`signoff sim` of
  bench model after the merge of the detector cells). Cut down to one operating point at (12, 12, 8),
  the deck still failed with every adaptation block taken out (126 s in ngspice's fallbacks, a NaN in
  the self-heating of an HBT), converged in 3 s with both slicers taken out, and converged in 2.7 s with
  the second slicer clocked like the first. The cause is the held clock: it leaves the second slicer's
  master holding, a latch whose off pair's emitters have no DC path. Fix: in the front end's decks both
  slicers take the first one's clock phase, so both masters track, as the sampling master does; a
  receiver top wired otherwise is refused. Also, when the last code of the chain fails, ngspice exits 1,
  which the model took for a failed run; that chain is now taken apart like any other.
- **The data path's offset, taken out of the model's eyes, closes the long channel's eye.** 30 seeded
  operating points at tt give 180 mV of 4 sigma at the slicer input at the long channel's codes (see
  above). Cut down to one seed at ff_cold with one mismatch library at a time, the MOS mismatch alone
  moved the slicer input by up to 71 mV, the HBT's by up to 76 mV and the resistors' by up to 10 mV;
  with the MOS mismatch turned off in the bias block or in alpha_dac alone the offset of that seed moved
  from -71 to +34 and -10 mV, so the tail and DAC currents of the split-tail stages count as much as the
  pairs. Not fixed: the path needs an offset correction ahead of the slicer, which the plan does not
  have. The specification's eye rows keep the statistical eye with its stated noise and jitter, and the
  eyes with the offsets taken out are the project's own rows, which stand in `signoff/pending`.

- **Earlier runs of the model's front end** (kept from the datasheet's history).

In the CI run of a477f7e the model bench's front-end AC at tt took 839 CPU seconds, because some
codes' operating points fell to ngspice's transient fallback and at least one failed outright; cut
down and run again by hand, ngspice then skipped that code's AC and wrote the previous code's under
its name (`doc/failures.md`, Model). The slicer now has a 100 kohm bleed from each latch and data
pair's emitter node to `vee`, so every held pair keeps a DC level with the bench clock held, and the
front end's 32 codes run in Gray order, one DAC bit a step. Run by hand on commit 6912a7d's cells,
every code then converged at tt, ss_hot and ss_cold (213 to 289 CPU seconds), but code 24 failed at
ff_cold. That slicer then failed the lane at ss_hot and ff_cold in the CI run of a452237, and the
slicer is back to commit 5fd608b's cell, without the bleeds. A code whose operating point fails in
the chain now runs again on its own from a `.nodeset` of a neighbour's operating point (one DAC bit
away in one stage), and if it still fails the model bench fails; `front_failed_codes` (held at 0 by
the project's own row) counts the codes whose transfer could not be simulated, and
`front_retried_codes` those that needed the retry (2 at tt, codes 10 and 17). Every other ngspice run
of the model is refused if its log holds a failed operating point, and a noise deck whose operating
point fails runs again from a neighbour's in the same way.

The slicer's offset sigma is 1.80 mV at tt and 1.37 mV at ff_cold. Before both slicers tracked in
the front end's decks, codes 10 and 17 at tt needed a retry from a neighbour's operating point (327 CPU
seconds), and on the cells with the detector pair placed code 12 failed from all four neighbours, so
the bench failed (`doc/failures.md`, Model). With both slicers tracking, every code converged in the
chain at tt, ss_cold and ff_cold. A seed whose data path deck fails an operating point runs again code
by code; such a failure costs 65 to 300 CPU seconds in ngspice's fallbacks, and the data path's offsets
took 1,027 of the bench's 1,448 CPU seconds in ngspice at tt, so they are now taken at the short and
long channels' codes only, each seed and set from the nominal operating point, and without the
adaptation blocks, which load obuf only with base currents (two seeds at tt moved by 0.05 mV at most,
and a deck took 1 CPU second against 36 on the stock ngspice build).

The channel fit is now held at the ladder's DC gain with no constant term (design review 31). On
the schematic blocks at tt (`signoff sim signoff/scire.toml model --corner tt`, commit 951c329 against
its parent) it moved the model's figures as follows: worst fit error 0.053 dB (0.019 before), losses
4.00 and 15.99 dB (4.00 and 16.00), long-channel eye 352.1 mV and 0.63 UI (354.0, 0.64), short 629.6 mV
and 0.83 UI at codes 13, 0, 0 (628.6, 0.82 at 14, 0, 0), 20 dB 298.2 mV and 0.58 UI (301.0, 0.59), 30 dB
73.7 mV and 0.25 UI (75.9, 0.25). The fit's worst error against its ladder to 40 GHz is 27.3 dB, on
the long channel, whose error passes 1 dB at 19 GHz where that ladder is 43 dB down and reaches 27 dB
at 40 GHz where it is 81 dB down; the largest residual there is 40.7 dB under the DC gain (short
channel, which follows its ladder within 1.33 dB to 40 GHz).
Through the front end's AC at tt, the old fit's noise-free worst-case opening read 8 mV over the
ladder's own S21 on the 30 dB channel (139.4 against 131.6 mV) and 13.6 mV over on the 20 dB channel;
the new fit reads within 0.6 mV of the ladder's on all four channels. Measured again on the files of
the CI run of a477f7e without a new simulation, the lane's model eye moves by -0.01, +0.56, +0.22 and
+0.02 mV (tt, ss_hot, ss_cold, ff_cold) and `model_error_pct` to 0.88, 4.04, 2.60 and 2.60 %; both
eyes there took bits 160 to 545 at every corner, so the shared bit range changes nothing in that run.

## Logic

Timing figures are from Yosys (`synth`, `abc` on the kit's slow library, 1.08 V and 125 C) and OpenSTA
at 156.25 MHz with ideal clocks and no wires, run by hand outside the flow.

- **Icarus 13 refused the gearbox's ORDER table** ("sorry: unpacked array parameters are not supported
  yet"). Fix: a function with a case statement, which Icarus and `read_slang` both read.
- **The checker missed 156.25 MHz by 3.8 ns** with the mismatch count of 64 flags and the 32-bit
  saturating sum in one cycle: the count mapped to a chain of adders (4 ns) and the sum to a ripple
  into a saturation mux with a fanout of 29 (6 ns). Three stages (flags, their count, lock and sum) and
  a carry select on the sum's low byte, so that the high bits' increment and their all-ones test run
  beside it, gave +1.1 ns, with the count of 64 flags still a 4 ns xor chain (a tree of byte counts
  written out maps to the same chain). Fix: each byte's count in the first stage and their sum in the
  second, +1.8 ns, with 31 fewer flip-flops; the high bits' increment is now the longest path.
- **The generator missed by 0.65 ns** with the PRBS7 or PRBS31 choice inside each of the 64 recurrence
  steps, a chain of muxes. Fix: both recurrences in full and one mux at the register: +2.3 ns.
- **The checker counted one error after every reset in the gearbox bench.** The gearbox's reset words
  are zeros, and a run of zeros counts even while unlocked (design review 12), so a checker enabled from
  reset counts the words that the pipeline held. Fix in the bench: enable rises once the gearbox's words
  carry data (16 `clk_par` cycles after reset), as the sequencer raises it after adaptation; the
  sequencer must do the same.
- **A gearbox with a synchronous reset on its output passed the reset case** when that case ran after
  the others in one simulation, because the earlier cases had left the flip-flops at known values. Fix:
  each reset case runs in a simulation of its own; the planted fault now fails it.
- **A checker whose history reset to zeros passed every case**, because each case drove a word of ones
  before its first word. With zeros a lane whose first word opens with 6 (PRBS7) or 30 (PRBS31) zeros
  would count a false zero run. Fix: a case that starts each sequence at its longest run right after
  reset; the planted fault fails it.
- **A latch check that looks for latch cells misses an incomplete `always_comb`.** Yosys's `read_slang`
  turns `always_comb if (e) q = d;` into a multiplexer fed back on itself, with no latch cell; only
  `check -assert` finds it (a logic loop). Written as `always @*` the same line gives a `$_DLATCH_P_`
  and passes `check -assert`. Fix: the synthesis test fails on either, and plants both forms to show it.
- **A count crossed bit by bit fell from 69 to 64** in the cocotb case with a random extra cycle on each
  synchronised bit (planted in `count_cross`, 32 two-flop synchronisers instead of the handshake). The
  request and acknowledge never fell and never ran ahead in 885 reads over 4,725 counted errors.
- **A clock watch armed from reset set clock-lost on every bring-up** (design review 36, planted): with the
  test's bias wait of 100 `clk_ref` cycles, over the 64 of the watch, the short-channel bring-up, the
  clock-lost case and the register case failed. Armed at the first toggle after `clkdiv4`'s release,
  all end ready with clock-lost clear.
- **A copy of the live count with no synchroniser at all passes the crossing case**, because an RTL
  simulation samples a whole register at once; the case shows a bit-by-bit crossing fails, not a missing
  handshake. Left as it is: the handshake is checked by reading `count_cross.sv`.
- **A checker enabled from reset read 3 errors at ready through the top** (planted in `scire_ctrl`,
  enable tied high): the gearbox's reset words are zeros, which the checker counts as a dead lane.
  Fix: the top enables the checker when the sequencer enters its lock state, after the adaptation and
  long after the gearbox carries data, through a two-flop synchroniser into `clk_word`, and keeps it
  through ready and a halt that follows. The bring-up through the top then reads 0 in PRBS_ERRORS,
  3 after one line error and 9 after two more.
- **The stand-in `clkdiv4` of the top's cases stopped at its first edge**: cocotb refused a wait of
  1.6 + 0.08 ns, which is 1.6800000000000002 ns in floating point, at Icarus's 1 ps precision. Fix:
  the waits in whole picoseconds.
- **A reset case that fails or a simulator that exits non-zero ends the calling process**: cocotb's
  runner calls `sys.exit` then (for a failed case only under pytest), past an `except RuntimeError`.
  Fix: the logic bench catches it as a failed simulation and takes its figure only from the result
  file that the case writes at its end, so a crashed or cut-short simulation exits 1 with no figure
  (tested with a port that the top lacks, a missing `iverilog` and a source that does not parse).

- **A restart showed the last run's count and lock lost for the whole bias wait** (483 errors in the
  checker case that restarts after errors, with the gating taken out by hand). Cause: `clkdiv4`'s
  reset stops `clk_word`, so the checker never sees its enable fall. Fix: the sequencer owns the
  checker's enable, and STATUS lock, lock lost and PRBS_ERRORS show only while it is high; the
  count clears on restart. Case `restart_after_errors` (bench `logic`).
- **A lane that dies or turns foreign after lock keeps lock.** It counts about 32 wrong bits a word,
  so only an inverted lane (more than 48 of 64 wrong) re-seeds and sets lock lost. None reads
  error-free (cases `bad_lanes_prbs7`, `bad_lanes_prbs31`); an inverted PRBS31 lane from a restart
  reads PRBS_ERRORS 0, because it holds no run of 31 zeros, and is told apart only by lock staying low.
- **The checker's test model ran one clock edge behind the RTL**: a restart leaves a word of ones on
  the bus, which the RTL takes before the first word, and the new wait of 4 cycles after enable
  showed it. Fix: the model takes that word too.
- **The short waits' comparison wait of 4 `clk_ref` cycles** left 12.8 ns after the synchroniser
  against det_cmp's 36 to 37 ns decision at ss_hot, so the logic read the comparator before it
  decided, and 7 of 8 corner cases at ss_hot and ss_cold drove the model at stage codes before their
  enables. Fix: CMP_WAIT 10 in the short waits, and the bench stops on a wait that does not cover
  det_cmp's decision at the corner.
- **The reach step judges against a swing one code above the `lf` match**: the swing match ends at
  the largest code below the signal, and the first engagement's `lf` decision raises it one code
  (1.2 to 1.5 dB at codes 0 to 3). Only reach codes 9 to 12 separate every corner case at every
  corner; code 11 has the widest margin, 0.43 dB (30 dB channel, swing 8.5 dB low, ss_hot). The
  margin is thin; `doc/channel_sweep.md` shows a 30 dB channel with 30 % skin loss passing at ss_hot.
- **The power match stops on less boost than the height-best codes** on many channels of the sweep:
  68 to 90 % of the best reachable codes' eye height (`doc/channel_sweep.md`, `signoff/pending`,
  `sweep_aim`). Open.

## Lane cost

The aim is a third of the old lane's CPU seconds (commit 09a2ec0); `signoff/pending` (`lane_cost`) holds
the latest comparison. The runs below were gathered as the lane was redrawn.

Run side by side at ss_cold, each through `signoff sim` with one core on the session build of
ngspice, the old lane (commit 09a2ec0) took 828.1 CPU seconds for its main run (0 errors in 448 bits)
and the lane with the detector pair placed 382.0 (0 in 416), a ratio of 0.46, or 0.50 a compared bit,
against the aim of a third (`signoff/pending`, `lane_cost`). At the review before these cells the
same comparison gave 1,169.1 and 456.9 CPU seconds, 0.39. The two added `det_sel`, the redrawn
`pwrdet` pair (48 HBTs a detector against 7) and the keepers in `deser14` (74 transistors a
deserialiser against 58) account for the rise; the keepers alone were measured at about a tenth more
in a cut-down deck of the CMOS. The older comparisons below ran on the stock build of ngspice in CI.

The table gives the lane's main ngspice run in CPU seconds on this machine (8 cores). The old lane
(commit 09a2ec0, standard-cell deserialiser, 62 ns) ran its four corners side by side with other block
benches; this lane's figures are from the CI run above (60 ns), its four corners side by side with the
rest of the sign-off. Both ran with a load of 7 to 13 processes on the 8 cores, which is why the old
lane took more than the 1,622 to 2,354 CPU seconds that it took where it landed; the two runs were not
made at the same time, so each ratio carries the load's spread (one unchanged deck moved by 9 % with
the load).

| corner | old lane, 62 ns | this lane, 60 ns | ratio |
|---|---|---|---|
| tt | 4,921 | 1,576 | 0.32 |
| ss_hot | 4,378 | 1,407 | 0.32 |
| ss_cold | 5,704 | 1,928 | 0.34 |
| ff_cold | 6,559 | 2,144 | 0.33 |

ss_cold missed the aim of a third by a little on these figures, so the two lanes then ran at ss_cold at
the same time on this machine, each through `signoff sim` with one core (from 14:00, beside block
benches, a load of 10 to 18 on the 8 cores; the old lane's time-out raised in a scratch copy of its
configuration): the old lane (commit 09a2ec0, 62 ns) took 4,650 CPU seconds, and the lane on commit
9becf37's cells (a nine-instance slicer that was later taken out again, 60 ns) 1,431.5, a ratio of 0.31. That lane gave 0 errors
in 416 bits, a 500.3 mV, 0.78 UI eye at the slicer input and 0.56 % model error; the old one 0 errors
in 448 bits and 488.2 mV, 0.80 UI. The lane on the cells that it carries now (commit 5fd608b's) took
1,713 CPU seconds at ss_cold two hours earlier, under a heavier load (0.37 against 4,650), so its ratio
at ss_cold is not settled (`signoff/pending`, `lane_cost`). The steps that brought the cost down:
the hand-drawn CMOS deserialiser and divider (529 transistors against 2,704), a start 2 ns shorter,
the slicers' neutralisation as two Nx=6 devices a side (40 fewer HBTs in the lane), and the solver
tolerances below. In the CI run of b0ccb78, before the last two, the lane's main run took 1,657,
1,486, 1,986 and 2,373 CPU seconds (58 ns).

A tt lane of the new CMOS with the old start (60 ns), run beside the old lanes, took 2,089 CPU
seconds. Cut-down decks of the first 10 ns at tt (`uic`, the lane's options) show where the time
goes: the whole lane 211 s, without `clkdiv4` and the eight `deser14` 135 s, also without the
adaptation blocks 123 s. The CML path and its bias take about two thirds of what is left, because every
device is evaluated at the 3 ps steps that the 5 GHz edges need (about 3,150 time points and 10,600
Newton iterations in 10 ns). A DC operating point of the whole lane and `reltol=1e-3` both stopped the
run (`doc/failures.md`, Lane).

Device evaluation takes 82 % of a run, so the cost follows the Newton iterations. The lane now runs
with twice ngspice's default `trtol` (14), `abstol=1e-9` and `vntol=1e-5`, which over the first 14 ns
take 0.76 (tt) and 0.80 (ff_cold) of the iterations and move the slicer input by at most 4.5 mV and
0.5 ps. The whole lane through `signoff sim`, each corner run side by side with an untouched checkout
of commit 41e0a60 (60 ns, a load of about 7 on the 8 cores):

| corner | CPU s, 41e0a60 | CPU s, these options | ratio | errors, bits (41e0a60; these) | eye, mV and UI (41e0a60; these) | model error, % (41e0a60; these) |
|---|---|---|---|---|---|---|
| tt | 2,082 | 1,610 | 0.77 | 0 in 416, 0 in 416 | 424.7, 0.83; 424.4, 0.83 | 1.30; 1.37 |
| ff_cold | 2,538 | 2,047 | 0.81 | 0 in 416, 0 in 416 | 492.2, 0.86; 491.6, 0.86 | 2.57; 2.70 |

Scaled by these ratios, the CI run of b0ccb78 (58 ns, times 60/58) comes to 0.27 of the old lane at
tt and 0.30 at ff_cold, against the 0.32 and 0.33 that the CI run above gives directly. With these
options, run beside the ff_cold pair and then beside a CI run (no run of
41e0a60 beside them), ss_hot had 0 errors in 416 bits, a 320.1 mV, 0.78 UI eye and a 4.4 % model
error in 1,348 CPU seconds, and ss_cold 0 in 416, 486.9 mV, 0.80 UI and 2.5 % in 1,828 (a64209b:
488.3 mV, 0.80 UI on the same window).

## CI time

- **A clean-clone CI run took 9,008 s, past the 120-minute cut-off**, on a day when this machine ran
  about 2.5 times slower per CPU second than the day of the 3,561 s run before it (commit 0bb8fca:
  tests 570 s, the specification's rows 5,003 s, the planted faults 3,392 s, 41,641 CPU seconds). The
  adaptation's block benches took about 1,000 CPU seconds in each of the fourteen runs that need them
  (the model, the lane and the logic at their corners, and the faults' reruns of the model and the
  logic): pwrdet 735 and det_trim 265 at tt, where the loop reads only the signal-side curve, the
  filter corners and det_trim's end codes. Fix: both benches have a `loop_only` switch, which the model
  sets. pwrdet then runs its two signal-side detectors through the five curve amplitudes, without the
  reference-side detectors, the slopes and the selectivity, and det_trim its three end codes, without
  the sweep of every code. Run by hand at tt beside four model benches, pwrdet took 133 CPU seconds
  against 635 in full and det_trim 6 against 262; the model bench at all four corners printed the same
  figures to the digit as that CI run, less the five that the loop no longer reads. The clean-clone run of
  commit 84ab97e, on a day as slow, took 6,791 s (tests 411 s, the rows 3,922 s, the faults 2,440 s,
  33,573 CPU seconds), which is still above CI's aim of 30 minutes and within 7 minutes of the cut-off.
  The rows end with the model at ss_hot (its 62 data path offset decks) and the lane at ff_cold (a
  2,660 CPU second transient); the faults with obuf_load_length, whose model reruns ran two corners at
  a time for about 20 minutes each.
- **The logic bench ran all eight checker cases before it found that it had no model**, so its test of
  that case took 174 s. Fix: the adaptation cases, which build the model first, run ahead of the
  checker cases (2 s).
- **Options measured and not taken.** The lane with `reltol=1e-3` stopped ("timestep too small" in
  the clock converter's `xq2`) 6.5 to 10.7 ns into the run at all four corners at the codes found,
  as it did before the CMOS was redrawn. The front end's AC without the four blocks behind det_sel
  (both pwrdet, det_trim, det_cmp) took 0.45 and 0.49 of the CPU seconds at tt and ss_hot for codes
  0, 14 and 31, and moved obuf's output transfer by up to 0.043 dB and 0.24 degrees near 10 GHz; not
  taken, because det_sel would then drive no load. `.option noopiter` gave the AC the same results for
  no saving. The data path's offset decks at ss_hot, whose operating point meets the HBTs'
  self-heating NaN at 125 C and needs gmin stepping from the nominal point in every seed (20 to 30 CPU
  seconds against about 2 at tt), took 0.71 of the time with `noopiter`, but the same option made the tt
  decks two to three times slower; not taken.
