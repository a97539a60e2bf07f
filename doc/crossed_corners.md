# Crossed corners

The four locked corners move process, temperature and supply together: `tt`; `ss_hot` and `ss_cold`
(slow devices, resistors, capacitors and HBTs at wcs, 2.375 V and 1.14 V, at 125 C and -40 C); and
`ff_cold` (fast, bcs, 2.625 V and 1.26 V, -40 C). The specification lets each of them move on its own:
both supplies within 5 % and the temperature from -40 to 125 C, with the kit's process corners under
them. The crossed corners are the combinations that the locked corners leave out, each chosen to be the
harsh one for what it threatens:

| crossing | MOS | HBT | resistors, capacitors | vdd, vdd_lv | temp | what it threatens, and why this temperature and supply |
|---|---|---|---|---|---|---|
| `ss_cold_hv` | ss | wcs | wcs | 2.625 V, 1.26 V | -40 C | safe area: the largest Vbe with the highest supplies pushes followers and off clock transistors towards BVceo (1.4 V) and sg13_lv devices towards 1.32 V |
| `ff_hot_lv` | ff | bcs | bcs | 2.375 V, 1.14 V | 125 C | the smallest Vbe and gm a milliamp, leakage, fast MOS tails and switches, all at the least headroom |
| `rc_fast_q_slow` | ss | wcs | bcs | 2.375 V, 1.14 V | 125 C | gain, swing and boost: loads and degeneration are low, while the emitter resistance kT/qI (highest at 125 C), the slow HBTs' fT and the capacitors' reactance do not follow them down; the low supply leaves the least headroom |
| `rc_slow_q_fast` | ff | bcs | wcs | 2.375 V, 1.14 V | -40 C | headroom and compression: the largest I R drops with the largest Vbe (cold) at the low supply, the most DC gain, the most capacitance |

The locked corners stay as they are: `signoff/scire.limits.toml` is not edited.

## Running them

You run every crossing with

```
make -j2 crossed
```

It netlists the cells, then runs each bench of its list at each crossing through
`signoff sim benches/crossed.toml BENCH --corner CROSSING`, prints a line before and after each run
(with the exit status and CPU seconds), and keeps signoff's output and ngspice's log in
`build/crossed/BENCH.CROSSING.txt` and `.run.log`. Each bench runs its crossings one after another, so
`-j2` runs two benches side by side and never two ngspice runs of one bench at once. The target fails
and names the runs that failed. A whole run takes about 65 minutes with `-j2` (about 120 CPU minutes):
`demux_chain`, first in the list, runs its four crossings one after another in 60 CPU minutes, while
the other benches share the second slot. To run one bench at one crossing while you design:

```
signoff sim benches/crossed.toml divider --corner ss_cold_hv
```

Two runs of one bench side by side need their own folders (`--out`): signoff refuses a second run into a
folder in use.

`benches/crossed.toml` is a configuration of kind models of its own, with the kit, the cells and
`[spice]` of `signoff/scire.toml`, the four crossings as its `[[corner]]` entries and the benches below.
It lives outside `signoff/`, so CI, which runs every configuration there, does not run it. It does not
include the locked limits file, whose corners could not be replaced, so it repeats the locked rows that
its benches print (`boost_low`, `boost_high`, `return_loss`, `clock_path_vce`, and `slicer_20mv` without
its mismatch samples) with their limits, and `signoff sim` judges them at each crossing. `signoff validate benches/crossed.toml` accepts it, and
signoff refused nothing.

Each block bench feeds its blocks from ideal 100 uA references. The bias block's own spread over the
crossings (bench `bias`) is therefore not in the other benches' figures.

The benches of the redrawn blocks, `slicer` (nominal, no mismatch samples), `deser` and `demux_chain`,
are in the list; their results are in their own section below. `slicer_offset` is not.

## Results

The crossings' figures come from `make -j2 crossed` on commit e84accd, on the schematic (estimated
wire loads, nothing extracted). The locked range is the smallest and largest of the same bench at
`tt`, `ss_hot`, `ss_cold` and `ff_cold` through `signoff sim signoff/scire.toml` on the same cells and
benches, except where it says README, which are the README's figures.

The rows that these benches print, judged at each crossing (`slicer_20mv` is in the section below):

| row | limit | `ss_cold_hv` | `ff_hot_lv` | `rc_fast_q_slow` | `rc_slow_q_fast` | locked corners |
|---|---|---|---|---|---|---|
| `boost_low` | at most 3 dB | 0.60 | 1.55 | 1.67 | 1.62 | 0.43 to 1.82 |
| `boost_high` | at least 18 dB | 29.11 | 25.11 | 21.69 | 33.17 | 24.88 to 29.02 |
| `return_loss` | at least 10 dB | 16.36 | 17.92 | 17.79 | 16.42 | 15.90 to 18.12 |
| `clock_path_vce` | at most 1.4 V | 1.368 | 1.151 | 1.125 | 1.347 | 1.192 to 1.345 |

Every row holds at every crossing. The figures of each bench (CPU seconds of the whole run: 3,184,
of which `pwrdet` 1,292 and `bias` 924):

| bench | figure | `ss_cold_hv` | `ff_hot_lv` | `rc_fast_q_slow` | `rc_slow_q_fast` | locked corners |
|---|---|---|---|---|---|---|
| `return_loss` | worst return loss to 5 GHz (dB) | 16.36 | 17.92 | 17.79 | 16.42 | 15.90 to 18.12 |
| `return_loss` | pin capacitance at 5 GHz (fF) | 181.0 | 162.2 | 164.8 | 179.3 | 156.1 to 187.4 |
| `return_loss` | differential input at 10 MHz (ohm) | 108.0 | 92.6 | 92.6 | 108.0 | 91.3 to 109.9 |
| `pad_capacitance` | pad and ESD capacitance (fF) | 156.9 | 142.7 | 142.7 | 157.4 | 137.3 to 162.3 |
| `boost` | boost at 5 GHz, lowest codes (dB) | 0.60 | 1.55 | 1.67 | 1.62 | 0.43 to 1.82 |
| `boost` | boost at 5 GHz, highest codes (dB) | 29.11 | 25.11 | 21.69 | 33.17 | 24.88 to 29.02 |
| `boost` | cascade DC gain, highest codes (dB) | -0.68 | -3.90 | -8.14 | 3.77 | -3.99 to 0.28 |
| `eq_ac` | stage 1 boost at code 31 (dB) | 11.97 | 10.22 | 9.27 | 13.02 | 10.96 to 11.97 |
| `eq_ac` | stage 2 boost at code 31 (dB) | 9.44 | 8.03 | 6.99 | 10.73 | 8.07 to 9.42 |
| `eq_ac` | stage 3 boost at code 31 (dB) | 9.31 | 7.83 | 6.86 | 10.49 | 8.05 to 9.28 |
| `eq_ac` | stage 2 direct path -3 dB (GHz) | 32.6 | 30.4 | 24.6 | 42.7 | 21.4 to 49.2 |
| `eq_headroom` | smallest signal-pair Vce (V) | 0.578 | 0.435 | 0.444 | 0.536 | 0.401 to 0.585 |
| `eq_headroom` | largest signal-pair Vbc (V) | 0.406 | 0.365 | 0.382 | 0.409 | 0.381 to 0.421 |
| `eq_headroom` | smallest steering Vce (V) | 0.676 | 0.543 | 0.627 | 0.624 | 0.603 to 0.682 |
| `eq_headroom` | smallest tail drain voltage (V) | 0.374 | 0.471 | 0.429 | 0.160 | 0.136 to 0.422 |
| `eq_compression` | worst 1 dB compression margin (dB) | 5.42 | 3.43 | 4.17 | 4.05 | 3.57 to 4.95 |
| `divider` | largest npn13G2 Vce, run (V) | 1.368 | 1.151 | 1.125 | 1.347 | 1.192 to 1.345 |
| `divider` | largest npn13G2 Vce, operating point (V) | 1.342 | 1.098 | 1.108 | 1.323 | 1.172 to 1.320 |
| `divider` | first divider I to Q (ps) | 97.9 | 98.2 | 97.9 | 98.3 | 97.7 to 98.4 |
| `bias` | output current, each output loaded like the slicer (uA) | 97.0 | 102.4 | 118.1 | 81.6 | 93.0 to 106.4 |
| `bias` | settling after a 2 ns power-up (ns) | 10.7 | 8.8 | 11.1 | 10.1 | 7.7 to 12.2 |
| `bias` | settling after enable (ns) | 16.8 | 16.7 | 17.2 | 16.0 | 13.3 to 18.8 |
| `bias` | largest sg13_lv voltage, any state (V) | 1.295 | 1.168 | 1.177 | 1.199 | 1.158 to 1.292 |
| `bias` | off leakage per output, enable low (nA) | 0.001 | 202 | 10.8 | 0.14 | 0.001 to 10.8 |
| `limamp` | swing, code 0 (mV) | 181.1 | 152.4 | 148.2 | 183.1 | 158.4 to 177.3 |
| `limamp` | swing, code 15 (mV) | 792.3 | 670.6 | 640.3 | 798.1 | 690.7 to 767.9 |
| `limamp` | swing step (mV a code) | 40.7 | 34.5 | 32.8 | 41.0 | 35.5 to 39.4 |
| `limamp` | small-signal gain, code 0 (dB) | 32.6 | 20.8 | 18.5 | 36.1 | 23.0 to 32.3 |
| `limamp` | tail switched at 40 mV, code 15 (%) | 100.0 | 98.6 | 95.6 | 100.0 | 98.9 to 100.0 |
| `limamp` | largest npn13G2 Vce (V) | 1.321 | 1.148 | 1.179 | 1.289 | 1.219 to 1.315 |
| `limamp` | largest sg13_lv voltage (V) | 1.260 | 1.140 | 1.140 | 1.140 | 1.140 to 1.260 |
| `pwrdet` | selectivity 5 GHz against 100 MHz, high-pass (dB) | 23.2 | 26.6 | 26.3 | 23.7 | 22 to 29 (README) |
| `pwrdet` | selectivity 100 MHz against 5 GHz, lf mode (dB) | 81.9 | 82.8 | 85.8 | 79.6 | 67 and more (README) |
| `pwrdet` | lowest output (V) | 1.35 | 1.22 | 1.22 | 1.22 | 1.22 (README) |
| `pwrdet` | highest output (V) | 1.76 | 1.50 | 1.48 | 1.66 | 1.69 (README) |
| `pwrdet` | largest npn13G2 Vce (V) | 1.350 | 1.039 | 1.050 | 1.332 | 1.33 (README) |
| `pwrdet` | time constant, high-pass (us) | 0.35 | 0.25 | 0.24 | 0.37 | 0.24 to 0.38 (README) |
| `pwrdet` | time constant, lf mode (us) | 0.36 | 0.25 | 0.26 | 0.37 | 0.25 to 0.39 (README) |
| `det_cmp` | offset, swap low (mV) | -0.07 | 0.13 | -0.43 | 0.01 | -0.43 to 0.19 |
| `det_cmp` | chopped offset (mV) | under 0.01 | under 0.01 | under 0.01 | under 0.01 | under 0.01 |
| `det_cmp` | decision at 2 mV (ns) | 30.6 | 33.2 | 36.7 | 28.7 | 28.1 to 37.1 |
| `det_cmp` | largest sg13_lv voltage (V) | 1.293 | 1.156 | 1.172 | 1.169 | 1.171 to 1.280 |

## What failed and what was mended

**The return-loss bench found no operating point at `ff_hot_lv`.** gmin and source stepping failed.
The hv MOS models at ff made the difference (the same deck with the hv devices at tt converged), and so
did the bench's 1 Gohm shunt, taken once for ss_hot: with no shunt the same deck converged to 17.92 dB,
so the circuit had its operating point and the solver missed it. `ff_cold` moved to 125 C failed in the
same way. The bench now shunts with 1 Tohm, which converges at all eight corners and leaves the locked
figures as they were (15.90 to 18.12 dB). The project's configuration keeps the case as its own row,
`return_loss_hot_low_supply` in `signoff/scire.toml`, which judges `return_loss.worst_db` at least 10 dB
at every locked corner moved to 125 C and 2.375 V: 17.24 dB (tt), 15.90 dB (ss_hot and ss_cold) and
17.92 dB (ff_cold).

**Stage 2 boosts 6.99 dB at code 31 at `rc_fast_q_slow`**, against its 7.5 dB share of the plan's
cascade budget, which the plan counts at ss_hot (8.07 dB there). The loads and the DC degeneration are
rppd and scale together, while the emitter resistance of the 1 mA pair at 125 C and the zero
capacitor's reactance at 5 GHz (about 100 ohm at 350 fF) do not, so low resistors cut the
high-frequency gain more than the DC gain (stage 2 at code 31: -2.09 dB at DC and 4.89 dB at 5 GHz,
against -0.90 and 7.17 dB at ss_hot). It was not mended. A 541 fF zero capacitor instead of 350 fF
gives 7.51 dB, and 20 ohm instead of 25 ohm in series with it 7.08 dB, so the levers that would restore
the margin are the pair's current or the degeneration with its loads, which move the level plan and the
lane. The cascade still gives 21.7 dB there, against the plan's 20 dB and the 18 dB row, with stage 1
at 9.27 dB (share 7.5 dB) and stage 3 at 6.86 dB (share 5 dB). The case stands in `signoff/pending` as
`eq_boost_crossed`. signoff cannot express it as a row: a row's `at` moves temperature, supply and
parameters, not the resistor, capacitor and HBT corners.

## Nearest to their limits

Nothing else failed. These figures came nearest to a row, a device rule or the plan's budget:

- **Clock path Vce, 1.368 V at `ss_cold_hv`** (row `clock_path_vce`, at most 1.4 V; 1.345 V at
  `ss_cold`), in the first divider's clock follower, whose collector sits at `vcc`: the high supply adds
  directly to it. At the operating point it is 1.342 V.
- **sg13_lv voltage, 1.295 V in `bias` and 1.293 V in `det_cmp` at `ss_cold_hv`** (rule 1.32 V; 1.292 V in
  `bias` at `ff_cold`), while `en` toggles at 1.26 V.
- **npn13G2 Vce, 1.350 V in `pwrdet` and 1.321 V in `limamp` at `ss_cold_hv`** (rule 1.4 V).
- **Compression margin, 3.43 dB at `ff_hot_lv`** (plan 3 dB; 3.57 dB at `ff_cold`), in `obuf` at the low
  input common mode.
- **Cascade DC gain, -8.14 dB at the highest codes at `rc_fast_q_slow`** (-3.99 to 0.28 dB at the locked
  corners), so the slicer sees about 4 dB less signal there than at `ss_hot` through the same channel.
  The limiter's swing falls with it: 148 to 640 mV, 32.8 mV a code, with a gain of 18.5 dB at code 0 and
  95.6 % of its tail switched at 40 mV at code 15.
- **Bias current, 118.1 uA at `rc_fast_q_slow` and 81.6 uA at `rc_slow_q_fast`** (93.0 to 106.4 uA at the
  locked corners). The reference is set by its resistors, so crossing resistors against transistors moves
  it by about 18 %. The loads are rppd too, so swings that are I R hold, but the other benches here feed
  100 uA. Three runs by hand, outside `make crossed`, with every reference of the bench moved to the bias's
  current at that crossing: `boost` at `rc_fast_q_slow` with 118.1 uA gives a DC gain of -6.58 dB and
  22.63 dB of boost at the highest codes, `eq_ac` there 7.29 dB at stage 2; `divider` at `rc_slow_q_fast`
  with 81.6 uA still divides (400 and 800 ps, I to Q 98.2 ps) with its largest Vce at 1.261 V.
- **Bias leakage with `en` low, 202 nA an output at `ff_hot_lv`** (at most 10.8 nA at the locked corners):
  each tail still draws 0.2 uA with the bias disabled.
- **Tail drain voltage, 0.160 V at `rc_slow_q_fast`**, inside the locked range (0.136 V at `ss_cold`).
- **Detector output, up to 1.76 V at `ss_cold_hv`** (1.69 V in README), inside the comparator's 1.0 to
  1.9 V input range.

## Slicer, deserialiser and demultiplexer chain

The benches of the four redrawn blocks first ran at each crossing on commit 5274d66 (the cells of dd14e62), on
the schematic (estimated wire loads, nothing extracted), each through
`signoff sim benches/crossed.toml BENCH --corner CROSSING` as `make crossed` runs them, two at a time:
`slicer` through `obuf` into both slicers with no mismatch samples (the nominal run), `deser` with the
converters, `clkdiv4` and `deser14`, and `demux_chain` with the clock buffer, both slicers, both dividers,
two `demux12`, four `demux12_slow` and nine converters as loads. CPU seconds: `slicer` 24 to 33 a
crossing, `deser` 86 to 123, `demux_chain` 733 (`ss_cold_hv`), 831 (`ff_hot_lv`), 1,164
(`rc_fast_q_slow`) and 870 (`rc_slow_q_fast`).

The `slicer` figures below are of today's cell: the eight-instance master at 3.2 mA with its
neutralisation drawn as two Nx=6 devices a side, and the obuf of half the output resistance, run again
at the four crossings with `make build/crossed/slicer` (30 to 39 CPU seconds a crossing). The
`demux_chain` figures are of today's cells too, run again with `make build/crossed/demux_chain` (642 to
750 CPU seconds a crossing). The `deser` figures hold as they stand, because neither
the converters nor the CMOS changed.

The slicer was then redrawn again (nine input instances a side, neutralisation two Nx=10 a side, a
100 kohm bleed on each pair's emitter node; commit 9becf37's cells, the bleeds then to the tail), and
`slicer` and `demux_chain` ran once more at the four crossings (`make build/crossed/slicer`, 18 to 35
CPU seconds a crossing, and `demux_chain` through `signoff sim benches/crossed.toml`, 480 to 716). On
those cells: `slicer` made no wrong decision at any crossing, its smallest input at the sampling
instant 21.80, 17.92, 18.73 and 20.68 mV (`ss_cold_hv`, `ff_hot_lv`, `rc_fast_q_slow`,
`rc_slow_q_fast`); `demux_chain` made no error in the chain at any crossing, its first-stage setup and
hold margins 93.2 to 106.0, 94.9 to 104.4, 93.9 to 105.4 and 93.9 to 105.4 ps, its second-stage 93.3
to 305.8 ps, and its largest npn13G2 Vce 1.300, 1.078, 1.091 and 1.278 V. The tables below are of the
cells before. The bleeds' move to `vee` was not run at the crossings, and that slicer was then taken
out again, because it failed the lane at ss_hot and ff_cold in CI (`doc/failures.md`); the tables
below are of the slicer that the lane carries.

Every block works at every crossing: no wrong decision, no word error, no bit error in the chain, and
every margin and budget holds. The slicer's row:

| row | limit | `ss_cold_hv` | `ff_hot_lv` | `rc_fast_q_slow` | `rc_slow_q_fast` | locked corners |
|---|---|---|---|---|---|---|
| `slicer_20mv`, no mismatch samples | at most 0 decisions | 0 | 0 | 0 | 0 | 0 (row `slicer_20mv`: 0 in each of 30 samples at every corner) |

The locked range of `deser` is the smallest and largest of the same bench on the same cells at `tt`,
`ss_hot`, `ss_cold` and `ff_cold` (the README's figures); that of `slicer` is the same nominal bench at
those corners through `signoff sim signoff/scire.toml slicer --samples 0`.
The README's `demux_chain` figures came before the slicer was redrawn (eight instances a side at 3.2 mA);
its column gives the README's range first and, after the semicolon, the same bench at `tt` and `ss_hot`
with the eight-instance master when its neutralisation was twelve Nx=1 devices a side (864 and 776 CPU
seconds).

| bench | figure | `ss_cold_hv` | `ff_hot_lv` | `rc_fast_q_slow` | `rc_slow_q_fast` | locked corners |
|---|---|---|---|---|---|---|
| `slicer` | wrong decisions at ±20 mV, 6 decisions | 0 | 0 | 0 | 0 | 0 |
| `slicer` | smallest input at the sampling instant (mV) | 18.92 | 18.51 | 17.81 | 18.93 | 17.49 to 18.80 |
| `slicer` | obuf DC gain into the slicers and its loads | 1.88 | 1.78 | 1.56 | 2.13 | 1.71 to 1.99 |
| `slicer` | clock edge in its bit at the slicer input (ps) | 50.6 | 52.1 | 49.9 | 52.5 | 49.4 to 52.8 |
| `slicer` | slave output swing (mV) | 339 | 278 | 271 | 318 | 274 to 330 |
| `slicer` | slicer supply current (mA) | 4.13 | 4.32 | 4.18 | 4.05 | 3.89 to 4.31 |
| `slicer` | obuf supply current (mA) | 4.43 | 4.39 | 4.26 | 4.38 | 4.21 to 4.61 |
| `slicer` | obuf largest npn13G2 Vce (V) | 1.169 | 1.033 | 1.053 | 1.167 | 1.024 to 1.187 |
| `deser` | shift register setup slack (ps) | 392.9 | 370.7 | 400.9 | 376.4 | 362.0 to 390.8 |
| `deser` | shift register hold slack (ps) | 90.1 | 48.8 | 88.8 | 70.4 | 67.4 to 107.1 |
| `deser` | flip-flop setup at its local clock (ps) | 169.9 | 150.4 | 223.4 | 144.7 | 122.0 to 229.5 |
| `deser` | flip-flop hold at its local clock (ps) | -32.9 | -9.9 | -23.1 | -26.5 | -39.5 to 5.4 |
| `deser` | data arrival margin to the next clock edge (ps) | 562.8 | 521.1 | 624.2 | 521.1 | 484.0 to 620.3 |
| `deser` | word latches' setup and hold margins (ps) | 525.7, 159.3 | 536.9, 173.2 | 519.1, 140.9 | 510.7, 194.3 | 498.3 to 530.8, 125.2 to 213.2 |
| `deser` | word clock to output, budget 1,600 ps (ps) | 486.2 | 398.0 | 624.7 | 404.9 | 316.8 to 657.8 |
| `deser` | word capture and hold margins at clk_par (ps) | 2016, 1129 | 2024, 1141 | 1982, 1153 | 2005, 1155 | 1976 to 2025, 1130 to 1159 |
| `deser` | clk_word against clk_par (ps) | -73.3 | -44.2 | -75.4 | -56.0 | -95.1 to -38.2 |
| `deser` | held levels from mid-supply (mV) | 540.5 | 475.4 | 467.6 | 483.6 | 475.3 to 537.3 |
| `deser` | word errors in 36 bits | 0 | 0 | 0 | 0 | 0 |
| `deser` | converter rise and fall delay (ps) | 351, 333 | 291, 251 | 385, 389 | 306, 284 | 266 to 405, 228 to 417 |
| `deser` | converted clock duty | 0.478 | 0.450 | 0.506 | 0.473 | 0.452 to 0.526 |
| `deser` | energy a word, divider and eight deserialisers (pJ) | 3.85 | 3.12 | 2.95 | 3.25 | 3.13 to 3.76 |
| `deser` | vdd_lv power, converters, divider, deserialiser (mW) | 0.816 | 0.736 | 0.674 | 0.701 | 0.655 to 0.840 |
| `demux_chain` | first-stage setup and hold margins (ps) | 93.2 to 106.2 | 95.0 to 104.3 | 94.0 to 105.3 | 93.9 to 105.4 | 85.0 to 114.2; 92.5 to 106.7 |
| `demux_chain` | second-stage setup and hold margins (ps) | 93.5 to 305.8 | 95.1 to 304.5 | 94.6 to 304.8 | 94.4 to 305.1 | 92.9 to 306.2; 92.8 to 306.1 |
| `demux_chain` | errors, words of eight bits | 0, 18 | 0, 18 | 0, 19 | 0, 19 | 0, 19; 0, 19 |
| `demux_chain` | largest npn13G2 Vce, six demultiplexers (V) | 1.301 | 1.078 | 1.090 | 1.276 | 1.158 to 1.279; 1.158 to 1.204 |
| `demux_chain` | supply current, demux12 and demux12_slow (mA) | 2.01, 1.03 | 2.06, 1.07 | 2.01, 1.03 | 1.97, 1.01 | 1.92 to 2.07, 0.98 to 1.07; 2.00 to 2.03, 1.03 to 1.04 |
| `demux_chain` | slicer output swing into demux12 (mV) | 357 | 320 | 307 | 348 | 350 to 393; 337 to 369 |
| `demux_chain` | slicer output to stream latency (ps) | 314 to 1013 | 297 to 995 | 320 to 1020 | 293 to 993 | 271 to 1044; 302 to 1044 |

At `ss_cold_hv` and `ff_hot_lv` the word count is 18 because one fewer rising 1.25 GHz edge falls in the
bench's 6 to 20 ns window; the bit alignment is the same at every crossing.

Nothing missed a row or a budget. Nearest:

- **Shift register hold slack, 48.8 ps at `ff_hot_lv`** (67.4 to 107.1 ps at the locked corners). The
  earliest data change after the local clock rises comes 38.9 ps after it (fast MOS; 36.0 ps at
  `ff_cold`), while the C2MOS flip-flop's own hold at its local clock is -9.9 ps there (-31.4 ps at
  `ff_cold`, +5.4 ps at `ss_hot`): its hold grows with temperature and a low supply, its launch is
  shortest with fast devices, and no locked corner joins them. The slack stays positive and no word
  errs. Were more needed, the lever is the flip-flop's own hold, the master closing on its local ck
  edge, rather than delay added between the stages; it was not examined further.
- **Word clock to output, 624.7 ps at `rc_fast_q_slow`**, against the 1,600 ps hand-over budget
  (657.8 ps at `ss_hot`, where the wire capacitance is at wcs).
- **Held levels, 467.6 mV from mid-supply at `rc_fast_q_slow`** (475.3 mV at `ss_hot`). The crossing
  differs from `ss_hot` only in resistors and capacitors at bcs. The word outputs and the clk_word
  master hold on their wire capacitance for 2.8 ns, so the likely cause is the same 125 C leakage
  draining a smaller capacitance; it was not traced node by node.
- **obuf's DC gain into the slicers, 1.56 at `rc_fast_q_slow`** (1.71 to 1.99 at the locked corners;
  1.71 at `ss_hot`, which differs only in resistors and capacitors), for the reason that cuts the
  cascade's DC gain there (above): rppd loads and degeneration at bcs against the emitter resistance of
  slow HBTs at 125 C, which does not follow them down. The bench scales its source by the measured
  gain, so the slicer still sees ±17.8 mV or more and decides right; in the lane the slicer sees that
  much less signal. The slicer's slave swing is lowest there too, 271 mV (274 mV at `ff_cold`), and in
  `demux_chain` the slicers drive 307 mV into `demux12` (337.6 mV at `tt`, 369.1 mV at `ss_hot`), with
  first-stage margins of 94.0 ps or more; the README's run at a fifth less slicer swing (slicer bias
  78 uA, older slicer) kept 87 ps.
- **npn13G2 Vce in the demultiplexers, 1.301 V at `ss_cold_hv`** (rule 1.4 V; 1.279 V at `ss_cold` in the
  README), the high supply adding to it as in the dividers.
- **The smallest slicer input at its sampling instant, 17.81 mV at `rc_fast_q_slow`** (17.49 mV at
  `ff_cold`), where ±20 mV is set at DC: obuf's output pole takes a little of each bit.

## Not run at the crossings yet

- `slicer_offset` (the slicer's offset and memory by bisection) and the `slicer` row with its 30 mismatch
  samples.
- The `model` and `lane` benches, which take 4 and 35 CPU minutes a corner.
- The block benches with the bias block's own currents at each crossing, beyond the two runs by hand
  above.
