# Channel sweep

The lane's adaptation is judged on four channels in bench model and bench logic: short (4 dB at
5 GHz), long (16 dB), 20 dB and 30 dB. The sweep puts the logic's adaptation, closed around the model,
on a grid of channels between them and beyond, so that you can see where it ends well and where it
does not.

## Channels

Each channel is built as the project builds its own (channel/ladder.py and model/channel.py): the
loss C(f, l) = exp(-ks l (1 + j) sqrt(f) - kd l f), drawn as a ladder of high-pass sections and
vector-fitted with the ladder's DC gain held. The sweep sets ks l and kd l so that the channel loses
4 to 30 dB at 5 GHz in 2 dB steps, with 30 %, 60 % and 90 % of that loss in skin effect (the part that
grows as sqrt(f)): 42 channels. Each takes the long channel's sections and delays scaled to its loss
(20 sections and 100 ps of ladder at 16 dB), with no fewer than the short channel's 8 sections and
1 ns. The long channel itself has 62.6 % of its loss in skin effect and the short one 40 %.

Before a channel is used, its ladder must lose its stated loss at 5 GHz within 0.1 dB, and so must
its fit; the ladder's skin share, from its loss at 5 GHz and at 1.25 GHz, must be within 0.02 of the
stated share. On these channels the ladders are within 0.02 dB and the fits within 0.05 dB.

## What each case runs

At each corner the sweep runs the model's parts once (adapt_bench.model_inputs: the front end's AC at
every code, its noise at codes 0 and the block benches that the loop reads), then each channel's case
in Icarus at the short waits, which find the same codes as the RTL's own waits (the model's readings
do not depend on the wait). The model eye is the statistical eye at 1e-12 with the front end's noise
from .noise at the codes and the model's assumed jitter, taken at the codes that the logic found and
at the best reachable codes (the reachable codes that open the noise-free worst-case eye most).

## The aim

Each case should end in one of two ways:

- ready, with the model eye at the codes found at least 40 mV high and 0.3 UI wide (the model eye
  rows' limits) and, in height and in width, within 10 % of the best reachable codes' eye;
- out of reach.

It must never end ready with a closed eye. A case that ends otherwise (a time-out, ready without
lock, or driving the model at settings that it has no transfer for) misses the aim. The tables also
list apart the cases that end out of reach although the best reachable codes open the eye to 40 mV
and 0.3 UI: those meet the aim, but there the lane would not come up where it could.

## Running it

```
make sweep
```

runs `signoff sim benches/sweep.toml sweep --corner CORNER` at tt and ss_hot side by side, one core
each, and keeps signoff's output in `build/sweep/CORNER.txt` and each corner's table in
`build/sweep/tables.md`. It fails when a corner fails to run or a case misses the aim. The bench
is kept out of signoff/, so CI does not run it.

## Results
