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

The 5 GHz clock at `ck_p` and `ck_n` has no termination or bias on chip: drive it DC-coupled through
50 ohm a side, 0.25 V a side open circuit, on a common mode of vcc - 0.2 V, and set its phase so
that the slicers sample mid-eye, because the receiver has no clock recovery. This is how bench
`lane` drives it.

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
| `t7` to `t0` | `det_trim` code, two's complement (-128 to +127, 0.63 to 0.72 mV a code at tt: schematic, bench `det_trim`); a positive code makes the reference detector read more |
| `lf` | high: both detectors read power below about 200 MHz; low: above about 1 GHz |
| `swap` | exchanges the comparator's inputs ahead of its gain and back after it, so its own offset changes sign |
| `compare` | high when the equalised signal's detector reads more than the reference's; valid 100 ns after `swap` moves |

## Training

The logic (`rtl/`, top `scire_ctrl`) brings the lane up on its own after the bias enable: a bias
wait, a check that the word clock runs, the adaptation, and the PRBS checker's lock. The adaptation
runs on `clk_ref`, one decision at a time: it sets the analog controls, waits for the detectors to
settle, and reads `compare` twice with `swap` toggled; it acts only when both readings agree.

1. **Zero and `lf` trims.** With `swen` low the limiter rests at zero, and with `cal` high both
   detectors read it, so `det_trim` is bisected at zero input (8 decisions). The signal check's
   threshold is that code plus 27 (17 to 19.5 mV at tt, from bench `det_trim`'s steps on the
   schematic). With swing code 4, `det_trim` is bisected again in `lf` mode (8 decisions).
2. **Signal present.** At codes 0, `lf` mode, `cal` low, `swen` low and the threshold code, the signal
   must read more than the reference. Without a signal the adaptation waits here until its time-out.
3. **Swing match and high-pass trim.** `swing_dac` is bisected until the two `lf` powers balance. A
   signal that still reads less at code 0 leaves the swing there and sets STATUS bit 10; the reach
   step judges it. At the matched swing, `det_trim` is bisected in high-pass mode.
4. **Alpha search.** In high-pass mode, stage 1 starts at 31 and steps down until the equalised signal
   no longer has more high-frequency power than the reference; a stage that is short at 31 engages
   the next, with one `lf` decision a stage.
5. **Reach.** With all three stages at 31, stage 3 goes to the reach code 11, which gives up 2.8 to
   5.5 dB of high-frequency power over the corners, and the signal must still read more; otherwise
   the lane reports out of reach. Stage 3 then returns to 31 and steps down.
6. Stages left at 0 are powered down, the checker locks, and the lane reports ready.

The reach code is chosen from the model at every corner (bench `model` prints the reach table): the
20 dB channel must pass and the 30 dB channel fail at each, also with the limiter's swing moved by
-8.5 and +4 dB and the `lf` filter's corner moved by ±25 %. Codes 9 to 12 separate every such case at
every corner; code 11 does so with the widest margin, 0.43 dB (the 30 dB channel with the swing 8.5 dB
low at ss_hot). The training trace below shows both channels at tt (`make trace`).

![training trace](doc/training_trace.png)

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

## Results

Every figure below comes from the clean-clone `.ci/run` of commit 6921074 on this machine with an empty HOME, in which the
specification's rows took 2,060 s with 27 of 31 items passed; the 4 that failed are the flow's 3 rows,
not built, and the project's own row of the long channel's eye with the offsets taken out, all in
`signoff/pending`. The three planted faults of `tests/faults/` (obuf's loads ten times too long, the
slicer's latch pair drawn as one m=8 instance, the checker's PRBS7 zero-run window one bit too wide)
each failed its row, in 1,315 s, and the whole run took 3,561 s. The clean-clone run of commit
84ab97e, in which the loop's block benches run the figures that the loop reads alone, printed the same
figure in every row of this table and took 6,791 s on a day when this machine ran about 2.5 times
slower per CPU second (tests 411 s, the specification's rows 3,922 s, the faults 2,440 s, 33,573 CPU
seconds), where commit 0bb8fca had taken 9,008 s on such a day; CI's aim of 30 minutes is not met
(`doc/failures.md`, CI time). Schematic figures are kit devices with estimated wire loads; nothing is extracted
yet. Model figures take the front end's own noise and an assumed jitter of 0.5 ps rms and 5 ps
dual-Dirac, so an error rate from them is an estimate. The lane's bits say nothing of a low error rate.

| row | limit | tt | ss_hot | ss_cold | ff_cold | source, bench |
|---|---|---|---|---|---|---|
| PRBS7 errors through the long channel, bits compared | 0, at least 381 | 0 in 416 | 0 in 416 | 0 in 416 | 0 in 416 | schematic, `lane` |
| codes that the logic found, at which the lane ran |  | 31, 14, 0 | 31, 11, 0 | 31, 12, 0 | 31, 14, 0 | model with the logic, `lane` |
| slicer-input eye height and width (the rows ask for extraction) | at least 80 mV, 0.5 UI at ss; stretch 0.6 UI | 459.9, 0.84 | 321.0, 0.81 | 513.9, 0.83 | 529.2, 0.87 | schematic, `lane` |
| model's slicer-input eye against the transistors', same bits and codes | at most 20 % | 0.29 % | 6.87 % | 4.38 % | 1.78 % | schematic and model, `lane` |
| energy from both supplies (power) | at most 15 pJ/bit at tt | 13.01 (130.1 mW) | 11.35 (113.5 mW) | 10.91 (109.1 mW) | 15.03 (150.3 mW) | schematic, `lane` |
| boost at 5 GHz from the pads to obuf's output (obuf's roll-off included), lowest and highest codes | at most 3 dB, at least 18 dB | 1.26, 28.1 | 0.67, 25.1 | 0.91, 29.3 | 1.99, 29.1 | schematic, `boost` |
| return loss, worst to 5 GHz; at 125 C and 2.375 V (the project's own row) | at least 10 dB | 17.5; 17.2 | 15.9; 15.9 | 16.3; 15.9 | 18.1; 17.9 | schematic, `return_loss` |
| slicer, wrong decisions at ±20 mV, 30 mismatch samples | 0 | 0 | 0 | 0 | 0 | schematic, `slicer` |
| largest npn13G2 Vce in the clock path (the project's own row) | at most 1.4 V | 1.26 | 1.19 | 1.34 | 1.31 | schematic, `divider` |
| worst fit error, both channels, 10 MHz to 10 GHz | at most 0.25 dB | 0.053 | 0.053 | 0.053 | 0.053 | model |
| short and long channel loss at 5 GHz | 3.9 to 4.1, 15.9 to 16.1 dB | 4.00, 15.99 | 4.00, 15.99 | 4.00, 15.99 | 4.00, 15.99 | model |
| eye at 1e-12, long channel, at the codes found (codes) | at least 40 mV, 0.3 UI | 375.1 mV, 0.68 UI (31, 14, 0) | 264.1 mV, 0.62 UI (31, 11, 0) | 447.5 mV, 0.67 UI (31, 12, 0) | 427.4 mV, 0.74 UI (31, 14, 0) | model with the logic, `model` |
| the same at the best reachable codes (codes) |  | 364.3 mV, 0.65 UI (31, 31, 0) | 283.5 mV, 0.55 UI (31, 31, 1) | 427.5 mV, 0.61 UI (31, 31, 0) | 434.5 mV, 0.72 UI (31, 31, 1) | model, `model` |
| eye at 1e-12, short channel, at the codes found (codes) | at least 40 mV, 0.3 UI | 652.6 mV, 0.84 UI (12, 0, 0) | 499.2 mV, 0.80 UI (13, 0, 0) | 714.7 mV, 0.84 UI (10, 0, 0) | 743.7 mV, 0.85 UI (12, 0, 0) | model with the logic, `model` |
| the same at the best reachable codes (codes) |  | 652.5 mV, 0.84 UI (14, 0, 0) | 500.3 mV, 0.80 UI (12, 0, 0) | 739.2 mV, 0.81 UI (14, 0, 0) | 764.0 mV, 0.86 UI (16, 0, 0) | model, `model` |
| eye at 1e-12, 20 dB channel, best reachable codes (stretch) | at least 40 mV, 0.3 UI | 317.4, 0.61 | 220.4, 0.51 | 384.2, 0.57 | 356.9, 0.67 | model, `model` |
| eye at 1e-12, 30 dB channel, best reachable codes |  | 78.1, 0.27 | 55.2, 0.21 | 112.1, 0.26 | 2.9, 0.15 | model, `model` |
| data path and slicer offset, 4 sigma, at the long and short codes found (mV) |  | 172.1, 193.3 | 142.5, 179.6 | 150.1, 152.0 | 197.1, 199.3 | model, `model` |
| long and short eyes less twice that offset (the project's own rows) | at least 40 mV | 31.0, 266.1 | -20.9, 140.1 | 147.2, 410.7 | 33.2, 345.0 | model, `model` |
| adaptation settling, long and short channel | at most 400 us | 83.3, 83.3 | 92.0, 80.5 | 89.1, 89.1 | 83.3, 83.3 | model with the logic, `model` |
| 30 dB channel reported out of reach; corner cases failed | 1; 0 | 1; 0 of 9 | 1; 0 of 9 | 1; 0 of 9 | 1; 0 of 9 | model with the logic, `model` |
| codes whose front-end transfer failed, retried | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | model, `model` |
| logic bench failures, unknown outputs after reset | 0, 0 | 0 of 53 cases, 0 | | | | RTL with the model at tt, `logic` |
| flow slack at slow and fast, violations | at least 0 ns, 0 | not built | | | | `flow` |

The lane starts from power-up: both supplies ramp over 2 ns, the bench clock toggles from t = 0, the
pattern starts at 2 ns, the clock divider's reset ends at 8 ns, and bits are compared from 18 ns to the
end at 60 ns. Before its transient it runs the model and the logic's adaptation at its corner; in the
clean-clone `.ci/run` of commit 84ab97e those runs took 0.32, 0.51, 0.27, 0.25 of the transient's CPU
seconds (tt, ss_hot, ss_cold, ff_cold; 1,901, 1,621, 2,377, 2,660 s of transient), against the aim of a
third (`signoff/pending`, `lane_adaptation_cost`).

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

The groups' figures come from `signoff sim signoff/scire.toml power --corner tt` on the schematic of
commit 4253657's cells, with the limiter and detector groups run again on the cells with the detector
pair placed (`swing_dac` with its enable, the redrawn `pwrdet`, both `det_sel` and the 8-bit
`det_trim`). The lane at tt draws 130.1 mW in the CI run above, 6.2 mW more than this sum; there every
block takes its bias from the bias block (93 to 106 uA an output, against the bench's 100 uA), and the
difference has not been broken down further.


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
delay from a short transient, and the block benches `limamp`, `pwrdet`, `det_cmp`, `det_trim` and `det_sel`
(`pwrdet` and `det_trim` with their `loop_only` switch set, which leaves out the figures that the loop
does not read: pwrdet's reference-side detectors, slopes and selectivity, and det_trim's sweep of every
code; `make review` runs both in full). The pulse response of channel and
cascade gives the cursors, and the eye at 1e-12 combines them with Gaussian noise and dual-Dirac
jitter.

Each channel's eye rows are taken at the codes that the logic's adaptation finds on it, closed around
the model at the same corner, and the eye at the best reachable codes (those whose noise-free
worst-case opening is largest among the codes that the adaptation can end on) is printed beside it.
The noise is the front end's own, from `.noise`. The jitter is assumed: 0.5 ps rms random and 5 ps
dual-Dirac, for the bench transmitter and clock, because ngspice's devices are silent in transient
and the bench clock is ideal. An error rate from the model is an estimate with that noise and jitter.
Beside the short and long channels' eyes the bench prints the data path's and the slicer's offsets at
the slicer input, 4 sigma of 30 mismatch samples each, and the eye less twice that
(`eye_height_long_with_offset_mv`); those eyes are the project's own rows. The model is linear: the
stages' compression (bench `eq_compression`) is not in it.

The lane runs the model and the adaptation again at its own corner, then runs the transistors at the
codes found. It builds the model's slicer-input waveform for the lane's own bits, measures its eye
over the same bits as the transistors' eye took, and prints `model_error_pct`, the difference of the
two eye heights against the transistors'. An eye closed in either gives no `model_error_pct`. The
streams' lags are compared modulo PRBS7's period of 127 bits. The bench clock sits at the middle of the
model's eye, after the clock buffer's delay.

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
  `range_high_mv`, the steps taken as uniform (the loop's run of the bench reads its end codes alone;
  its sweep of every code, with the largest and smallest steps, runs in `make review`);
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

`model/adapt_cases.py` closes `scire_ctrl`'s adaptation around this model in cocotb (Icarus), one
simulation a case, with the word clocks running from clkdiv4's release and PRBS7 on `par` so that the
checker locks. Bench `model` runs the cases of `MODEL_CASES` at its corner (`model/adapt_bench.py`);
bench `logic` runs all the adaptation cases at tt and the checker's cases of `model/checker_cases.py`.
The long, short, 30 dB, no-signal and comparator-offset cases run at the RTL's waits (450 `clk_ref`
cycles a decision), the others at short waits (64 cycles, the time-out alike) with their settling
times scaled back; the model's readings do not depend on the wait.

Bench `model`'s adaptation cases at each corner, from the same CI run (settling at the RTL's waits for
the long, short and 30 dB cases, scaled back from the short waits for the others):

| case | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `long` | ready at 31, 14, 0, swing 4; 83.3 us | ready at 31, 11, 0, swing 1; 92.0 us | ready at 31, 12, 0, swing 5; 89.1 us | ready at 31, 14, 0, swing 6; 83.3 us |
| `short` | ready at 12, 0, 0, swing 6; 83.3 us | ready at 13, 0, 0, swing 3; 80.5 us | ready at 10, 0, 0, swing 6; 89.1 us | ready at 12, 0, 0, swing 8; 83.3 us |
| `30db` | out of reach at 31, 31, 31, swing 2 | out of reach at 31, 31, 31, swing 0 | out of reach at 31, 31, 31, swing 3 | out of reach at 31, 31, 31, swing 3 |
| `long_swing+4db` | ready at 31, 9, 0, swing 0; 99.3 us | ready at 31, 23, 0, swing 0, swing at its limit; 59.6 us | ready at 31, 0, 0, swing 0; 124.8 us | ready at 31, 13, 0, swing 2; 85.1 us |
| `30db_swing-8.5db` | out of reach at 31, 31, 31, swing 13 | out of reach at 31, 31, 31, swing 6 | out of reach at 31, 31, 31, swing 14 | out of reach at 31, 31, 31, swing 15, swing at its limit |
| `30db_swing+4db` | out of reach at 31, 31, 31, swing 0, swing at its limit | out of reach at 31, 31, 31, swing 0, swing at its limit | out of reach at 31, 31, 31, swing 0, swing at its limit | out of reach at 31, 31, 31, swing 1 |
| `30db_lf_corner-25pct` | out of reach at 31, 31, 31, swing 1 | out of reach at 31, 31, 31, swing 0 | out of reach at 31, 31, 31, swing 2 | out of reach at 31, 31, 31, swing 4 |
| `30db_lf_corner+25pct` | out of reach at 31, 31, 31, swing 2 | out of reach at 31, 31, 31, swing 0 | out of reach at 31, 31, 31, swing 3 | out of reach at 31, 31, 31, swing 3 |
| `20db_swing+4db` | ready at 31, 26, 0, swing 1; 51.1 us | ready at 31, 31, 8, swing 0, swing at its limit; 110.6 us | ready at 31, 12, 0, swing 0; 90.8 us | ready at 31, 17, 0, swing 1; 73.8 us |

Bench `logic` at tt ran 45 adaptation cases and 8 checker cases and failed none, with no output
unknown after reset. The long and short channels with the detector pair at ±1 and ±3 sigma end
ready; the 20 dB channel ends ready; the 30 dB channel at ±3 sigma, also with `det_sel`'s b less a at
±0.1 dB, ends out of reach; no signal at 0 and ±3 sigma, with the limiter's noise limited, at its
measured gain with 0 and 7.75 mV offset, or static, times out at the signal check; a 2 mV comparator
offset and the limiter's swing moved by -8.5, -4 and +4 dB end ready. The checker counts single
errors and random bursts of 1 to 100 words exactly on PRBS7 and PRBS31, never reads a dead, inverted
or foreign lane error-free, and a restart shows no old count or lock.

At full codes the signal reads 10.4, 8.3, 11.9 and 11.8 dB (long channel) and 2.0, 1.0, 3.7 and 2.4 dB (30 dB
channel) more high-frequency power than the `lf`-matched reference at tt, ss_hot, ss_cold and ff_cold;
stage 3 at the reach code gives up 3.9, 2.8, 4.3 and 4.8 dB on the 30 dB channel (the model's reach
table, printed by bench `model`).

`doc/channel_sweep.md` runs the adaptation over 42 channels from 4 to 30 dB at tt and ss_hot
(`make sweep`, outside CI) and lists the cases that miss its aim.

## Running it

You need the tools of the IHP SG13G2 machine image: ngspice, xschem, the kit under `$PDK_ROOT`, Icarus
Verilog, Yosys and `signoff`, the project's sign-off command. `signoff` judges every row of the
specification and ends its report with a verdict line; only SIGNOFF PASS is signed off, and SIGNOFF
OPEN means that every failure stands in `signoff/pending`.

Set up and run the lane at the typical corner (the model, the adaptation and the transistor lane;
about half an hour of one core):

```
make lane
```

Run the tests:

```
make test
```

Both targets first run `make setup`, which installs the Python packages (pytest, NumPy, SciPy,
scikit-rf, matplotlib, cocotb) and checks that xschem, ngspice, signoff, Icarus Verilog and Yosys are
there. Other targets:

| target | what it runs |
|---|---|
| `make model` | the model bench at tt: eyes, offsets, the adaptation's cases at the corner |
| `make plots` | the channel-loss, eye and bathtub plots of `doc/` |
| `make trace` | the training trace of `doc/` from the model bench at tt |
| `make sweep` | the channel sweep of `doc/channel_sweep.md`, at tt and ss_hot |
| `make review` | the benches that the design review asked for, at every corner (no rows, so the sign-off leaves them out) |
| `make -j2 crossed` | the block benches at the crossed corners (`doc/crossed_corners.md`) |

The whole sign-off, as CI runs it, is `make setup all && signoff run signoff/scire.toml`; it runs the
four corners side by side.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file, with the sub-cells that a block draws inside itself (`bias_output`, the C2MOS flip-flops) |
| `rtl/` | the logic in synthesisable SystemVerilog, one module a file: data path (`gearbox`, `prbs_gen`, `prbs_chk`), adaptation, sequencer, registers and clock crossings, and the top `scire_ctrl` |
| `spice/` | SPICE levels above the cells (`eq_stage.sp`, the receiver top `scire_rx.sp`), and behavioural stand-ins for development in `spice/behavioural/` |
| `channel/` | the short and long channel ladders and the script that computes their elements |
| `benches/` | ngspice decks, one a bench, and the channel sweep's own configuration (`sweep.toml`), kept out of `signoff/` so that CI does not run it |
| `model/` | the statistical model: channel fit (`channel.py`), block runs (`blocks.py`), eye (`eye.py`, `eyes.py`); the adaptation's front end (`adaptation.py`); the command benches `bench.py` (model), `lane.py` (lane) and `logic.py` (the reset test of `scire_ctrl`, then the adaptation cases of `adapt_bench.py` and `adapt_cases.py` and the checker cases of `checker_cases.py`, built in Icarus by `icarus.py`); the channel sweep (`sweep.py`) and the training trace (`adapt_trace.py`); their measurements (`measure.py`). Each bench imports the parts below it, never the other way |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurements, channels and model, `tests/logic/`, the cocotb cases of the logic in Icarus and its Yosys synthesis, and `tests/faults/`, the planted faults |
| `doc/` | design review, design failures, crossed corners, channel sweep, and the plots |
