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

Both corners were run by `make sweep` on commit 05b0c4d (the adaptation with the zero trim, the signal
check's threshold from it and the reach step at stage 3's code 11), side by side on this machine:
1,101 CPU seconds at tt and 1,501 at ss_hot (18 and 25 minutes). The eyes come from the model, with
every block from its schematic at the corner.

| corner | ready | out of reach | other | miss the aim | ready with a closed eye | out of reach with an open best eye |
|---|---|---|---|---|---|---|
| tt | 33 | 9 | 0 | 9 | 0 | 6 |
| ss_hot | 36 | 6 | 0 | 20 | 0 | 0 |

No case ended ready with a closed eye, timed out or drove the model at settings it has no transfer
for. What misses the aim:

- Every miss is an eye at the codes found more than 10 % below the best reachable codes' in height,
  none in width: the widths at the codes found are 0.91 to 1.14 times the best codes' at tt and 1.00
  to 1.27 times at ss_hot (1.7 on the 28 and 30 dB channels with 30 % skin). The logic matches the
  high-frequency power of the signal to the limiter's reference, and on these channels that stops on
  less boost than the codes that open the noise-free worst-case eye most: at tt the heights are 84 to
  90 % of the best on 9 channels from 8 to 22 dB; at ss_hot, where each code boosts less, 68 to 90 %
  on 18 channels from 6 to 24 dB.
- At ss_hot the 30 dB channel with 30 % skin ends ready at codes 31,31,7 with an eye of 32.9 mV and
  0.308 UI, below the 40 mV row (54 % of the best codes' height), and the 28 dB one with 30 % skin
  ends ready at 31,31,0 with 42.7 mV (47 %). The reach step at stage 3's code 11 lets low-skin
  channels through at ss_hot that it stops at tt (from 26 dB on at every share). Their eyes are not
  closed.
- At tt six channels from 26 to 30 dB end out of reach although their best reachable codes open the
  eye to 101.9 to 260.4 mV and 0.319 to 0.483 UI: within the aim, but there the lane would not come up.

In signoff's log (build/sweep/CORNER.txt) the adaptation bench marks each case that does not end
ready as failed, because each sweep case is given "ready" as its expected ending; the sweep judges by
the aim above and not by those lines.

### The adaptation before the zero trim

The same sweep on commit 74f1269 (the adaptation of commit aaa2b02, before the zero trim and the reach
step at a fixed stage-3 code), `signoff sim benches/sweep.toml sweep --corner CORNER`:

- tt, 753 CPU seconds: 33 ready and 9 out of reach, the same endings; 9 misses on the same channels,
  all an eye more than 10 % below the best (heights 84 to 90 % of the best), none ready with a closed
  eye; 6 out of reach with an open best eye.
- ss_hot, 1,063 CPU seconds: 32 ready, 7 out of reach and 3 time-outs (26, 28 and 30 dB at 90 % skin);
  37 misses. In 23 of them the logic drove the model at a stage code before its enable, because the
  short waits' comparison wait of 4 clk_ref cycles left det_cmp's 37 ns decision at ss_hot unfinished;
  the merged adaptation waits 10 cycles.

### tt

Run: commit 05b0c4d, `signoff sim benches/sweep.toml sweep --corner tt` (`make sweep`), the model from schematic blocks at tt; 1101 CPU seconds.

| loss dB | skin % | fit loss dB | ended | codes found | eye found mV, UI | best codes | best eye mV, UI | aim |
|---|---|---|---|---|---|---|---|---|
| 4 | 30 | 3.995 | ready | 12,0,0 | 662.6, 0.843 | 13,0,0 | 662.4, 0.831 | met |
| 4 | 60 | 3.998 | ready | 12,0,0 | 628.5, 0.841 | 15,0,0 | 633.8, 0.833 | met |
| 4 | 90 | 4.022 | ready | 10,0,0 | 581.0, 0.846 | 19,0,0 | 607.4, 0.823 | met |
| 6 | 30 | 5.980 | ready | 16,0,0 | 628.0, 0.818 | 18,0,0 | 630.5, 0.802 | met |
| 6 | 60 | 5.973 | ready | 14,0,0 | 582.1, 0.823 | 21,0,0 | 595.7, 0.792 | met |
| 6 | 90 | 5.983 | ready | 15,0,0 | 540.8, 0.821 | 29,0,0 | 565.3, 0.795 | met |
| 8 | 30 | 7.975 | ready | 17,0,0 | 595.1, 0.805 | 20,0,0 | 604.2, 0.793 | met |
| 8 | 60 | 7.982 | ready | 19,0,0 | 546.3, 0.799 | 30,0,0 | 565.0, 0.779 | met |
| 8 | 90 | 7.955 | ready | 13,0,0 | 434.9, 0.795 | 31,0,0 | 519.3, 0.791 | MISSED |
| 10 | 30 | 9.978 | ready | 22,0,0 | 577.7, 0.775 | 29,0,0 | 584.3, 0.760 | met |
| 10 | 60 | 9.969 | ready | 16,0,0 | 463.7, 0.780 | 31,0,0 | 530.2, 0.772 | MISSED |
| 10 | 90 | 9.971 | ready | 21,0,0 | 444.6, 0.778 | 31,0,0 | 467.6, 0.780 | met |
| 12 | 30 | 11.981 | ready | 31,9,0 | 546.3, 0.737 | 31,6,0 | 547.6, 0.745 | met |
| 12 | 60 | 11.971 | ready | 31,8,0 | 478.9, 0.748 | 31,0,0 | 487.5, 0.761 | met |
| 12 | 90 | 11.954 | ready | 31,0,0 | 413.6, 0.758 | 31,0,0 | 413.6, 0.758 | met |
| 14 | 30 | 13.985 | ready | 23,0,0 | 450.9, 0.764 | 31,10,0 | 503.5, 0.722 | MISSED |
| 14 | 60 | 13.977 | ready | 31,5,0 | 430.3, 0.736 | 31,6,0 | 431.8, 0.735 | met |
| 14 | 90 | 13.947 | ready | 24,0,0 | 348.2, 0.715 | 31,0,0 | 360.6, 0.723 | met |
| 16 | 30 | 15.990 | ready | 31,11,0 | 452.5, 0.706 | 31,16,0 | 462.2, 0.672 | met |
| 16 | 60 | 15.984 | ready | 31,10,0 | 382.2, 0.697 | 31,31,0 | 371.3, 0.647 | met |
| 16 | 90 | 15.947 | ready | 31,9,0 | 303.8, 0.674 | 31,31,1 | 298.3, 0.667 | met |
| 18 | 30 | 17.992 | ready | 31,11,0 | 385.6, 0.695 | 31,31,1 | 437.7, 0.610 | MISSED |
| 18 | 60 | 17.986 | ready | 31,14,0 | 337.9, 0.655 | 31,31,0 | 350.9, 0.628 | met |
| 18 | 90 | 17.957 | ready | 31,13,0 | 254.1, 0.628 | 31,31,0 | 263.7, 0.643 | met |
| 20 | 30 | 19.992 | ready | 31,15,0 | 355.0, 0.651 | 31,31,6 | 401.0, 0.592 | MISSED |
| 20 | 60 | 19.990 | ready | 31,14,0 | 283.5, 0.617 | 31,31,1 | 324.1, 0.605 | MISSED |
| 20 | 90 | 19.976 | ready | 31,18,0 | 216.0, 0.589 | 31,31,0 | 230.8, 0.610 | met |
| 22 | 30 | 21.992 | ready | 31,19,0 | 318.5, 0.608 | 31,31,8 | 358.5, 0.568 | MISSED |
| 22 | 60 | 21.992 | ready | 31,19,0 | 254.7, 0.576 | 31,31,1 | 286.8, 0.577 | MISSED |
| 22 | 90 | 21.982 | ready | 31,17,0 | 169.6, 0.513 | 31,31,0 | 196.8, 0.564 | MISSED |
| 24 | 30 | 23.991 | ready | 31,25,0 | 291.4, 0.563 | 31,31,11 | 305.3, 0.527 | met |
| 24 | 60 | 23.994 | ready | 31,26,0 | 230.3, 0.538 | 31,31,6 | 239.8, 0.539 | met |
| 24 | 90 | 23.984 | ready | 31,23,0 | 149.9, 0.486 | 31,31,0 | 158.8, 0.503 | met |
| 26 | 30 | 25.989 | out_of_reach | 31,31,31 | none | 31,31,13 | 260.4, 0.483 | met |
| 26 | 60 | 25.995 | out_of_reach | 31,31,31 | none | 31,31,10 | 193.5, 0.482 | met |
| 26 | 90 | 25.985 | out_of_reach | 31,31,31 | none | 31,31,6 | 117.5, 0.427 | met |
| 28 | 30 | 27.988 | out_of_reach | 31,31,31 | none | 31,31,26 | 178.5, 0.339 | met |
| 28 | 60 | 27.997 | out_of_reach | 31,31,31 | none | 31,31,31 | 101.9, 0.328 | met |
| 28 | 90 | 27.987 | out_of_reach | 31,31,31 | none | 31,31,31 | 18.6, 0.289 | met |
| 30 | 30 | 29.986 | out_of_reach | 31,31,31 | none | 31,31,24 | 159.2, 0.319 | met |
| 30 | 60 | 30.001 | out_of_reach | 31,31,31 | none | 31,31,31 | 84.4, 0.275 | met |
| 30 | 90 | 29.990 | out_of_reach | 31,31,31 | none | 31,31,31 | 3.2, 0.118 | met |

Cases that miss the aim: 9 of 42.
- 8 dB, 90 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 10 dB, 60 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 14 dB, 30 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 18 dB, 30 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 20 dB, 30 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 20 dB, 60 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 22 dB, 30 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 22 dB, 60 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 22 dB, 90 % skin: eye at the codes found more than 10 % below the best reachable codes'

Out of reach though the best reachable codes open the eye to 40 mV and 0.3 UI: 6 of 42.
- 26 dB, 30 % skin: best eye 260.4 mV, 0.483 UI at codes 31,31,13
- 26 dB, 60 % skin: best eye 193.5 mV, 0.482 UI at codes 31,31,10
- 26 dB, 90 % skin: best eye 117.5 mV, 0.427 UI at codes 31,31,6
- 28 dB, 30 % skin: best eye 178.5 mV, 0.339 UI at codes 31,31,26
- 28 dB, 60 % skin: best eye 101.9 mV, 0.328 UI at codes 31,31,31
- 30 dB, 30 % skin: best eye 159.2 mV, 0.319 UI at codes 31,31,24

### ss_hot

Run: commit 05b0c4d, `signoff sim benches/sweep.toml sweep --corner ss_hot` (`make sweep`), the model from schematic blocks at ss_hot; 1501 CPU seconds.

| loss dB | skin % | fit loss dB | ended | codes found | eye found mV, UI | best codes | best eye mV, UI | aim |
|---|---|---|---|---|---|---|---|---|
| 4 | 30 | 3.995 | ready | 12,0,0 | 507.1, 0.803 | 11,0,0 | 507.7, 0.809 | met |
| 4 | 60 | 3.998 | ready | 13,0,0 | 485.7, 0.799 | 13,0,0 | 485.7, 0.799 | met |
| 4 | 90 | 4.022 | ready | 9,0,0 | 464.9, 0.822 | 8,0,0 | 465.5, 0.823 | met |
| 6 | 30 | 5.980 | ready | 19,0,0 | 473.6, 0.762 | 15,0,0 | 474.8, 0.782 | met |
| 6 | 60 | 5.973 | ready | 6,0,0 | 355.1, 0.802 | 17,0,0 | 450.2, 0.776 | MISSED |
| 6 | 90 | 5.983 | ready | 8,0,0 | 379.8, 0.802 | 31,1,0 | 423.4, 0.724 | MISSED |
| 8 | 30 | 7.975 | ready | 10,0,0 | 351.8, 0.804 | 31,1,0 | 449.9, 0.694 | MISSED |
| 8 | 60 | 7.982 | ready | 12,0,0 | 371.7, 0.782 | 31,1,0 | 423.5, 0.708 | MISSED |
| 8 | 90 | 7.955 | ready | 23,0,0 | 383.8, 0.748 | 31,1,0 | 392.1, 0.721 | met |
| 10 | 30 | 9.978 | ready | 16,0,0 | 340.1, 0.779 | 31,5,0 | 416.7, 0.677 | MISSED |
| 10 | 60 | 9.969 | ready | 30,0,0 | 382.7, 0.716 | 31,2,0 | 390.7, 0.701 | met |
| 10 | 90 | 9.971 | ready | 31,0,0 | 351.5, 0.723 | 31,1,0 | 356.8, 0.710 | met |
| 12 | 30 | 11.981 | ready | 21,0,0 | 309.6, 0.748 | 31,9,0 | 379.6, 0.652 | MISSED |
| 12 | 60 | 11.971 | ready | 31,0,0 | 337.0, 0.711 | 31,8,0 | 350.5, 0.668 | met |
| 12 | 90 | 11.954 | ready | 19,0,0 | 241.5, 0.690 | 31,2,0 | 315.7, 0.692 | MISSED |
| 14 | 30 | 13.985 | ready | 31,0,0 | 287.3, 0.707 | 31,14,0 | 344.3, 0.613 | MISSED |
| 14 | 60 | 13.977 | ready | 31,12,0 | 313.7, 0.632 | 31,31,1 | 309.6, 0.563 | met |
| 14 | 90 | 13.947 | ready | 27,0,0 | 233.6, 0.677 | 31,31,1 | 267.4, 0.592 | MISSED |
| 16 | 30 | 15.990 | ready | 31,6,0 | 260.8, 0.665 | 31,31,1 | 313.9, 0.524 | MISSED |
| 16 | 60 | 15.984 | ready | 31,0,0 | 194.8, 0.679 | 31,31,1 | 286.7, 0.548 | MISSED |
| 16 | 90 | 15.947 | ready | 31,6,0 | 212.0, 0.624 | 31,31,1 | 246.1, 0.572 | MISSED |
| 18 | 30 | 17.992 | ready | 31,11,0 | 233.2, 0.617 | 31,31,2 | 281.8, 0.510 | MISSED |
| 18 | 60 | 17.986 | ready | 31,17,0 | 232.2, 0.571 | 31,31,1 | 257.2, 0.531 | met |
| 18 | 90 | 17.957 | ready | 31,12,0 | 183.6, 0.568 | 31,31,1 | 220.3, 0.547 | MISSED |
| 20 | 30 | 19.992 | ready | 31,27,0 | 230.7, 0.510 | 31,31,8 | 243.5, 0.465 | met |
| 20 | 60 | 19.990 | ready | 31,13,0 | 163.1, 0.556 | 31,31,4 | 222.1, 0.503 | MISSED |
| 20 | 90 | 19.976 | ready | 31,31,0 | 182.5, 0.515 | 31,31,2 | 189.3, 0.513 | met |
| 22 | 30 | 21.992 | ready | 31,23,0 | 172.8, 0.512 | 31,31,13 | 203.9, 0.406 | MISSED |
| 22 | 60 | 21.992 | ready | 31,20,0 | 142.5, 0.501 | 31,31,12 | 185.1, 0.433 | MISSED |
| 22 | 90 | 21.982 | ready | 31,31,0 | 145.4, 0.472 | 31,31,6 | 153.7, 0.466 | met |
| 24 | 30 | 23.991 | ready | 31,31,9 | 170.8, 0.420 | 31,31,20 | 160.0, 0.339 | met |
| 24 | 60 | 23.994 | ready | 31,28,0 | 120.0, 0.453 | 31,31,18 | 148.4, 0.371 | MISSED |
| 24 | 90 | 23.984 | ready | 31,31,7 | 118.2, 0.412 | 31,31,9 | 117.8, 0.407 | met |
| 26 | 30 | 25.989 | ready | 31,31,7 | 125.6, 0.408 | 31,31,22 | 129.8, 0.301 | met |
| 26 | 60 | 25.995 | out_of_reach | 31,31,31 | none | 31,31,29 | 109.3, 0.291 | met |
| 26 | 90 | 25.985 | out_of_reach | 31,31,31 | none | 31,31,31 | 78.0, 0.296 | met |
| 28 | 30 | 27.988 | ready | 31,31,0 | 42.7, 0.392 | 31,31,28 | 90.7, 0.231 | MISSED |
| 28 | 60 | 27.997 | out_of_reach | 31,31,31 | none | 31,31,31 | 83.1, 0.255 | met |
| 28 | 90 | 27.987 | out_of_reach | 31,31,31 | none | 31,31,31 | 60.3, 0.245 | met |
| 30 | 30 | 29.986 | ready | 31,31,7 | 32.9, 0.308 | 31,31,31 | 60.7, 0.180 | MISSED |
| 30 | 60 | 30.001 | out_of_reach | 31,31,31 | none | 31,31,31 | 57.6, 0.204 | met |
| 30 | 90 | 29.990 | out_of_reach | 31,31,31 | none | 31,31,31 | 36.5, 0.174 | met |

Cases that miss the aim: 20 of 42.
- 6 dB, 60 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 6 dB, 90 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 8 dB, 30 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 8 dB, 60 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 10 dB, 30 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 12 dB, 30 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 12 dB, 90 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 14 dB, 30 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 14 dB, 90 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 16 dB, 30 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 16 dB, 60 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 16 dB, 90 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 18 dB, 30 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 18 dB, 90 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 20 dB, 60 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 22 dB, 30 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 22 dB, 60 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 24 dB, 60 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 28 dB, 30 % skin: eye at the codes found more than 10 % below the best reachable codes'
- 30 dB, 30 % skin: eye at the codes found below 40 mV or 0.3 UI; eye at the codes found more than 10 % below the best reachable codes'

Out of reach though the best reachable codes open the eye to 40 mV and 0.3 UI: 0 of 42.
