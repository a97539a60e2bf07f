# SCIRE

SCIRE is a 10 GBd NRZ receiver lane in IHP SG13G2 for a port of a network switch or retimer. It takes
the signal at two pads, equalises it in three adaptive stages, samples it with a half-rate HBT slicer
pair, demultiplexes it in CML to eight streams at 1.25 Gb/s, converts them to CMOS and deserialises
them to 32 bits at 312.5 MHz. One design serves a 4 dB and a 16 dB channel (loss at 5 GHz). The CML
path runs from 2.5 V, the CMOS logic, bias and DACs from 1.2 V.

```
 pad_p/n ─ rx_pad ─ rx_term ─ eq_stage1 ─ eq_stage2 ─ eq_stage3 ─ obuf ─┬─ slicer (ck0)   ─ demux12 ─┬─ demux12 ×4 ─ cml2cmos ×8 ─ deser14 ×8 ─ w[31:0]
                              (ctle + blend, alpha_dac each)            └─ slicer (ck180) ─ demux12 ─┘      ↑ 1.25 GHz               ↑ 312.5 MHz (clkdiv4)
 bench ck 5 GHz ─ clkbuf ─► slicers, div2 ─ div2 ─ cml2cmos (clock)        bias (self-starting, 40 × 100 uA) ─► every tail, vcm
```

Each equaliser stage is an npn13G2 CTLE (RC emitter degeneration) followed by a Gilbert-cell blend
whose output is (1 - alpha) times the stage input plus alpha times the boosted signal. Both blend
pairs run at constant current and steering quads above them set alpha, so the linear range and the
weights hold at every code.

## Results

RESULTS_TABLE

## Running it

You need the tools of the IHP SG13G2 machine image: ngspice, xschem, the kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. `signoff` judges every row of the specification and ends
its report with a verdict line; only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every
failure stands in `signoff/pending`.

Set up and run the lane at the typical corner:

```
make lane
```

Run the tests:

```
make test
```

`make lane` netlists the xschem cells and runs the `lane` bench through `signoff sim` at tt. The
whole sign-off, as CI runs it, is `make all && signoff run signoff/scire.toml`.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file |
| `spice/` | SPICE levels above the cells (`eq_stage.sp`, the receiver top `scire_rx.sp`), and behavioural stand-ins for development in `spice/behavioural/` |
| `channel/` | the short and long channel ladders and the script that computes their elements |
| `benches/` | ngspice decks, one a bench |
| `model/` | the lane bench and its measurements (Python) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurements and channels |
| `doc/` | design review, design failures |
