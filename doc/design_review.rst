Design review
=============

The receiver plan was reviewed against the specification before design work began, a second
reading of the plan added three more cases, and a review of the first transistor lane added cases
13 to 16. Each row gives the failing case, its severity, the fix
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
     - bench ``eq_compression`` (static sweep, worst margin 3.6 dB at ff_cold); the eq_stage
       transient on the pad waveform and the model agreement are not built yet
   * - 4
     - Spectrum balancing had no amplitude reference, and a detector offset larger than one code's
       step made the chopped comparisons disagree for ever.
     - blocks PRBS, eye and settling rows
     - ``swing_dac`` sets the limiter's swing, matched first, and disagreeing comparisons mean
       balance.
     - not built yet (limiter, detectors, logic, model)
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
     - Input pair of four separately drawn instances a side, offset 4 sigma within 10 mV.
     - bench ``slicer`` (row ``slicer_20mv``, 30 samples at every corner) and bench
       ``slicer_offset``; the offset budget is still missed (4 sigma 13.5 mV at tt, 20 mV at
       ss_hot), and ss_hot sample 6 makes 3 wrong decisions since the divider load lost its reset
       and started in a legal state, so the row and the budget stand in ``signoff/pending``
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
     - not built yet (detectors, logic, model)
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
