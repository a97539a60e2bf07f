# SCIRE

SCIRE is a 10 GBd NRZ receiver lane in IHP SG13G2 for a port of a network switch or retimer. It takes
the signal at two pads, equalises it in three adaptive stages, samples it with a half-rate HBT slicer
pair, demultiplexes it in CML to eight streams at 1.25 Gb/s, converts them to CMOS and deserialises
them to 32 bits at 312.5 MHz. One design serves a 4 dB and a 16 dB channel (loss at 5 GHz). The CML
path runs from 2.5 V, the CMOS logic, bias and DACs from 1.2 V.

```
 pad_p/n ─ rx_pad ─ rx_term ─ eq_stage1 ─ eq_stage2 ─ eq_stage3 ─ obuf ─┬─ slicer (ck0)   ─ demux12 ─┬─ demux12_slow ×4 ─ cml2cmos ×8 ─ deser14 ×8 ─ w[31:0]
                              (ctle + blend, alpha_dac each)            ├─ slicer (ck180) ─ demux12 ─┘      ↑ 1.25 GHz, half current      ↑ 312.5 MHz (clkdiv4)
                                                                        ├─ limamp (swing_dac) ─┬─ det_sel ─ pwrdet (+ det_trim) ─┐
                                                                        └──────────────────────┴─ det_sel ─ pwrdet ──────────────┴─ det_cmp ─► compare
 bench ck 5 GHz ─ clkbuf ─► slicers, div2 ─ div2 ─ cml2cmos (clock)        bias (self-starting, 40 × 100 uA) ─► every tail, vcm
```

Each equaliser stage is an npn13G2 CTLE (RC emitter degeneration) followed by a Gilbert-cell blend
whose output is (1 - alpha) times the stage input plus alpha times the boosted signal. Both blend
pairs run at constant current and steering quads above them set alpha, so the linear range and the
weights hold at every code.

The adaptation balances spectra. A limiting amplifier slices the equalised signal at a swing that
`swing_dac` sets, two power detectors measure the equalised signal and that reference, and a
chopped comparator tells the logic which is larger. In `lf` mode the detectors read only the power
below about 200 MHz, which matches the reference's swing to the signal before alpha is searched.
Each detector reads through a `det_sel`, so both see the same insertion: the reference's is held on
the limiter, and the signal's takes the limiter too while `cal` is high, so that `det_trim` on the
reference detector's output can be bisected against the pair's own mismatch.

| adaptation port | meaning |
|---|---|
| `sw3` to `sw0` | limiter swing code, about 160 mV (code 0) to 730 mV (code 15) differential peak at tt |
| `swen` | low: `swing_dac` off, so the limiter's output rests at zero for the detectors' zero trim |
| `cal` | high: the signal detector reads the limiter's output, as the reference detector does |
| `t7` to `t0` | `det_trim` code, two's complement (-128 to +127, about 0.56 mV a code); a positive code makes the reference detector read more |
| `lf` | high: both detectors read power below about 200 MHz; low: above about 1 GHz |
| `swap` | exchanges the comparator's inputs ahead of its gain and back after it, so its own offset changes sign |
| `compare` | high when the equalised signal's detector reads more than the reference's; valid 100 ns after `swap` moves |

## Results

Every figure below is from a schematic simulation (kit devices with estimated wire loads), made by
the bench named, or from the model where the table says so. Nothing is extracted yet. The rows come
from one whole `.ci/run` on a clean clone of commit a477f7e (the eight-instance slicer, obuf at half
its former output resistance, the lane's solver tolerances), in which the specification's rows took
2,219 s (37 minutes) on 8 cores with 20 of 28 items passed; the other 8 are the adaptation, reach,
logic and flow rows of `signoff/pending`, which are not built yet.

### With the detector pair in the receiver

The receiver now places a `det_sel` ahead of each detector, the redrawn `pwrdet` pair, the 8-bit
`det_trim` and `swing_dac`'s enable, and `deser14` has its keepers. The figures below come from
`signoff sim` of benches `lane` and `model` at each corner and of `logic` at tt on these cells
(schematic; the lane at tt ran before the model's front-end decks clocked both slicers alike, the
other runs after it). The lane's bits say nothing of a low error rate.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lane: errors in bits compared | 0 in 416 | 0 in 416 | 0 in 416 | 0 in 416 |
| lane: slicer-input eye, mV and UI | 460.1, 0.83 | 336.0, 0.77 | 520.6, 0.79 | 531.2, 0.87 |
| lane: model's eye on the same bits, error | 465.6 mV, 1.2 % | 349.6 mV, 4.0 % | 539.1 mV, 3.6 % | 542.4 mV, 2.1 % |
| lane: power, energy | 130.1 mW, 13.0 pJ/bit | 113.5 mW, 11.3 pJ/bit | 109.1 mW, 10.9 pJ/bit | 150.3 mW, 15.0 pJ/bit |
| lane: CPU seconds of the main run (session build of ngspice) | 261 | 238 | 382 | 413 |
| model: eye at 1e-12, long channel, mV and UI | 364.3, 0.65 | 283.5, 0.55 | 427.5, 0.61 | 434.5, 0.72 |
| model: eye at 1e-12, short channel, mV and UI | 652.5, 0.84 | 500.3, 0.80 | 739.2, 0.81 | 764.0, 0.86 |
| model: data path and slicer offset, 4 sigma, long channel's codes (mV) | 178.9 | 159.7 | 175.3 | 210.9 |
| model: long and short eyes less twice that offset (mV) | 6.5, 231.8 | -35.9, 148.4 | 77.0, 334.2 | 12.7, 286.8 |
| model: codes whose operating point needed a retry, failed | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| adaptation: long channel's codes, settling | 31, 14, 0; 80.5 us | 31, 11, 0; 89.1 us | 31, 12, 0; 86.2 us | 31, 14, 0; 80.5 us |
| adaptation: short channel's codes, settling | 12, 0, 0; 80.5 us | 13, 0, 0; 77.6 us | 10, 0, 0; 86.2 us | 12, 0, 0; 80.5 us |
| adaptation: 30 dB channel | out of reach | out of reach | out of reach | out of reach |

Energy is a row at tt only. At ff_cold the lane draws 15.0 pJ/bit, 0.4 pJ/bit more than before the
detectors' selectors and trim were placed. Bench `logic` at tt ended with 0 failed cases of 32 and
0 unknown outputs. The eyes with the data path's offset taken out are the project's own rows
(`signoff/pending`): the long channel's is closed at tt and ff_cold, because the path's offset,
175 to 211 mV of 4 sigma at the slicer input, is a third to a half of the eye, and no offset
correction stands ahead of the slicer yet (`doc/failures.md`, Model).

A later `.ci/run` on a clean clone of a452237, with a nine-instance slicer, was stopped after its lane
had failed at ss_hot (the lane's front-end operating point) and ff_cold (its transient); that slicer
was taken out, and the lane carries a477f7e's slicer and obuf again (`doc/failures.md`, Slicer and
clock). The model, logic and adaptation rows have changed since a477f7e (channel fit, common bit
range, Gray order, the logic around the model): where a cell names `signoff sim`, it is a run after
that CI run, on the cells it names, not a CI figure.

| row | limit | tt | ss_hot | ss_cold | ff_cold | source, bench |
|---|---|---|---|---|---|---|
| PRBS7 errors through the long channel | 0 | 0 | 0 | 0 | 0 | schematic, `lane` |
| bits compared | at least 381 | 416 | 416 | 416 | 416 | schematic, `lane` |
| slicer-input eye height (the row asks for extraction) | at least 80 mV at ss | 440.8 | 327.5 | 503.1 | 511.9 | schematic, `lane` |
| slicer-input eye width (the row asks for extraction) | at least 0.5 UI at ss | 0.84 | 0.78 | 0.79 | 0.86 | schematic, `lane` |
| slicer-input eye width, stretch | at least 0.6 UI | 0.84 | 0.78 | 0.79 | 0.86 | schematic, `lane` |
| boost at 5 GHz, lowest codes | at most 3 dB | 1.26 | 0.67 | 0.91 | 1.99 | schematic, `boost` |
| boost at 5 GHz, highest codes | at least 18 dB | 28.1 | 25.1 | 29.3 | 29.1 | schematic, `boost` |
| return loss, worst to 5 GHz | at least 10 dB | 17.5 | 15.9 | 16.3 | 18.1 | schematic, `return_loss` |
| return loss at 125 C and 2.375 V (the project's own row) | at least 10 dB | 17.2 | 15.9 | 15.9 | 17.9 | schematic, `return_loss` |
| slicer, wrong decisions at ±20 mV, 30 mismatch samples | 0 | 0 | 0 | 0 | 0 | schematic, `slicer` |
| worst fit error, both channels, 10 MHz to 10 GHz | at most 0.25 dB | 0.019 | 0.019 | 0.019 | 0.019 | model |
| short and long channel loss at 5 GHz | 3.9 to 4.1, 15.9 to 16.1 dB | 4.00, 16.00 | 4.00, 16.00 | 4.00, 16.00 | 4.00, 16.00 | model |
| eye height and width at 1e-12, long channel | at least 40 mV, 0.3 UI | 354.0, 0.64 | 275.4, 0.54 | 419.4, 0.58 | 424.4, 0.69 | model |
| eye height and width at 1e-12, short channel | at least 40 mV, 0.3 UI | 628.6, 0.82 | 486.6, 0.79 | 709.2, 0.79 | 739.9, 0.84 | model |
| eye height and width at 1e-12, 20 dB channel, stretch | at least 40 mV, 0.3 UI | 301.0, 0.59 | 210.6, 0.48 | 359.0, 0.54 | 344.5, 0.64 | model |
| adaptation settling, long and short channel | at most 400 us | 86.2, 74.7 (`signoff sim`, after that run) | not run | not run | not run | model with the logic, `model` |
| 30 dB channel reported out of reach | 1 | 1 (`signoff sim`, after that run) | not run | not run | not run | model with the logic, `model` |
| model's slicer-input eye height against the transistors', same bits and codes | at most 20 % | 0.9 | 3.9 | 2.6 | 2.6 | schematic and model, `lane` |
| energy from both supplies | at most 15 pJ/bit at tt | 12.6 | 11.0 | 10.6 | 14.6 | schematic, `lane` |
| logic bench failures, unknown outputs after reset | 0, 0 | 0 of 32 cases, 0 (`signoff sim`, after that run) | | | | `logic` |
| flow slack at slow and fast, violations | at least 0 ns, 0 | not built | | | | `flow` |
| largest npn13G2 Vce in the clock path (the project's own row) | at most 1.4 V | 1.26 | 1.19 | 1.34 | 1.31 | schematic, `divider` |

The lane runs PRBS7 through the long channel at codes 31, 16, 0 (fixed by hand until the logic finds
them). It starts from power-up: both supplies ramp over 2 ns, the bench clock toggles from t = 0, the
pattern starts at 2 ns, the clock divider's reset ends at 8 ns, and bits are compared from 18 ns to the
end at 60 ns. The bench clock is placed at the middle of the slicer-input eye that the model predicts
for the corner and codes, 3 ps early because the latch decides a few picoseconds after its clock
crosses. ngspice's devices are silent in transient, so these bit counts say nothing of a low error
rate. Other lane figures from the same run:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| power from both supplies (mW) | 126.3 | 110.1 | 105.9 | 146.0 |
| model's eye height at the slicer input, same bits (mV) | 444.7 | 340.1 | 516.0 | 525.2 |
| clock from the measured eye middle at the slicer input (ps) | -3.5 | -3.9 | -4.0 | -4.2 |
| CPU seconds, the model's runs (input operating point, AC at the lane's codes, clock buffer) | 30 | 33 | 22 | 35 |
| CPU seconds, main run (60 ns) | 1,576 | 1,407 | 1,928 | 2,144 |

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

### Lane cost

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

### Power of each block

Bench `power` runs each group of blocks from its own supplies at tt, with 100 uA into each bias input
as the bias block gives, and prints its mean power from 8 to 10 ns (the bias block's figure is its own
overhead, with its outputs open). The CMOS deserialiser's switching power comes from bench `deser`.

| group | blocks | mW |
|---|---|---|
| stage 1 | `ctle1`, `blend1`, `alpha_dac`, `rx_term` at code 31 | 15.4 |
| stage 2 | `ctle`, `blend`, `alpha_dac` at code 16 | 15.2 |
| stage 3 | `blend`, `alpha_dac` at code 0, `ctle` off | 9.9 |
| obuf | `obuf` | 10.5 |
| limiter | `limamp`, `swing_dac` | 3.7 |
| detectors | two `det_sel`, two `pwrdet`, `det_trim`, `det_cmp` | 6.4 |
| clock | `clkbuf`, two `div2` | 12.0 |
| slicers | two `slicer` | 18.5 |
| first demultiplexers | two `demux12` at 2.5 GHz | 10.6 |
| second demultiplexers | four `demux12_slow` at 1.25 GHz | 11.4 |
| converters | nine `cml2cmos` | 7.9 |
| CMOS | `clkdiv4`, eight `deser14` (`deser`) | 1.1 |
| bias | `bias`, its own overhead | 1.2 |
| sum | | 123.9 |

The groups' figures come from `signoff sim signoff/scire.toml power --corner tt` on the schematic of commit 4253657's cells
(the eight-instance slicers and obuf at half its former output resistance), but for the limiter and
detector groups, which were run again on the cells of this README's commit (`swing_dac` with its enable,
the redrawn `pwrdet`, both `det_sel` and the 8-bit `det_trim`). With those cells the lane at tt draws
130.1 mW, 13.0 pJ/bit (`signoff sim signoff/scire.toml lane --corner tt` on the same cells). The lane at tt draws
126.3 mW (`signoff sim` of the lane at tt, before the CI run below), 6.4 mW more than this sum; there
every block takes its bias from the bias block (93 to 106 uA an output, against the bench's ideal
100 uA), and the difference has not been broken down further. The four `demux12_slow` save 9.8 mW
against four `demux12`, and the hand-drawn CMOS about 2.5 mW against the standard cells, while the
slicers and obuf take 9.6 mW more than the four-instance slicers and the former obuf did (13.6 and
5.8 mW); the lane's energy at tt is 12.6 pJ/bit, over the 12.5 pJ/bit that the lane had before the
slicer, obuf, demultiplexers and CMOS were redrawn, and inside the specification's 15 pJ/bit.

Other figures from the block benches, at tt unless stated:

| block | figure | value |
|---|---|---|
| channels | loss at 5 GHz, short and long (ngspice AC) | 4.003 dB, 16.000 dB |
| channels | worst error against C(f,l), 10 MHz to 10 GHz | 0.004 dB, 0.011 dB |
| rx_pad | pin capacitance | 149.7 fF |
| eq_stage | boost at code 31 at ss_hot, stages 1, 2, 3 (`eq_ac`) | 11.0, 8.1, 8.0 dB |
| eq_stage | worst 1 dB compression margin over the level plan (`eq_compression`, ff_cold) | 3.6 dB |
| slicer | smallest input at the sampling instant with ±20 mV set at DC (`slicer`, 30 samples at every corner, schematic, commit 4253657's cells, obuf then loaded by a pwrdet where it now drives a det_sel; the bench's load is a stand-in for demux12, see `signoff/pending`, `slicer_bench`) | 16.3 to 19.1 mV |
| slicer | offset 4 sigma (four times the sample sigma) and memory (`signoff sim signoff/scire.toml slicer_offset --corner C --samples 30` at every corner on commit c6678e7, each slicer into `demux12`, schematic; budget 10 and 3 mV) | 8.4 mV tt, 10.3 mV ss_hot, 7.4 mV ss_cold, 7.1 mV ff_cold; memory -0.25 to 0.75 mV tt, 1.25 to 3.0 mV ss_hot, 0.25 to 1.75 mV ss_cold, 0 to 0.5 mV ff_cold |
| divider | output periods, I to Q delay of the first divider (`divider`, four corners) | 400 and 800 ps, 97 to 98 ps |
| demux chain | setup and hold margins at every demultiplexer's input, errors in 19 words (`demux_chain`, real slicers, four corners) | 85 to 306 ps, 0 |
| demux chain | current from `vcc` of `demux12` and `demux12_slow`, each with 0.1 mA of bias in (`demux_chain`, tt) | 2.03 and 1.04 mA |
| demux chain | largest npn13G2 Vce in the six demultiplexers (`demux_chain`, four corners) | 1.28 V |
| demux chain | first-stage margins and errors with the slicers' output swing a fifth lower (`demux_chain`, slicer bias 78 uA, tt and ss_hot) | 87 to 112 ps, 0 |
| deser14 | shift register's setup and hold slack at 1.25 GHz, word clock to output, errors (`deser`, four corners, schematic, commit cfcf301's cells) | 362 to 391 ps, 67 to 107 ps, 327 to 673 ps, 0 |
| deser14 | C2MOS flip-flop's setup and hold at its local clock (`deser`, tt and ss_hot, same run) | 156 and -39 ps, 230 and 5 ps |
| deser14 | word latches' margins to the closing load edge, least held level from mid-supply of the word outputs and the clk_word master (`deser`, four corners, same run) | 498 and 125 ps or more, 475 mV or more |
| deser14 | word outputs with `clkdiv4`'s reset held 1 us, clock and data running: least distance from mid-supply, largest from the rail, current of four standard-cell inputs (`deser`, four corners, same run; without the keepers 128 mV, 467 mV and 0.40 uA, and 153 mV above `vdd_lv` at ss_hot) | 566 mV, 5.1 mV, 2.4 nA |
| clkdiv4, deser14 | energy a word of the divider and eight deserialisers (`deser`, tt, same run) | 3.6 pJ (11.5 pJ with the standard cells) |
| bias | output current over corners (`bias`, each output loaded like the slicer's input) | 93.0 to 106.4 uA |
| bias | every output within 5 % after a 2 ns power-up, and after enable (`bias`, four corners) | 7.7 to 12.2 ns, 13.3 to 18.8 ns |
| limamp | swing per code, gain at code 0, largest Vce (`limamp`, four corners) | 36 to 39 mV, 23 to 32 dB, 1.32 V |
| pwrdet | filter corners, high-pass and `lf`, at tt, ss_hot, ff_cold, ss_cold (`pwrdet`, schematic, commit 42bb16c; ss_cold on 8b89bde, whose filters are the same) | 799, 654, 990, 664 MHz; 203, 172, 244, 167 MHz |
| pwrdet | time constant, high-pass and `lf`, same runs | 0.31, 0.31; 0.35, 0.38; 0.26, 0.26; 0.37, 0.38 us |
| pwrdet | current from vcc in high-pass and `lf` mode besides its 0.1 mA reference (`pwrdet`, tt; over corners) | 0.399, 0.411 mA; 0.373 to 0.446 mA |
| pwrdet | slope at 200 mV, high-pass and `lf` (`pwrdet`, tt; over the four corners) | 11.8, 12.7 mV/dB; 11.1 to 14.9, 10.2 to 15.2 mV/dB |
| pwrdet | selectivity 5 GHz against 100 MHz, high-pass mode and `lf` mode (`pwrdet`, four corners) | 16.7 to 22.1 dB, 54 dB and more |
| pwrdet | output range over corners, levels and modes; largest Vce (`pwrdet`) | 1.21 to 1.76 V; 1.26 V |
| det_cmp | offset sigma with `swap` low, and of the chopped mean (`det_cmp`, 30 samples at tt and ss_hot) | 0.99 and 1.03 mV; under 0.01 mV |
| det_cmp | decision time at 2 mV overdrive, either `swap` (`det_cmp`, four corners) | 28 to 37 ns |
| det_sel | gain from a and from b at 100 MHz, 1 GHz and 5 GHz into the signal detector (`det_sel`, four corners) | +0.59 to +1.15, -0.19 to +0.63, -2.19 to -0.33 dB |
| det_sel | b less a, 3 sigma of 30 samples at 1 and 5 GHz (`det_sel`, tt, ss_hot, ss_cold, ff_cold) | 0.044, 0.031; 0.047, 0.061; 0.055, 0.052; 0.039, 0.016 dB |
| det_sel | current with `cal` low and high; largest npn13G2 Vce at 400 mV, 5 GHz (`det_sel`, tt; four corners, 30 samples) | 0.590, 0.595 mA; 1.37 V |
| pwrdet_trim | the pair placed as in the receiver (limiter with swing_dac, a det_sel ahead of each detector, bias block, 8-bit det_trim): mismatch sigma at swing code 4, high-pass and `lf` (`pwrdet_trim --samples 30 --at first_code=4 --at last_code=5`, schematic, commit 42bb16c; runs stopped at 25 samples at tt and 20 at ss_hot; against 0.45 dB) | tt: 3.9 mV, 0.47 dB; 7.2 mV, 1.15 dB. ss_hot: 4.2 mV, 0.47 dB; 7.2 mV, 0.93 dB (dB as the mV sigma over the mean slope, 8.3 and 6.3 mV/dB at tt) |
| pwrdet_trim | trim codes needed at swing codes 4 and 5 and found by bisection at code 4, against -128 to +127; largest residual (same runs) | high-pass -9 to +17 (tt, ss_hot); `lf` -27 to +19; no code at a limit; residual under 0.75 mV |
| det_trim | shift at codes -128 and +127 against code 0 of one detector (worst sample), mean step, smallest and largest of the 255 steps, supply current, sg13_lv terminals (`det_trim`, schematic, 30 samples a corner, commit 8982e5b's cell; signoff voids the runs whose sweep met the detector's HBT NaN and was taken up again: 1, 8, 2 and 0 of 30 at tt, ss_hot, ss_cold, ff_cold) | tt -80.2 and +79.5 mV, mean 0.626 to 0.723 mV, steps 0.560 to 0.833 mV; ss_hot -85.7 and +84.7 mV, mean 0.668 to 0.745 mV, steps 0.602 to 0.841 mV; ss_cold -81.4 and +80.5 mV, mean 0.635 to 0.735 mV, steps 0.553 to 0.860 mV; ff_cold -75.7 and +75.0 mV, mean 0.591 to 0.699 mV, steps 0.523 to 0.813 mV; monotonic in every sample; 47.6 uA at most; 1.26 V at most |

## Model

The model (`model/`) builds the statistical eye at the slicer input from the channel and the
blocks at the corner that it runs at. Each channel's S21 is the lane's own ladder without its
coupling capacitor, with its delay taken out, vector-fitted with scikit-rf from 10 MHz to 40 GHz
(15 real starting poles, no constant term), its residues solved again with the DC gain held at the
ladder's. The bench prints the fit's worst error against its ladder to 40 GHz (`fit_error_40ghz_db`),
its largest residual there against the DC gain (`fit_residual_40ghz_db`) and its DC gain error.
ngspice then gives, at that corner: each stage's transfer into its real load at all 32 codes (one AC
run a code, every stage at that code; a code whose operating point fails runs again from a
neighbour's, or the bench fails), the pad network and `obuf` into both slicers and the
adaptation blocks, the front end's noise at the slicer input from `.noise` at the chosen codes, the
slicer's track-mode offset in 30 seeded mismatch runs, the data path's offset at the slicer input
(v(dp) - v(dn) with no input) in 30 seeded operating points at each eye's codes, the clock buffer's
delay from a short transient, and the block benches `limamp`, `pwrdet` and `det_cmp`. The pulse response of channel and
cascade gives the cursors, and the eye at 1e-12 combines them with Gaussian noise and dual-Dirac
jitter.

Until the logic exists, each channel's eye is taken at the codes that open its noise-free worst-case
eye most among those that the adaptation can end on (stages engaged in order, earlier ones at 31).
The noise is the front end's own, from `.noise`. The jitter is assumed: 0.5 ps rms random and 5 ps
dual-Dirac, for the bench transmitter and clock, because ngspice's devices are silent in transient
and the bench clock is ideal. The eye rows of the specification take the statistical eye with that
noise and jitter. Beside the short and long channels' eyes the bench prints the data path's and the
slicer's offsets at the slicer input, 4 sigma of 30 mismatch samples each, and the eye less twice that
(`offset_4sigma_long_mv`, `path_offset_4sigma_long_mv`, `eye_height_long_with_offset_mv`), since an
offset moves the threshold off the eye's middle; those eyes are the project's own rows. The lane's
comparison uses the eye without offsets, because the lane has no mismatch.
The model is linear: the stages' compression (bench `eq_compression`) is not in it.

The figures below come from the model bench at each corner, on the schematic blocks with the
adaptation blocks attached, in the CI run of b0ccb78 named under Results. Its eyes are those of the run before it, because the
cells that the model reads are unchanged but for `swing_dac`'s wire loads, which lower the limiter's
swing by about 0.3 mV. The error rate is an estimate with the
noise and jitter stated.

| figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| worst fit error, both channels, 10 MHz to 10 GHz (dB) | at most 0.25 | 0.019 | 0.019 | 0.019 | 0.019 |
| short and long channel loss at 5 GHz, from the fit (dB) | 3.9 to 4.1, 15.9 to 16.1 | 4.00, 16.00 | 4.00, 16.00 | 4.00, 16.00 | 4.00, 16.00 |
| eye height at 1e-12, long channel (mV) | at least 40 | 340.9 | 269.2 | 401.6 | 405.2 |
| eye width at 1e-12, long channel (UI) | at least 0.3 | 0.63 | 0.54 | 0.58 | 0.69 |
| codes of that eye, long channel | | 31, 31, 1 | 31, 31, 1 | 31, 31, 0 | 31, 31, 2 |
| eye height at 1e-12, short channel (mV) | at least 40 | 607.8 | 469.2 | 681.3 | 725.1 |
| eye width at 1e-12, short channel (UI) | at least 0.3 | 0.78 | 0.78 | 0.78 | 0.83 |
| codes of that eye, short channel | | 23, 0, 0 | 16, 0, 0 | 19, 0, 0 | 26, 0, 0 |
| eye height and width at 1e-12, 20 dB channel (stretch) | at least 40 mV, 0.3 UI | 284.4, 0.58 | 203.2, 0.48 | 345.1, 0.54 | 324.8, 0.62 |
| eye height and width at 1e-12, 30 dB channel, all codes searched | none | 66.5, 0.24 | 42.0, 0.17 | 101.3, 0.23 | 10.8, 0.17 |
| front-end noise at the slicer input, long channel codes (mV rms) | | 4.49 | 3.12 | 4.31 | 6.74 |
| slicer track-mode offset sigma, 30 seeds (mV) | | 2.39 | 3.21 | 1.96 | 1.82 |
| limiter swing, code 0 and code 15 (mV) | | 166, 733 | 177, 763 | 176, 768 | 158, 691 |
| detector time constant, high-pass and `lf` (us) | | 0.30, 0.30 | 0.34, 0.38 | 0.38, 0.39 | 0.24, 0.25 |
| comparator offset, `swap` low and high (mV) | | -0.03, 0.03 | -0.43, 0.44 | -0.27, 0.27 | 0.19, -0.19 |
| CPU seconds of the model bench (its ngspice runs), in the same CI run | | 532 | 703 | 701 | 683 |

The eye heights in this table keep the offsets. The offsets and the eyes with them taken out, on the
cells with the detector pair placed, are in the table of Results (With the detector pair in the
receiver).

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

The slicer's track-mode offset leaves out the latch pair's mismatch, which adds while it
regenerates, so it reads about half of what bench `slicer_offset` finds by bisection in transient
(3.6 mV at tt, 5.3 mV at ss_hot). The two detectors differ by about 1 dB (one sigma) on equal inputs,
which the comparator's chopping does not remove (design review 18).

The lane runs the model again at its own corner and codes. It builds the model's slicer-input
waveform for the lane's own bits, measures its eye over the same bits as the transistors' eye took
(`eye_first_bit`, `eye_bits`), and prints `model_error_pct`, the difference of the two eye heights
against the transistors'. An eye closed in either gives no `model_error_pct` (a line says why), so
its row fails while the lane's other figures still print. The streams' lags are compared modulo
PRBS7's period of 127 bits. It also
places the bench clock at the middle of the model's eye, after the clock buffer's delay.

![channel loss](doc/channel_loss.png)
![long channel eye](doc/eye_long.png)
![short channel eye](doc/eye_short.png)
![long channel bathtub](doc/bathtub_long.png)

`make plots` makes these from `python3 -m model.channel --plot` and from the model bench at tt.

### Adaptation around the model

`model/adaptation.py` answers the logic's analog controls with det_cmp's output. The signal detector
reads obuf's output for PRBS7 through the fitted channel and the cascade at the codes (the model's
own stage transfers at every code, the ctle off at code 0 of stages 2 and 3); the reference detector
reads the limiter's output, full-swing NRZ of the same bits at the swing that bench `limamp` gives for
the code, or both read it while `cal` is high. What it assumes, printed with every run:

- each detector's filter is first order at the corners that bench `pwrdet` prints (`hf_corner_mhz`,
  `lf_corner_mhz`);
- the detector is not logarithmic: an input reads as the bench's PRBS7 of the same filtered power, and
  its output is bench `pwrdet`'s curve at that amplitude (linear in dB between 50, 100, 200, 400 and
  750 mV, square law below 50 mV, the last segment's slope above 750 mV), 18 mV/dB in high-pass mode
  and 10 mV/dB in `lf` mode at 200 mV (tt);
- the limiter's edges are those of the pwrdet bench's PRBS7 (30 ps), the transmitter's 50 ps;
- the detectors' mismatch is a gain of the signal detector in dB, a parameter per mode, whose one
  sigma in the ±1 and ±3 sigma cases is the plan's bound for the pair, 0.45 dB in both modes
  (`MISMATCH_SIGMA_HF_DB`, `MISMATCH_SIGMA_LF_DB`; bench `pwrdet_trim` measures it);
- det_trim adds bench `det_trim`'s `step_mv` a code to the reference detector's output over the
  logic's codes -128 to +127 (8 bits, two's complement), held within the bench's `range_low_mv` and
  `range_high_mv`; its printed largest and smallest steps and monotonicity are shown, the steps taken
  as uniform;
- both detectors read through a det_sel: the reference's fixed on the limiter through its b input, as
  the signal's passes the limiter while `cal` is high, so bench `det_sel`'s b gain (the insertion) is
  common to both and moves only their operating points; with `cal` low the signal passes the a input,
  and the bench's `diff_100m_db`, `diff_1g_db` and `diff_5g_db` (b minus a) enter as a loss of the
  signal detector's path that the trim does not see (gains joined linearly in dB over log f);
- the comparator trips at bench `det_cmp`'s offset for the present `swap` (-0.03 and +0.03 mV at tt),
  31 ns after any change of the controls, with the detectors taken as settled (the logic waits 6.7
  time constants);
- with no signal the signal detector reads the front end's noise (from `.noise` at codes 0, 2.14 mV rms
  at tt, white to 10 GHz), and the limiter's output is its limited noise, taken as random full-swing NRZ at 10 GBd.

`model/adapt_cases.py` closes `scire_ctrl`'s adaptation around it in cocotb (Icarus), one simulation a
case, with the word clocks running from clkdiv4's release and PRBS7 on `par` so that the checker
locks. Bench `model` runs the long, short and 30 dB cases and prints `settle_long_us`,
`settle_short_us` and `out_of_reach_30db`; bench `logic` runs all 32 cases and prints `failures`. The
long, short, 30 dB, no-signal and comparator-offset cases run at the RTL's waits (450 clk_ref cycles a
decision); the others at a tenth (52 cycles, the time-out alike) with their settling times scaled
back. Figures at tt (bench `model` and bench `logic`, schematic blocks), from the 7-bit trim of
commit 449ce5e with the plan's filter corners, a 1.0 mV trim step, no det_sel and the one-instance
pair's sigma of 0.9 dB (high-pass) and 1.3 dB (`lf`); the 8-bit trim takes up to one more decision in
each trim, and both benches need the figures above from benches `pwrdet`, `det_trim` and `det_sel`,
so they run again once those cells land:

| case | ends | codes | swing | trims lf, hf | decisions | settling (us) | eye at the codes found | eye at the model's best codes |
|---|---|---|---|---|---|---|---|---|
| long channel | ready | 31, 12, 0 | 3 | 0, 0 | 30 | 86.2 | 356.1 mV, 0.672 UI | 354.0 mV, 0.635 UI at 31, 31, 0 |
| short channel | ready | 14, 0, 0 | 6 | 0, 0 | 26 | 74.7 | 628.6 mV, 0.824 UI | the same codes |
| 30 dB channel | out of reach | 31, 31, 31 | 2 | 0, 0 | 13 | (37.4 to the report) | | |
| no signal | time-out in the adaptation, never ready | 0, 0, 0 | 0 | 0, 0 | 143 | | | |

The eyes are the statistical ones at 1e-12; the best codes are those whose noise-free worst-case
opening is largest, as the model bench picks them. At full codes the signal reads 10.3 dB (long),
18.7 dB (short), 7.7 dB (20 dB) and 1.7 dB (30 dB) more high-frequency power than the `lf`-matched
reference (`excess_hf_*_db`), against the reach table's 4 dB.

In the same run, with the detector pair at ±1 and ±3 sigma of 0.9 and 1.3 dB in the four sign
combinations, the long channel ends at 31, 12, 0 every time (lf trims +12, -13, +32 and -39 codes;
high-pass +16, -17, +49 and -50), and the short channel at 10 to 14, 0, 0; at +3 sigma high-pass with
-3 sigma `lf` the short channel's high-pass trim rails at +63 (doc/failures.md, Model). The 30 dB
channel at ±3 sigma is out of reach, no signal at ±3 sigma times out, a comparator offset of 2 mV
(about one code's high-frequency step) ends the long channel ready at 31, 17, 0, and the limiter's
swing moved by -8.5, -4 and +4 dB ends both channels ready (the short channel at -8.5 dB at 0, 0, 0
with the swing code at 15).

### Registers and sequencer

The logic's registers on its bus (`rtl/regs.sv`, which holds the same table); unused bits and addresses
read 0, writes to read-only fields are ignored:

| address | register | bits | access | meaning |
|---|---|---|---|---|
| 0x0 | CTRL | 0 | rw | enable (1 after reset: the bias runs from reset) |
| | | 1 | w | restart (a one-cycle pulse, reads 0) |
| | | 2 | rw | manual alpha: the codes written to ALPHA1 to ALPHA3 are used |
| | | 3 | rw | PRBS31 (0: PRBS7) |
| 0x1 | STATUS | 2:0 | r | state: 0 off, 1 bias wait, 2 clock check, 3 adapt, 4 lock, 5 ready, 6 halted |
| | | 3 | r | ready |
| | | 4 | r | out of reach |
| | | 5 | r | time-out |
| | | 6 | r | word clock running |
| | | 7 | r | clock lost (sticky until restart) |
| | | 8 | r | a trim code (`lf` or high-pass) at its limit, -128 or +127 |
| | | 9 | r | PRBS lock |
| | | 10 | r | swing at its limit: the signal read less than the reference at swing code 0, or more at code 15; no verdict, the reach step judges |
| | | 11 | r | lock lost (sticky until restart): the checker re-seeded after four words in a row with more than 48 of 64 bits wrong |
| | | 14:12 | r | state whose time-out fired |
| 0x2 to 0x4 | ALPHA1 to ALPHA3 | 4:0 | rw | read: the code driven; write: the manual code |
| 0x5 | SWING | 3:0 | r | swing_dac code |
| 0x6 | TRIM_HF | 7:0 | r | det_trim code found in high-pass mode (two's complement) |
| 0x7 | TRIM_LF | 7:0 | r | det_trim code found in `lf` mode (two's complement) |
| 0x8 | STAGE_EN | 2:0 | r | ctle enables of stages 1 (always on), 2 and 3 |
| 0x9 | PRBS_ERRORS | 31:0 | r | wrong bits counted while locked, and one a word with a run of 7 (PRBS7) or 31 (PRBS31) zeros while unlocked, saturating; 0 from a restart until the checker is enabled again |
| 0xA | SETTLE | 23:0 | r | clk_ref cycles the adaptation took |
| | | 31:24 | r | decisions it took |

The sequencer's states and time-outs, in `clk_ref` cycles of 6.4 ns (`rtl/sequencer.sv`). A decision
takes 450 cycles (2.88 us): SETTLE 407 (2.6 us, 6.7 τ at the slowest measured τ of 0.39 us), twice
CMP_WAIT 20 and 3 cycles of hand-over. The adaptation's decisions, at most: 8 zero trim, 8 `lf` trim,
1 signal check (with a signal present), 4 swing and 1 more at code 0 when the bisection ends there,
8 high-pass trim, 2 to engage stage 1 at 31 and find it short, 2 for stage 2, and for stage 3 one
`lf` decision, the reach check and 32 steps from 31 down to 0: 68 decisions, 196 us.

| state | time-out | cycles | why |
|---|---|---|---|
| bias wait | always taken | 157 (1.0 us) | 50 times the bias block's settling of 19 ns after enable at every corner (bench `bias`) |
| clock check | to_state 2 | 160 (1.0 us) | the first word-clock toggle comes 16 `clk_word` cycles (102 ns) after `clkdiv4`'s release, plus the synchroniser |
| adapt | to_state 3 | 61,200 (392 us) | twice the 68 decisions at most, at 450 cycles each; under the 400 us that a bring-up may take, so any adaptation that ends before it also meets the settling rows; without a signal the adaptation waits at the signal check until it fires |
| lock | to_state 4 | 1,563 (10 us) | the checker's enable crosses in a few `clk_word` cycles, waits 4 more, and locks on 4 clean words (about 100 ns); a hundredfold margin; swapped streams never lock and end here |
| ready, halted | none | | 64 cycles without a word-clock toggle (one every 16 `clk_word` cycles) clear ready and lock and set clock lost |

## Running it

You need the tools of the IHP SG13G2 machine image: ngspice, xschem, the kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. `signoff` judges every row of the specification and ends
its report with a verdict line; only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every
failure stands in `signoff/pending`.

Set up and run the lane at the typical corner (it needs about 30 minutes of one core):

```
make lane
```

Run the tests:

```
make test
```

Both targets first run `make setup`, which installs the Python packages (pytest, NumPy, SciPy,
scikit-rf, matplotlib, cocotb) and checks
that xschem, ngspice, signoff, Icarus Verilog and Yosys are there. `make lane` netlists the xschem cells and runs the `lane`
bench through `signoff sim` at tt, and `make model` runs the model bench there (about 20 CPU minutes). The whole sign-off, as CI runs it, is
`make setup all && signoff run signoff/scire.toml`; it runs the four corners side by side and takes
about an hour on 8 cores. `make review` runs the benches that the design review asked for
(`doc/design_review.rst`) at every corner, which the sign-off leaves out because they have no rows.
`make -j2 crossed` runs the block benches at the crossed corners, outside CI (about 65 minutes);
`doc/crossed_corners.md` says what they are and what they gave.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file, with the sub-cells that a block draws inside itself (`bias_output`, the C2MOS flip-flops) |
| `rtl/` | the logic in synthesisable SystemVerilog, one module a file: data path (`gearbox`, `prbs_gen`, `prbs_chk`), adaptation, sequencer, registers and clock crossings, and the top `scire_ctrl` |
| `spice/` | SPICE levels above the cells (`eq_stage.sp`, the receiver top `scire_rx.sp`), and behavioural stand-ins for development in `spice/behavioural/` |
| `channel/` | the short and long channel ladders and the script that computes their elements |
| `benches/` | ngspice decks, one a bench |
| `model/` | the statistical model (channel fit, block runs, eye), the lane bench and the logic bench (`model/logic.py`, the reset test of `scire_ctrl` in Icarus, then its adaptation closed around the front-end model of `model/adaptation.py` by the cocotb cases of `model/adapt_cases.py` and `model/adapt_bench.py`), with their measurements (Python) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurements, channels and model, `tests/logic/`, the cocotb cases of the logic in Icarus and its Yosys synthesis, and `tests/faults/`, the planted faults |
| `doc/` | design review, design failures |
