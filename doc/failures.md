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

## Dividers and demultiplexers

- **The div2 reset switch at 2 um sank only 100 uA**, so the latch kept toggling in reset. Fix: a 20 um
  switch in series with 2.7 kohm rppd.
- **The demux12 operating point failed** (NaN in the HBT thermal node) with an ideal 100 uA source into
  an unbiased diode. Fix: `.nodeset v(ibias)=0.9` in the block benches.
- **The chain bench looped for ever.** A failed `meas` keeps its old value, so a loop stepping from the
  last edge never moved. Fix: a sentinel before each `meas` and loop bounds that leave a later edge.
- **Comparisons in control blocks went wrong silently.** `>` and `<` redirect output there. Fix: `gt` and
  `lt`.

## CMOS interface

- **The converter's fall took 430 ps against 250 ps rise (72% duty at ff_cold)**, because the amplifier
  swing was not centred on the inverter threshold. Fix: a resistor self-biasing the first inverter.
- **A divider ratio of 0.6 left the tail at 0.14 V at ss_cold.** Fix: ratio 0.65 and a wider tail.
- **A 50 uA tail gave over 400 ps of delay** and no full swing at ss_cold. Fix: 100 uA.
- **A mux-based load in deser14 missed setup by 19 ps at ss_hot.** Fix: clock gates (lgcp) for the shift
  and word registers, +173 ps of slack.
- **The clock converter's followers stopped the lane's transient** ("timestep too small" at its HBT).
  At 24 uA into a 60 kohm divider the speed-up capacitor cut them off on every falling edge. Fix: the
  divider is four times lower (95 uA a follower), the ratio and the speed-up capacitor unchanged.

## Front end and channels

- **The pad strap was 3.1 ohm at 4 um width**, because its end resistance dominates, and the input read
  106 ohm. Fix: a 10 um strap (1.3 ohm), the rppd trimmed to 1.61 um and the pad cap to 7.86 um.
- **The channel generator ended the series arm in a 0 ohm resistor.** Fix: the last R-L pair ends on the
  output node.
- **The iFFT known-answer test picked any point of a flat-topped pulse.** Fix: compare the centroid.

## Lane

- **The behavioural stand-in closed the eye at codes 31, 31, 18.** Its first ctle model boosted by 6
  times a stage, so the slicer input swung ±30 V. Fix: 8 dB of boost a stage, as the cells give.
- **The whole lane found no operating point.** With the bias block feeding them, the demultiplexers
  defeated gmin and source stepping, and the transient fallback stopped on an HBT whose self-heating
  model received NaN. Nodesets from block operating points did not help. Fix: the lane starts from
  power-up (supplies ramp from 0 with `uic`). Only the input, where the board's coupling capacitors need
  a settled common mode, takes its value from an operating point of the lane without the
  demultiplexers and the CMOS part.
- **Presetting the pads to their common mode at power-up forward-biased stage 1.** The bases sat at
  2.28 V with the emitters at 0 V. Fix: the coupling capacitors' charge rises with the supplies, as a
  source in series at the channel's end.
- **After power-up nothing moved for 160 ns.** The bias reference starts in 100 to 250 ns. Presetting
  its nodes with `.ic` stopped the transient at its first point at the slow corners. Fix: the clock and
  the pattern wait 300 ns, with steps of up to 100 ps meanwhile.
- **Open: the lane's transient stops in the dividers.** ngspice reports "timestep too small" 0.2 to
  2 ns after the bench clock starts at 300 ns. At tt, ss_hot and ss_cold it happens in a div2 latch
  transistor (the hold pair of the first divider, or the clock transistor of the second divider's hold
  pair). At ff_cold it happens in the clock buffer's input pair. The stop stays when the clock's swing
  grows over 2 ns and with gear integration. A run with the reset held low and 20 ps steps stopped at
  the second divider at 144 ns, while the bias was still starting and no clock ran. The cause is not
  found yet, so no lane row is met.
  A deck with only the bias block, the clock buffer and the two dividers shows the same stop within
  90 s of CPU. The run goes like this:
  - It stops when the first divider's output moves fast: at the release of its reset, with or without
    a clock, and also with ideal 100 uA sources in place of the bias block.
  - It stops with 20 to 50 ps steps, under gear or trap.
  - With 10 ps steps it runs through, but the second divider's output then stays near one level
    (mean -0.38 V over 12 ns).
  - With the second divider clocked from the clock buffer instead, it runs.
  Just before the stop (tt, first divider in reset, clock starting), the second divider's off clock
  transistor (`xqb6`) holds 1.48 V from collector to emitter. Its hold node floats up to 2.07 V while
  its tail sits at 0.59 V. The tail is that low because the reset pulls the first divider's output down
  to 1.91 V, and the second divider's clock followers follow it. That is at the npn13G2's BVceo of 1.4
  to 1.6 V, where the model's avalanche and self-heating stop the solver. A reset resistor twice as
  large did not clear it. The next step is to keep the clock pair's collector-emitter voltage well
  under 1.4 V in every state of the divider, reset included.
