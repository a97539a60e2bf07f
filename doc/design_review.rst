Design review
=============

The receiver plan was reviewed against the specification before design work began, a second
reading of the plan added three more cases, a review of the first transistor lane added cases
13 to 16, and the model and the adaptation blocks brought cases 17 to 20. A review of the landed
cells, the model and the plan's adaptation and logic brought cases 21 to 32, and a reading of the plan
as fixed for them brought cases 33 to 36. A review of the corners, the CMOS deserialiser and the
logic brought cases 37 to 49, and a reading of the plan as fixed for them cases 50 to 53. Each row gives the failing case, its severity, the fix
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
   * - 21
     - The master's latch pair was one instance a side and counts at the input almost in full. In
       ss_hot mismatch sample 6 its drawn areas were 0.657 and 1.133 (18.8 mV of Vbe), the offset
       +17.6 mV, and the +20 mV bit after a low bit was decided wrong.
     - blocks ``slicer_20mv``
     - The master's input pair and its latch pair are each eight separately drawn instances a side.
     - row ``slicer_20mv`` (30 samples at every corner, 0 wrong decisions in every sample); bench
       ``slicer_offset`` (offset at every corner, 30 samples: 4 sigma 8.3 mV at tt and 10.3 mV at
       ss_hot, over the 10 mV budget, which stands in ``signoff/pending``; nine input instances a
       side met it but failed the lane in CI and were taken out, ``doc/failures.md``); fault
       ``slicer_latch_m8`` (the latch pair as one instance with m=8 must fail the row)
   * - 22
     - The memory of the previous decision is the latch's kickback decaying in ``obuf``'s output
       resistance: 5.5 mV at ss_hot at 260 ohm with no mismatch.
     - blocks ``slicer_20mv`` at ss_hot
     - ``obuf`` runs at more current into lower loads, so its output pole stays near 10 ps with
       the larger slicer inputs, and the slicer benches drive through ``obuf`` itself.
     - bench ``slicer_offset`` (memory at every corner, 30 samples: 3.0 mV or less); the ``lane``'s
       slicer-input eye
   * - 23
     - The slicer benches sent 200 ps bits to two slicers clocked 100 ps apart, so the 180 degree
       slicer regenerated from every data edge and its kickback depended on the pattern.
     - degrades the slicer row's evidence
     - Each slicer samples its own 100 ps bits mid-bit, as in the lane.
     - benches ``slicer`` and ``slicer_offset`` (``clock_in_bit_ps`` printed in every run)
   * - 24
     - ``clkdiv4`` and the eight ``deser14`` held 2,704 standard-cell transistors and took about 80 %
       of the lane's CPU time, so CI neared its limit.
     - costs CI time
     - Hand-drawn sg13_lv flip-flops, the load clock gated once in ``clkdiv4``.
     - bench ``deser`` (setup and hold slack, clock to output at every corner); the ``lane``'s CPU
       seconds at every corner against the old cells, side by side in the README
   * - 25
     - The two detectors differ by 0.9 dB (high-pass) and 1.3 dB (``lf``) one sigma, which moves the
       long channel's stop and at 2.6 sigma closes its eye; the comparator's chopping acts after them.
     - degrades the eye rows, blocks them at 2.6 sigma
     - ``det_sel`` feeds the limiter output to both detectors, and ``det_trim`` on the reference
       detector is bisected in each mode before every adaptation.
     - bench ``logic``: cocotb cases with the pair at ±1 and ±3 sigma in the four sign combinations
       on both channels, around the model with the plan's trim (all ready at tt, the long channel at
       31, 10, 0 each time at tt); ``det_sel`` and ``det_trim`` are drawn and placed (cases 42 and 52);
       the pair's measured ``lf`` sigma, above the plan's 0.45 dB, stands in ``signoff/pending``
       (``detector_offset``)
   * - 26
     - At full codes the 30 dB channel reads 1.0 to 2.8 dB more high-frequency power than the
       reference, so the loop would report it ready with a 52 mV, 0.20 UI eye.
     - blocks ``reach_30db``
     - A reach step raises the reference by a fixed ratio at full codes, and the signal must still
       read more.
     - row ``reach_30db`` from bench ``model`` at every corner (the reach step is now stage 3's fixed
       code, case 37), bench ``logic``'s 30 dB cases at 0 and ±3 sigma; the model prints
       ``excess_hf_*_db`` and the reach table at every corner
   * - 27
     - With no signal the limiter turns the front end's noise into a full-swing reference, and the
       loop would report out of reach instead of a time-out.
     - wrong status
     - A signal-present check in ``lf`` mode at swing code 0, after the ``lf`` trim.
     - bench ``logic``: no-signal cases at 0 and ±3 sigma with the limiter's noise limited, at its
       measured gain with 0 and 7.75 mV offset, and static (time-out at the signal check, never
       ready; the check now reads against a zero trim, case 51)
   * - 28
     - PRBS obeys its recurrence at every offset, so a word slip does nothing, and a lane comparison
       that asks only for distinct stream lags lets two swapped streams pass.
     - dead logic, escapes a bit-order fault
     - No slip state; the lane requires each stream's lag to be exactly lag_0 + k in the
       gearbox's order.
     - ``prbs_chk`` has no slip: ``tests/logic/datapath_cases.py`` (``chk_locks_at_every_boundary``,
       ``datapath_locks_at_every_boundary``: all 64 boundary states lock; ``datapath_swapped_streams_never_lock``);
       the lane's lag rule in the gearbox's order, ``tests/test_lane.py`` (two swapped deserialisers
       fail) and ``tests/test_measure.py``; the lane prints its lags
   * - 29
     - ``clkdiv4`` held in reset leaves every flip-flop on ``clk_par`` and ``clk_word`` with a
       synchronous or no reset unknown, a stopped word clock keeps lock, and a count crossing bit
       by bit tears.
     - blocks ``logic_reset_unknown``, a dead lane reads error-free
     - Asynchronous resets on those clocks, a slow toggle flag with a clock-lost watch, and the
       count crossing by request and acknowledge.
     - bench ``logic`` (the top's reset test with ``clk_par`` and ``clk_word`` held and running,
       row ``logic_reset_unknown``); ``tests/logic/control_cases.py`` ``clock_lost`` and
       ``count_crossing`` (a random extra cycle on each synchronised bit)
   * - 30
     - One ``lf`` decision after every alpha step flips the swing code between two values and costs
       29 to 31 decisions.
     - costs settling time
     - One ``lf`` decision only when a stage is engaged.
     - bench ``model`` and bench ``logic``, long-channel case: 30 decisions, 86.2 us at tt
   * - 31
     - The channel fit was free at DC and above 20 GHz (long fit's DC gain 0.9816, a constant term
       of 0.44 in the short fit), which raised the 30 dB channel's opening by 6.6 %.
     - degrades model rows
     - DC gain held at the ladder's, no constant term, the error printed up to 40 GHz.
     - ``tests/test_model_channel.py`` (DC gain within 0.002, no constant term, the error to 40 GHz,
       a planted constant term refused, worst-case openings against the ladder's); the model bench's
       ``fit_error_40ghz_db``, ``fit_residual_40ghz_db`` and ``fit_dc_gain_error``
   * - 32
     - ``model_error_pct`` measured the model and the lane over windows one bit apart, and six slips
       planted in the model survived the tests.
     - weakens ``model_agreement``'s evidence
     - One bit range for both eyes, and known-answer tests of the lane prediction, waveform, front
       response and error.
     - ``tests/test_model_lane.py``, and the phase-search tests in ``tests/test_model_blocks.py`` and
       ``tests/test_model_eye.py``; the lane prints the bits its eyes take
   * - 33
     - The signal check ran before the trim, so from -2.8 sigma of ``lf`` mismatch the 30 dB
       channel would wait for a signal and time out.
     - blocks the 30 dB case at 3 sigma
     - The ``lf`` trim comes first, then the signal check; the high-pass trim follows the swing
       match.
     - bench ``logic``: the 30 dB channel with both modes at -3 sigma ends out of reach and no signal
       at +3 sigma times out (tt); ``det_sel``'s b less a at its limit, ±0.1 dB (above the 3
       sigma of bench ``det_sel``, 0.016 to 0.061 dB), with the pair at ±3 sigma: ``30db_hf+3s_lf+3s_select-0.1db`` and
       ``30db_hf-3s_lf-3s_select+0.1db`` end out of reach
   * - 34
     - A trim of ±36 mV left nothing for ``det_sel``'s insertion or for the mismatch's growth at
       125 C, and a code at its limit looked like a normal result.
     - degrades the eye rows past 2.5 sigma, silently
     - ``det_trim`` has 8 bits, at least ±72 mV in steps of at most 1.0 mV (case 42), and a code at
       its limit is reported in STATUS.
     - ``tests/logic/control_cases.py`` ``trim_at_limit`` (the trim rails at +127 and -128 and sets
       the limit bit); bench ``pwrdet_trim`` (each sample's demand against the code's limits)
   * - 35
     - A Gray-coded error count is safe only for steps of one, and a burst adds up to 64 in one
       ``clk_word`` cycle.
     - a lane with errors can read error-free
     - The count crosses by request and acknowledge and is copied while it stands still.
     - ``rtl/count_cross.sv``; ``tests/logic/control_cases.py`` ``count_crossing`` (885 reads, never
       fell, never above the true count)
   * - 36
     - The clock-lost watch ran while ``clkdiv4`` was held, so a long bias wait set the sticky bit on
       every clean start.
     - wrong status
     - The watch is armed at the first toggle after ``clkdiv4``'s release, and a restart clears it.
     - ``tests/logic/control_cases.py`` ``clock_lost`` and ``bring_up`` with a bias wait longer than
       the watch (ends ready with clock-lost clear); ``tests/logic/top_cases.py`` through the top
   * - 37
     - The reach table could not raise the reference 4 dB above swing codes 8 to 15, so a 22.8 dB
       channel whose swing matched at code 13 ended ready at (31, 31, 24) with a closed eye.
     - false ready on a closed eye
     - The reach margin is taken from stage 3, set to a fixed reach code that gives up about 4 dB,
       chosen from the model at every corner.
     - bench ``model`` at every corner (``MODEL_CASES`` of ``model/adapt_bench.py``: ``30db``,
       ``30db_swing-8.5db``, ``30db_swing+4db``, ``30db_lf_corner-25pct`` and ``+25pct`` out of reach;
       ``long_swing+4db`` and ``20db_swing+4db`` ready; code 11's smallest margin 0.43 dB) and bench
       ``logic`` (``20db``, ``30db_hf+3s_lf+3s``, ``30db_hf-3s_lf-3s``)
   * - 38
     - At ss_hot the 30 dB channel's ``lf`` level at codes 0 lies 0.2 mV from the limiter's smallest
       swing at the detectors, within the comparator's offset, so the signal check waits to its
       time-out.
     - blocks ``reach_30db`` at ss_hot
     - The signal check's threshold is taken from a zero trim of the detectors (case 51).
     - bench ``model`` at every corner: ``30db`` and its swing and ``lf`` corner variants end out of
       reach at the reach step, not at the signal check (row ``reach_30db``); bench ``logic``:
       ``30db_hf+3s_lf+3s_select-0.1db`` and ``30db_hf-3s_lf-3s_select+0.1db``
   * - 39
     - The checker counted mismatches only while locked and dropped lock on a run of 7 zeros, so a
       100-word burst counted 164 errors.
     - a lane with errors reads nearly error-free
     - After lock the checker free-runs and counts each wrong bit once, with a sticky lock-lost bit.
     - bench ``logic``, ``model/checker_cases.py``: ``errors_prbs7`` and ``errors_prbs31`` (single
       errors and bursts of 1 to 100 words counted exactly), ``zero_runs``, ``bad_lanes_prbs7`` and
       ``bad_lanes_prbs31`` (dead, inverted and foreign lanes never read error-free; the inverted lane
       sets lock lost, while a dead or foreign lane after lock keeps lock and counts about 32 bits a
       word, because only more than 48 of 64 re-seeds)
   * - 40
     - Copying the live count across the clock domains, or removing the LOCK time-out, passed every
       logic test.
     - the tests cannot fail on cases 29 and 35
     - New cocotb cases: the copied count equals the held one, swapped streams end in the LOCK
       time-out, a word clock that never starts ends in its own time-out.
     - bench ``logic``, ``model/checker_cases.py``: a monitor in every case (each copy equals the held
       count, which stood still for at least three ``clk_ref`` cycles), ``swapped_streams``
       (to_state 4), ``word_clock_never_starts`` (to_state 2)
   * - 41
     - A restart stopped ``clk_word`` before the checker's enable cleared, so lock and the count kept
       the last run's values.
     - stale status
     - The count clears on restart, and lock is taken only after the checker's enable has been high
       for a few cycles.
     - bench ``logic``, ``model/checker_cases.py``: ``restart_after_errors`` (no old count, lock or
       lock lost at any ``clk_ref`` cycle after the restart)
   * - 42
     - ``det_trim`` was monotonic with a largest step of 0.96 mV only without mismatch; in samples at
       ss_hot its largest step reached 1.59 mV and two steps nearly vanished at the 64-unit top bit.
     - degrades every trim
     - 8 bits, two's complement, the top three bits as seven thermometer segments of 32 units over
       five binary bits, 0.63 to 0.72 mV a code at tt, at least ±72 mV.
     - bench ``det_trim`` (30 samples at every corner: monotonic in each, steps 0.52 to 0.86 mV,
       range at least ±75 mV; the runs that signoff voids stand in ``signoff/pending``)
   * - 43
     - When a code's operating point failed, ngspice wrote the previous code's AC under its name, so
       an eye or a stop could come from a code that was never simulated.
     - an eye row or a stop from a code never simulated
     - A failed code runs again from a ``.nodeset`` of a neighbour's operating point, one DAC bit
       away, and the model bench fails if none converges; noise decks alike.
     - the project's row ``front_failed_codes`` from bench ``model`` at every corner
       (``front_retried_codes`` printed beside it); ``tests/test_model_lane.py`` and
       ``tests/test_model_blocks.py`` (a failed code retried, a code failing from every neighbour
       fails the bench, a missing code refused by name where the logic drives it)
   * - 44
     - Stage 2 and 3's ctle enable inverted, and ``Corner`` ignoring ``SIGNOFF_DIR``, passed every
       test.
     - the tests cannot fail
     - Tests on the deck text (each ``ven`` follows a code other than 0) and on the corner's folder.
     - ``tests/test_model_blocks.py`` (``test_each_ven_follows_a_nonzero_code_in_the_alter_lines_and_the_sources``,
       ``test_corner_runs_in_the_signoff_folder``), each seen to fail on its slip
   * - 45
     - ``obuf``'s offset with no input has a sigma of 7.75 mV at ff_cold, and the model's eye took out
       neither it nor the slicer's offset.
     - overstates every model eye
     - The model bench measures the data path's offset at the slicer input in 30 seeded operating
       points at each eye's codes and prints each eye less twice the 4 sigma of that offset and the
       slicer's together. The whole path's 4 sigma is 180 to 211 mV at tt and ff_cold, so the long
       channel's eye with it taken out is closed.
     - bench ``model`` (``path_offset_4sigma_*_mv``, ``eye_height_*_with_offset_mv``); the project's
       rows ``model_eye_height_long_with_offset`` and ``model_eye_height_short_with_offset``, which
       stand in ``signoff/pending`` until the path's offset is cancelled
   * - 46
     - ``deser14``'s word register had no keeper, so the word outputs floated through ``clkdiv4``'s
       reset and the bias wait.
     - unknown words and crowbar current at bring-up
     - A weak keeper on each word bit.
     - bench ``deser`` (reset held 1 us: every word output within 6 mV of its rail at every corner,
       against up to 467 mV from it without the keepers)
   * - 47
     - The slicer benches read measures after transients that could have failed, and loaded each
       slicer with an ideal stand-in for ``demux12``.
     - the slicer row's evidence
     - Each transient's last time point is checked and every measure starts from a sentinel, so a
       short or failed step stops the bench; each slicer drives ``demux12`` clocked from the bench's
       divider.
     - bench ``slicer_offset`` (30 samples at every corner); bench ``slicer``, the row's own, keeps its
       stand-in for ``demux12``, because with ``demux12`` three of its 120 runs lost their operating
       point on the stock ngspice build (``signoff/pending``, ``slicer_bench``)
   * - 48
     - PRBS7 repeats every 127 bits, so a clean lane whose first stream sat at lag 120 to 126 failed
       the lag test with every bit counted.
     - a false lane failure
     - Lags compared modulo the pattern's period.
     - ``tests/test_lane.py`` (a clean lane at a first lag of 122 passes, swapped streams there fail)
   * - 49
     - Two closed eyes (-100 and -90 mV) agreed within 10 % in ``model_error_pct``.
     - weakens ``model_agreement``'s evidence
     - An eye closed in the lane or the model gives no ``model_error_pct``, so the row fails while the
       lane's other figures still print.
     - ``tests/test_model_lane.py`` (``test_closed_eyes_give_no_model_error`` and the closed lane and
       model eyes in turn)
   * - 50
     - Reporting out of reach for a signal below swing code 0 would fail the long and 20 dB channels
       when the limiter's swing is 4 dB high.
     - false out of reach
     - No verdict at the swing's floor: the swing stays at code 0, STATUS reports it, and the reach
       step judges.
     - bench ``model`` at every corner: ``long_swing+4db`` and ``20db_swing+4db`` end ready (at
       ss_hot with the swing at its limit); bench ``logic``: ``long_swing+4db``, ``short_swing+4db``
   * - 51
     - A signal threshold lowered from the ``lf`` trim could fall below the detectors' zero, so no
       signal would pass the check at -2.5 sigma.
     - wrong status
     - A zero trim with ``swing_dac`` off and ``cal`` high; the threshold is that code plus 27.
       ``swing_dac`` has its ``en`` input for it.
     - ``swing_dac``'s ``en`` in bench ``limamp``; bench ``logic``: ``no_signal_hf+3s_lf+3s`` and
       ``-3s``, with the limiter's noise limited, at its measured gain with 0 and 7.75 mV offset, and
       static (``no_signal_gain_offset0mv_*``, ``no_signal_gain_offset7.75mv_*``,
       ``no_signal_static_*``): time-out at the signal check; ``tests/test_adaptation.py`` (the zero
       trim's code for a 3 mV zero offset in Icarus)
   * - 52
     - At the short channel's matched swing the one-instance detectors' 3 sigma demands more than
       ±72 mV of trim at 125 C, and ``det_sel``'s insertion ahead of one detector only takes more.
     - degrades the trims
     - The detectors' rectifier and input devices as separately drawn instances, and a second
       ``det_sel`` ahead of the reference detector, so both see the same insertion.
     - bench ``pwrdet_trim`` (each sample's mismatch in both modes and its code at the matched swing
       codes against -128 and +127: 0.47 dB high-pass and 0.93 to 1.15 dB ``lf`` at tt and ss_hot,
       against 0.45 dB, which stands in ``signoff/pending``); ``spice/scire_rx.sp``
   * - 53
     - Counting every mismatch of the self-synchronising check after lock counts 3,226 ± 40 for 3,239
       wrong bits, so a correct checker fails an "at least" test.
     - the test fails a correct checker
     - After lock the checker free-runs from the locked state and counts each wrong bit once; it
       re-seeds only after four words in a row with more than 48 of 64 bits wrong.
     - bench ``logic``, ``model/checker_cases.py``: ``errors_prbs7``, ``errors_prbs31`` (bursts of 1 to
       100 random words counted exactly, up to 28,097 bits)
