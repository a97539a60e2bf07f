Design review
=============

The receiver plan was reviewed against the specification before design work began, a second
reading of the plan added three more cases, a review of the first transistor lane added cases
13 to 16, and the model and the adaptation blocks brought cases 17 to 20. Each row gives the failing case, its severity, the fix
taken in the design, and the bench or test that shows the fix. Where the part is not built yet, the
row says so and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One 2.5 GHz phase clocked both first-stage demultiplexers. The ck180 slicer's data change
       100 ps after the ck0 slicer's, so one demultiplexer sampled next to its data edge.
     - blocks PRBS rows
     - ``div2`` gives I and Q. Each first-stage ``demux12`` takes the phase that samples its own
       slicer mid-bit, and the second divider and the CMOS capture take the opposite edges.
     - bench ``demux_chain`` (setup and hold margin of each stage at every corner), then the
       ``lane`` PRBS rows
   * - 2
     - Control logic clocked from the word clock stopped itself when it reset the dividers, and had
       no clock with the bias off.
     - blocks bring-up
     - Control logic on the free-running ``clk_ref``, ``div_rst`` a fixed ``clk_ref`` pulse, bias
       self-starting and enabled from reset.
     - not built yet (logic); ``bias`` start-up transient in bench ``bias``
   * - 3
     - No level plan. An undegenerated blend pair compressed far below the pad's ±400 mV.
     - blocks model agreement
     - Every signal pair is degenerated, stage 1 runs at -6 dB, ``obuf`` at +6 dB, and each stage's
       1 dB compression point lies 3 dB above its largest linear peak.
     - bench ``eq_compression`` (static sweep, worst margin 3.6 dB at ff_cold); the ``lane``'s
       ``model_error_pct`` (the linear model's eye against the transistors', 1.3 to 3.4 % over the
       corners); the eq_stage transient on the pad waveform is not built yet
   * - 4
     - Spectrum balancing had no amplitude reference, and a detector offset larger than one code's
       step made the chopped comparisons disagree for ever.
     - blocks PRBS, eye and settling rows
     - ``swing_dac`` sets the limiter's swing, matched first, and disagreeing comparisons mean
       balance.
     - benches ``limamp`` (swing at every code, 159 to 768 mV over corners), ``pwrdet`` and
       ``det_cmp`` (offset with ``swap`` at both levels), each run again inside bench ``model`` at
       every corner; the loop itself waits for the logic and its cocotb bench
   * - 5
     - The boost budget left out the blend's output pole and stage 3's low ceiling, so the cascade
       fell short of 18 dB.
     - blocks boost rows
     - Boost counted per stage through the blend into its real load at ss_hot, the lowest-code
       boost printed as it is.
     - bench ``eq_ac``; rows ``boost_low`` and ``boost_high``
   * - 6
     - One slicer input pair has 4.9 mV of offset sigma at 125 C, so a 30-sample draw could pass
       or fail on luck.
     - degrades slicer row
     - Input pair and latch pair each of eight separately drawn instances a side, twelve
       neutralisation devices a side, a 3.2 mA master into 100 ohm; offset 4 sigma within 10 mV,
       memory within 3 mV; obuf at half its former output resistance.
     - bench ``slicer`` (row ``slicer_20mv``, 30 samples at every corner, through obuf and its
       loads with 100 ps bits) and bench ``slicer_offset``; 0 wrong decisions in every sample that
       ran, but the operating point fails in 4 samples at ff_cold, and the 30-sample offset and
       memory figures are not all run, so the row and the budget stand in ``signoff/pending``
   * - 7
     - The steering pair under the signal pairs had a base window of 70 mV at ss_cold.
     - blocks ss_cold rows
     - Superseded by case 11: the control now drives steering quads above the signal pairs, so
       its common mode sits near ``vcc``. The window is printed at three corners.
     - bench ``eq_headroom`` (codes 0, 16, 31 at ss_cold, ss_hot, ff_cold)
   * - 8
     - The board's 10 us AC coupling left the pad half-way to its common mode, or stored the
       first bit as an offset.
     - blocks lane rows
     - The operating point is taken with the transmitter at 0 V differential, and the pattern
       starts after t = 0.
     - bench ``lane`` prints the pad's differential mean and common mode over the first and last
       10 ns; it starts from power-up and takes the pads' common mode from an operating point of
       the front end
   * - 9
     - With a tail off, loads rise to ``vcc`` and the next emitters near 2 V, so an HBT tail with a
       floating base sits above BVceo.
     - device breakdown
     - Every tail is an sg13_hv NMOS. The rule holds in every mode.
     - not a committed bench yet; operating points run by hand at ff_cold gave a largest npn13G2 Vce of
       0.45 V with the bias off and 1.34 V with a ctle disabled, on driven bases
   * - 10
     - Matching the swing on total power sets the reference 8 dB low on the long channel, so the
       search stops with 12 dB of loss left, and a 30 dB channel is not reported out of reach.
     - blocks adaptation rows
     - The detectors' ``lf`` mode must compare low-frequency power only (a low-pass near
       200 MHz), and the swing match is repeated when alpha moves the low-frequency gain.
     - bench ``pwrdet`` (output against amplitude in both modes, and each mode's selectivity
       between 100 MHz and 5 GHz, at every corner); the swing match waits for the logic
   * - 11
     - Steering the tails of degenerated pairs halves each pair's linear range at mid codes and
       gives weights of 0.83 instead of 0.5.
     - blocks level plan
     - The blend runs both degenerated pairs at constant current and steers their collector
       currents in quads above them.
     - benches ``eq_compression`` and ``eq_headroom``
   * - 12
     - With no signal, both detectors read nothing, the search ends, the slicers give zeros, and a
       self-synchronising checker locks on all zeros and reports ready.
     - escapes every PRBS row
     - The checker must refuse lock and count errors on 7 (PRBS7) or 31 (PRBS31) zeros in a row,
       and the logic bench needs a no-signal case that ends in a time-out.
     - not built yet (logic)
   * - 13
     - The divider reset pulled one latch output to ``vee`` through 2.7 kohm, and the next
       divider's clock transistor then held a Vce of 1.68 to 1.71 V, above BVceo, and the
       transient stopped.
     - blocks every lane row
     - ``div2`` has no reset. The word boundary is found by slipping the word until the PRBS
       checker locks, and the lane's bit comparison aligns each stream on its own.
     - bench ``divider`` (largest npn13G2 Vce at the operating point and over the run, and each
       divider's period, at every corner); the ``lane`` at every corner
   * - 14
     - A bench clock held balanced while the bias started left every latch at its balanced point,
       and the transient stopped when a latch regenerated from it.
     - blocks every lane row
     - The bench clock toggles from t = 0 in the lane and in bench ``divider``.
     - bench ``divider``; the ``lane`` at every corner
   * - 15
     - The lane started from a 1 ns supply ramp and waited 300 ns for the bias reference, twice,
       and stopped in the clock converter's follower.
     - blocks lane rows, costs CI time
     - The bias reference starts within 20 ns of the supplies, the supplies ramp over 2 ns, the
       clock toggles from t = 0, and the placement run stops as soon as its eye is measured. A DC
       operating point of the whole lane was tried first and failed (``doc/failures.md``).
     - bench ``bias`` (``power_up_settle_ns``, ``en_on_delay_ns``); the ``lane`` printing the CPU
       seconds of each ngspice run
   * - 16
     - An operating point with the clock at one level can land every hold latch on its balanced
       solution, and the first clock edge then regenerates it from rounding error.
     - blocks every lane row
     - The lane takes no operating point of the latches. It starts from power-up with the clock
       toggling, so each latch gains its current while it is clocked and never waits balanced.
       The dividers' and demultiplexers' mirrors are small enough (0.5 um units) for the bias to
       charge them within nanoseconds, and the pattern starts with the supplies, so no slicer
       resolves a zero input for long. The divider's phase is whatever the start gives, and the
       lane's comparison accepts any of the four. Benches that take an operating point with a
       divider as a load (``slicer``, ``slicer_offset``) put it in a legal state by ``.nodeset``.
     - the ``lane`` at every corner (``interleaved`` and ``errors``); bench ``divider``
   * - 17
     - The lane placed its clock at the phase of the largest opening. The slicer-input eye is flat
       on top, and that phase lay 19 ps before the middle of the open eye at tt.
     - degrades timing margin
     - The model predicts the slicer-input eye from the blocks' AC at the corner and the clock
       buffer's delay from a short transient, and the lane places the clock at the middle of that
       eye. The placement run is gone.
     - the ``lane`` at every corner (``clock_offset_ps`` against the measured middle, and
       ``model_error_pct``)
   * - 18
     - The two power detectors differ by about 0.9 dB (high-pass mode) and 1.3 dB (``lf`` mode),
       one sigma, on equal inputs, against about 0.11 dB for one code's step. The comparator's
       chopping takes out its own offset, not theirs, so the loop stops up to a dB or more from
       balance.
     - degrades adaptation accuracy
     - None yet. An input swap ahead of the two detectors, chopped with ``swap``, would cancel it;
       the loop model must carry the detectors' mismatch until then.
     - by-hand mismatch runs of ``pwrdet`` (64 samples, tt); stands in ``signoff/pending``
   * - 19
     - ``det_cmp`` follows its chopped inputs through a continuous-time stage, so ``out`` is wrong
       for up to 33 ns after each ``swap`` edge.
     - blocks adaptation if the logic reads at once
     - The logic reads ``out`` at least 100 ns after it toggles ``swap``, well within the 2 us of a
       decision.
     - bench ``det_cmp`` (``swap_settle_ns`` at every corner); the logic's bench, not built yet
   * - 20
     - ``pwrdet``'s ``lf`` path loads ``obuf`` with 2.6 to 3.2 kohm a side through its 4 kohm
       low-pass resistor, and the adaptation blocks lower the slicer-input eye by about 8 %.
     - degrades eye height
     - Accepted: the lane's and the model's eyes carry the load, and both keep wide margins.
     - the ``lane`` and bench ``model`` at every corner
