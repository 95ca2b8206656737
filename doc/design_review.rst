.. ---------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ---------------------------------------------------------------------------

NYALA design review
===================

1 Findings
----------

The plan was reviewed before design work by reviewers who worked concrete
cases through it with equation-level models. The table lists each failing
case, its severity, the fix or the reason for none, the test or run that
covers it and its result. A result names the run that made it. "Not run
yet" means exactly that.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - DR-1
     - Int2 with 1/8-size capacitors reached a pole error of 1.7e-4 at 45 dB
       with 0.3 pF on node a.
     - high
     - g2 = 1/6, Cf = 1.5 pF, Cc = 1 pF, OTA of 50 dB or more.
     - pole2 at every corner (CI). tests/test_cds.py solves the charge
       equations of int1's and int2's full networks with 0.3 and 0.6 pF on
       node a, and the model bench takes node a's capacitance from the .op
       at each corner.
     - pole2 in the CI run of commit 538f489: 2.6e-5, 1.2e-5 and 2.0e-5
       (tt, ss_cold, ff_hot), met. The charge equations give int2 1.9e-5
       at 50 dB with 0.3 pF and 2.6e-5 with 0.6 pF, within a factor of two
       of the planned figures (pytest in make check).
   * - DR-2
     - Noise budget did not close at the fast corner with 2 pF capacitors.
     - high
     - Cs = Cc = 3 pF, Cf = 9 pF, both phase states in the budget.
     - noise at every corner at 85 C (CI), post tests of equal and unequal
       states.
     - CI run of commit 538f489: 11.6 to 12.8 uV, met (README).
   * - DR-3
     - Int2 paired the old y1 with the new V1, up to 1 V of error.
     - high
     - y1 and y2 enter int2 as DAC steps on the delayed phase 1.
     - mash_dc and mash_sine print int2's peak output. ``make alt_y1``
       forces a y1 pattern into int2 and fits its step to the designed
       pairing and to the pairing one cycle off.
     - ``make alt_y1`` at tt on commit 1c360e7 (outside CI): residual
       0.19 mV rms for the designed pairing and 59.6 mV for the other one. v2_peak_v in the README.
   * - DR-4
     - A held input of Vref/2 hides a dead second stage.
     - high
     - Every-corner row is the E1 regression at 0.2113 V.
     - transistor_cancellation at every corner (CI). The regression also
       takes stage 2's own error from V2 and y2, because without it an
       ideal modulator read 0.002 to 0.12 over 400 cycles. pytest cases
       give below 1e-6 working, the gain error itself for 5 to 30%, 1.0
       dead, 2.0 flipped and above 1.2 with the pairing off.
       ``make fault_y1_select`` runs mash_dc on a copy with int2's y1
       selects tied off.
     - CI run of commit 538f489: 0.0031 to 0.0065, met (README). Tied-off
       copy of the tree between commits 0b2d2b9 and 5b498b0: 1.401, 1.402
       and 1.397 (tt, ss_cold, ff_hot), so the row fails at every corner
       as it must.
   * - DR-5
     - Frozen-phase .ac and .noise have no DC path, so margins and noise
       come out around a wrong bias.
     - high
     - Floating nodes anchored through 1 Tohm at the voltages of a settled
       transient, and a 5 mV common-mode check.
     - stability and noise benches, a copy with M10 2 % wide at ss_cold,
       and a 10 mV step in phase 2 on the settle bench at ss_cold and
       ff_hot.
     - CI run of commit 538f489: 88.6 to 104.5 degrees, met (README). The
       2 % copy (commit 0b2d2b9 with later loads): .op output common mode
       within 0.006 mV of the transient's, every device saturated, margins
       94 to 108 degrees. The small step settled without overshoot, within
       1 % after 283 ns (ss_cold) and 176 ns (ff_hot) of the 470 ns phase,
       as a margin near 90 degrees predicts.
   * - DR-6
     - Start-up row passed a start-up that never lets go.
     - high
     - Reference current from the operating point with the injectors
       released, injector current below 1% required, supply ramp from 0 V.
     - bias_startup at every corner (CI), the planted start-up-tied-off
       fault, and a start-up-tied-on copy at ss_cold and ff_hot.
     - Tied-on copy failed at both corners as it must (20 us, injectors at
       42% and 82% of the core current), standalone signoff sim runs.
   * - DR-7
     - Output headroom was set at the wrong corner.
     - medium
     - Output stack sized for fast, hot, low rppd at 1.08 V.
     - The crossing runs with Vds - Vdsat of each stack device. The stability
       bench prints the smallest saturation margin at each corner.
     - ``make crossings`` on commit 0b2d2b9 with the latch and clock loads
       added: every row met at all five crossings, stack margins 40.5 to
       65.9 mV (README, section 2.3). settling_error and pole_error_int2
       now meet at ff_hot.
   * - DR-8
     - A symmetric Hann window fails an ideal modulator at 2048 samples.
     - medium
     - Coherent tone and periodic Hann window. mash_sine records one tone
       period of 1024 cycles, with the noise in bins 3 and 4 (design notes,
       2.9).
     - pytest: ideal MASH stream at least 83 dB in 2048 and in 1024
       samples, pure tone leaks below -120 dBc into bins 4 to 8.
     - Passed in the pytest run of make check.
   * - DR-9
     - The combiner's pairing rests on an unstated clock edge.
     - medium
     - Phase 1 is clk high, so the combiner registers on the falling clk
       edge, the edge that ends phase 1.
     - logic_bench (the model's case and the bits of a mash_dc run), its
       reset test, mash_dc's replay of the recorded clk, y1 and y2 through
       the RTL, and the planted combiner that delays y2 twice.
     - CI run of commit 538f489: logic_failures 0, logic_reset_unknowns 0,
       the replayed codes equal the model's combiner on the recorded bits
       in every cycle at every corner, and the planted fault fails
       logic_failures.
   * - DR-10
     - The spectrum run overran its time-out.
     - medium
     - mash_sine has its own minutes, points per cycle were measured on a
       40-cycle run.
     - Timing runs in the README.
     - README, sections 2.2 and 2.3.
   * - DR-11
     - The whole run missed 120 minutes on 2 cores.
     - medium
     - Short pole records, no cache, faults on short benches, the model
       and agree benches on block runs and 256 cycles of stage 1.
     - CI wall time on 8 cores in the README, section 2.7.
     - CI run of commit 538f489: 78.3 minutes of wall time on 8 cores
       and 296.8 minutes of CPU, so about 150 minutes on 2 (not met,
       listed as modulator_speed).
   * - R2-1
     - Integrating each state's noise only to the closed-loop bandwidth
       misses half of a one-pole state and most of the kT/C of Cs, whose
       switch pole is near 50 MHz.
     - high
     - Each state is integrated until the last decade adds under 1%, then
       folded into the band.
     - noise post tests, including kT/C of a plain RC sampler.
     - Passed in the pytest run of make check.
   * - R2-2
     - No bench runs the real combiner on the modulator's bits, and the
       clock edge was left open.
     - medium
     - Phase 1 is clk high and the combiner registers on the falling edge.
       mash_dc replays the recorded clk, y1 and y2 through the RTL and
       forms transistor_cancellation from its codes.
     - mash_dc at every corner (CI), tests/test_mash_dc.py.
     - CI run of commit 538f489: e1_leak 0.0041, 0.0031 and 0.0065 (tt, ss_cold, ff_hot) from the RTL's codes,
       which equal the model's combiner in every cycle (design notes, 4.4
       to 4.6).

2 Findings on the first transistor landing
------------------------------------------

After the first transistor cut landed, its netlists, benches and pending
list were read in full and the modulator was run on copies with a
diagnostic ngspice build. The table lists those findings in the same form.
Where a result says "CI run", it is the clean-clone run that the README's
results table names.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - LR-1
     - The modulator transient stopped at a clock edge on a NaN from PSP103
       that every ngspice retry started from.
     - high
     - mash_dc and mash_sine simulate their records in chunks restarted
       through .ic, with reruns and splits before a stop (design notes,
       2.4).
     - ``make chunk_check``, and mash_dc and mash_sine in CI.
     - chunk_check at tt: V1 within 0.7 uV of the unsplit 64-cycle run,
       same bits. mash_dc, mash_sine and agree completed at every corner in
       the CI run of commit 538f489 after 0 to 3 chunk reruns.
   * - LR-2
     - Latch 1 changed its held bit during the next phase, so the two
       stages' DACs used different bits, and E1 did not cancel.
     - high
     - SR latch gated by the strobe, strobes limited to the gap after their
       phase, comparator-safe step control (design notes, 1.12 and 2.8).
       mash_dc counts the cycles where int1's DAC used another bit than the
       recorded one and fails on any.
     - mash_dc at every corner (y1_dac_mismatches, stage1_mean_error_pct,
       e1_leak), the alternating-y1 bench (``make alt_y1``).
     - alt_y1 at tt on commit 1c360e7: int2's step follows the y1 of its
       own phase 1 with 0.19 mV rms residual, 59.6 mV for the pairing one
       cycle off, gains
       0.166 on y1 Vref and -0.501 on V1. CI run of commit 538f489: no DAC
       bit mismatch at any corner, e1_leak 0.0031 to 0.0065, stage 1's
       mean within 0.62 % of the input.
   * - LR-3
     - pole1 holds at ±0.25 V, below int1's swing end.
     - high
     - pole1 ramps to ±0.30 V in six and twelve cycles and fits two holds
       there, and pole2 holds at ±0.17 V (its swing end). Both print each
       output stack device's Vds - Vdsat at the end of each hold (design
       notes, 2.12 and 2.15).
     - pole1 and pole2 at every corner (CI), ``make crossings``.
     - CI run of commit 538f489, extracted core: pole1 holds at
       +0.301/-0.299 V and reads 3.18e-5, 2.09e-5 and 5.12e-5
       (tt, ss_cold, ff_hot), met. pole2 1.2e-5 to 2.6e-5, met.
   * - LR-4
     - The CMFB centres the outputs 25 to 37 mV low.
     - medium
     - Bias units equal to the OTA's in W, L and finger width (design
       notes, 1.13). pole1, pole2 and settle print output_cm_v.
     - output_cm_v within 10 mV of vcm at every corner and crossing.
     - CI run of commit 538f489: pole1 0.542 to 0.552 V, settle 0.540 to
       0.551 V, met. ``make crossings``: 0.541 to 0.553 V, met.
   * - LR-5
     - The NMOS cascodes leave saturation at the swing ends.
     - high
     - Output stack and cascode bias resized (design notes, 1.9), CMFB on
       two of seven sink units (1.15).
     - Stack margins printed by pole1 and pole2, ``make crossings``.
     - Every stack device saturated at every corner and crossing, and
       settling_error and pole_error_int2 met at ff_hot. The 50 mV margin
       is met only at ff_hot: 39.5 mV at ss_cold in pole1 (CI run of commit
       538f489) and 40.5 mV at the crossing ss, 0 C, 1.32 V (crossings run
       of commit 0b2d2b9 with latch and clock loads added). Listed as
       stack_headroom in signoff/pending.
   * - LR-6
     - No bench exercises the predictor's path.
     - medium
     - pole1's post script compares the prediction at the end of phase 1
       with the next phase 2 result on the ramp cycles and fails above
       10 % of the step (design notes, 2.13).
     - pytest with a missing predictor (100 %) and an inverted one (200 %),
       pole1 at every corner.
     - CI run of commit 538f489: 2.7 to 4.7 % of a 50 mV step on the
       extracted core. The 1 % that this finding asks is not met, because
       the prediction carries the OTA's finite-gain error, and stays listed
       as predictor_check.
   * - LR-7
     - Int1's benches load it with a fixed capacitor, the cells carry no
       wire loads, and cap_cmim's top plate faces the switches.
     - medium
     - Int1's benches load V1 with int2's switched input network
       (nyala_int2_input), pole1, pole2 and settle carry the modulator's
       clock-net loads, the latch, clock generator and int2 carry estimated
       loads, the drawn core its extracted ones, and every cap_cmim of both
       integrators and the CMFB has its top plate on the summing node or
       gate side.
     - The benches themselves.
     - Read in full after the change. The OTA cell carries no loads of its
       own, because LVS refuses them in the drawn core (design notes, 3.2).
   * - LR-8
     - The start-up time cannot exceed zero.
     - medium
     - startup.sp loads the bias with two clocked OTAs, ramps the supply in
       1 us and counts from 90 % of the supply, with currents averaged over
       a clock period (design notes, 2.17).
     - bias_startup at every corner (CI), the start-up-tied-off fault.
     - CI run of commit 538f489: 2.06, 2.76 and 1.69 us (tt, ss_cold,
       ff_hot), met. The tied-off fault reads the whole record.
   * - LR-9
     - The modulator cost 3.4 s of one thread per clock cycle and pole1 12
       minutes.
     - medium
     - Clock generator with 46 devices instead of 72, shared y1 selects,
       latch without its delayed precharge, trtol 50 and a 40 ns maximum
       step (design notes, 1.10, 1.11 and 2.8). mash_sine records one tone
       period (design notes, 2.9). The pole benches run 48 and 62 cycles
       with trap, checked against gear at tenfold reltol (2.12), and the
       extracted core is simulated with merged fingers (3.4).
     - 40-cycle standalone timing run, run minutes in the README.
     - 2.3 s per cycle at tt, against the 1.2 s asked, listed as
       modulator_speed. CI run of commit 538f489: pole1 7.1 to 7.9 minutes a
       run on the extracted core, the whole run 78.3 minutes on 8 cores,
       about 150 on 2 (not met).
   * - LR-10
     - Documents disagreed on figures.
     - low
     - Every figure in the README and this table names its run.
     - Reading the documents.
     - README, section 2.

3 Findings while the model and combiner were built
--------------------------------------------------

These faults were found while the model, the agree bench and the combiner
were built and run, and are kept here in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - MR-1
     - With the combiner's codes lined up one cycle early or late, e1_leak
       read 0.087 and 0.037, under its 0.1 limit, because a delay of the
       whole output leaves E1 out of the residual.
     - medium
     - mash_dc prints combiner_differences against the model's combiner
       on the recorded bits, and the combiner's latency is judged by its
       own bench (design notes, 4.5).
     - logic_bench, tests/test_mash_dc.py, the planted y2 fault.
     - A combiner that delays y2 twice read 1.49 on the mash_dc record of
       tt and fails logic_failures. combiner_differences 0 at every corner
       in the CI run of commit 538f489.
   * - MR-2
     - Clock falls after the last read cycle overwrote its code, so one
       code differed and e1_leak read 0.013 to 0.020.
     - medium
     - A fall belongs to a cycle only within three quarters of a period
       of its end (design notes, 4.6).
     - tests/test_mash_dc.py ends a record between a fall and the next
       phase 2.
     - CI run of commit 538f489: 0.0041, 0.0031 and 0.0065 (tt, ss_cold, ff_hot), no differing code.
   * - MR-3
     - The model has no input offset, while the extracted stage 1 fits an
       offset of -74 to -102 uV, which the open-loop replay of agree
       integrates.
     - low
     - None. The offset is below the model's noise in the band, and agree
       compares 256 cycles, over which the replay drifts by at most a few
       mV.
     - agree at every corner prints fitted_offset_uv and the error of a
       replay with the fitted offset.
     - CI run of commit 538f489: int1_error_pct_fs 0.082, 0.286 and 0.074
       (tt, ss_cold, ff_hot) against the 1 % limit.
   * - MR-4
     - The charge equations give int1 a pole error about ten times smaller
       than pole1 fits on the transistors.
     - low
     - None. The charge equations see the OTA as a gain and leave out the
       switches, and both figures lie below 1e-4, where the leak stays
       under the noise floor.
     - model and pole1 at every corner.
     - CI run of commit 538f489: model 3.9e-6, 3.1e-6 and 6.1e-6 against
       pole1's 3.18e-5, 2.09e-5 and 5.12e-5 (tt, ss_cold, ff_hot).
   * - MR-5
     - Without dither the shaped second-stage error of the ideal model
       reads about 0.9 dB above its closed-form integral, against the
       0.5 dB that the model's test asks.
     - low
     - None. The 1-bit second stage is tonal without dither. The test
       stays in as a listed miss, and a dithered test reads -0.21 dB.
     - tests/test_mash_model.py.
     - Listed as model_test_e2_closed_form in signoff/pending.

