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
       0.19 mV rms for the designed pairing and 59.6 mV for the other
       one. v2_peak_v in the README.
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
     - CI run of commit 538f489: e1_leak 0.0041, 0.0031 and 0.0065 (tt,
       ss_cold, ff_hot) from the RTL's codes,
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
     - CI run of commit 538f489: 0.0041, 0.0031 and 0.0065 (tt, ss_cold,
       ff_hot), no differing code.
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


4 Findings on the specification's landing
-----------------------------------------

After the whole specification landed, its measurement code, model,
benches, layout script, logic flow, Makefile and pending list were read in
full, and the measurement cases were worked on copies with records of
known answer. The table keeps those findings in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - TR-1
     - The pole fit shared one offset between the two swing ends, so a leak
       of 3.9e-4 at one end read 1.95e-4, and the first hold started while
       the output common mode still settled.
     - high
     - A zero hold first sets the offset, each end is fitted against it,
       pole_error is the larger |ε|, and the post fails when a fit's
       standard error exceeds 2e-5 (design notes, 5.1 and 5.2).
     - tests/test_pole_fit.py (one-sided leak in both orders, an offset
       that moves between the holds, sign, factor of two, a record too
       short for the standard error, garbled input). pole1 and pole2 print
       both ends at every corner and sample (CI).
     - CI run of commit 15145a8: pole1 3.15e-5, 2.35e-5 and 4.61e-5 (tt,
       ss_cold, ff_hot), the eight samples 3.15e-5 to 3.29e-5, pole2
       2.64e-5, 1.20e-5 and 2.05e-5, each the worse end, standard errors
       at most 9.6e-7; met.
   * - TR-2
     - The transistor SNDR counted bins 0 to 2 as signal, so a -75 dBc
       second harmonic passed as signal, and read its noise in two bins.
     - high
     - The tone is fitted at its known frequency with DC and its harmonics
       and subtracted, and bins 1 to 4 of the residual are read as noise
       and distortion; hd2_dbc and hd3_dbc are printed. The model's SNDR
       uses the same function (design notes, 5.4).
     - tests/test_measure.py (a -75 dBc second harmonic on an ideal record
       reads at most 77 dB, a short or garbled record fails),
       tests/test_offset_spread.py, mash_sine in CI.
     - CI run of commit 15145a8: transistor_sndr 90.81 dB, hd2 -89.8
       dBc, hd3 -95.2 dBc; met. The offset spread of the ideal record is
       in the datasheet, section 5.
   * - TR-3
     - The model typed the capacitors as constants and took no stage-2
       gain error, so int2's Cv 8 % low still read 82.6 dB.
     - high
     - The model bench reads both integrators' capacitors from the netlist
       that it simulates, takes each integrator's gain error from a
       transistor step run of its own (benches/settle.sp and
       benches/settle2.sp) and passes the E1 path's error to mash.sndr
       (design notes, 5.5).
     - tests/test_model_capacitors.py. Its Cv 8 % low case is a listed
       miss (model_test_cv_low_fails_sndr in signoff/pending).
     - CI run of commit 15145a8: model E1 path error 2.65e-3, 2.25e-3
       and 3.88e-3 (tt, ss_cold, ff_hot), int1 gain error 2.63e-3 at tt
       against agree's fitted 2.37e-3. With the block runs' gains of
       commit 3e17c85, Cv 8 % low reads 78.7 to 78.9 dB at the three
       corners, not below 78 dB, so that case is a listed miss.
   * - TR-4
     - CI took 297 CPU minutes, 78 minutes on 8 cores and about 150 on 2.
     - high
     - Pole benches at reltol 1e-3 with a zero hold and holds sized by the
       standard error, a one-run settling reference, shorter records of
       mash_dc and of the held transients, KLU and a 100 ns first step in
       the modulator benches, and the configurations side by side (design
       notes, 5.6 to 5.8).
     - Each bench's CPU minutes in the README from the CI run, and the
       tenfold-reltol comparisons of the pole benches, the settle bench and
       the modulator (``make reltol_check``).
     - CI run of commit 15145a8: 122.7 CPU minutes, 47.7 minutes on 8
       cores, longest run mash_sine 39.4 minutes. Not met: the 110
       minutes and the 20-minute longest run are missed by mash_sine's
       1024-cycle record, listed as modulator_speed with three attempts
       (design notes, 5.7).
   * - TR-5
     - The first core's layout script is a placer and a channel router, and
       Cf2 and Cs2 lie outside the common centroid.
     - medium
     - The OTA drawn once and both cores drawn by short scripts.
     - Not built yet, listed as nyala_ota_layout and
       nyala_int1_core_redraw in signoff/pending.
     - Not run yet.
   * - TR-6
     - The own rule check misses Metal1 spacing beside a stepped edge and
       N+ inside a PWell block.
     - medium
     - Both cases in layout/rule_check.py, with the redrawn cores.
     - Not built yet, listed as rule_check_cases in signoff/pending.
     - Not run yet.
   * - TR-7
     - The combiner's minimum input delay (2.0 ns) was above the fastest
       latch.
     - medium
     - The fastest latch is measured (benches/latch_delay.sp, ``make
       latch_timing``), and the minimum input delay is 1.4 ns.
     - latch_timing on commit f91fb36 (outside CI), and the flow's hold
       slack at the new delay (CI).
     - Fastest latch 1.44 ns (y1) and 1.46 ns (y2) at ff, 1.32 V, 0 °C,
       slowest 3.53 ns at ss, 1.08 V, 85 °C. Hold slack at slow and fast
       0.737 and 0.108 ns in the CI run of commit 15145a8.
   * - TR-8
     - A failed configuration hid the next one's verdict.
     - low
     - ``make check`` runs every configuration side by side, prints every
       log and fails at the end if any failed.
     - A dry run of the target with a stand-in signoff that fails one
       configuration printed both verdicts and exited non-zero.
     - CI run of commit 15145a8: both verdicts printed, SIGNOFF PASS for
       signoff/nyala.toml and signoff/nyala_int1.toml.
   * - TR-9
     - The start-up pull-up draws about 3 µA and int2's wire loads are
       lighter than int1's extraction.
     - low
     - The pull-up is sized with the modes, and int2's loads come from its
       own extraction once it is drawn.
     - Not built yet, listed as modes_pd_lp and nyala_int2_core in
       signoff/pending.
     - Not run yet.
   * - TR-10
     - The clock gap was given as 2.5 and 3.0 ns, pole2's holds as ±0.17 V
       against +0.203 and -0.137 V, and a waveform file was committed.
     - low
     - One gap figure from the latch timing run, pole2's holds symmetric
       and printed, and the raw file written by the test that reads it.
     - latch_timing on commit f91fb36, pole2 in CI,
       tests/test_mash_chunks.py.
     - Gap from p1d falling to p2 rising 2.6, 4.2 and 2.0 ns (tt, ss_cold,
       ff_hot). pole2's holds at +0.170 and -0.170 V at tt in the CI run
       of commit 15145a8; no waveform file is committed.
   * - TR-11
     - The chunk restart check ran on the schematic only.
     - low
     - Each modulator bench checks, after every chunk, that every node of
       the netlist it simulates has a restart value, and fails otherwise.
     - tests/test_chunk_state_nodes.py, with the extracted core and a
       renamed unlabelled net.
     - tests pass in the CI run of commit 15145a8, and every modulator
       bench there restarted its chunks with every node saved.

5 Findings on the plan beyond the specification
-----------------------------------------------

The cost budget, the shared OTA cell and second core, and the two modes
were reviewed with small ngspice runs of the landed cells. Only BR-1 bears
on the work built so far. BR-2 to BR-5 are covered when the modes are
built, and each stands in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - BR-1
     - The per-bench targets already summed to about 154 CPU minutes before
       the drawn second core and the modes.
     - high
     - One budget table with every run that later blocks add, 150 CPU
       minutes in all and 20 for the longest run, and 110 for today's
       benches before the later work starts.
     - Each bench's CPU minutes in the README from the CI run.
     - CI run of commit 15145a8: 122.7 CPU minutes against the 110 for
       today's benches, so the drawn second core and the modes wait
       (modulator_speed in signoff/pending).
   * - BR-2
     - A power-down that pulls gates to the rails leaks about 1 µA at
       ff_hot.
     - high
     - Minimum-length foot switches and a leakage budget per block.
     - Not built yet, listed as modes_pd_lp in signoff/pending.
     - Not run yet.
   * - BR-3
     - The start-up does not release at a quarter current, and a weaker
       pull-up wakes too slowly.
     - high
     - A pull-up sized against the ECG unit current, the core held at its
       EMG current until release.
     - Not built yet, listed as modes_pd_lp in signoff/pending.
     - Not run yet.
   * - BR-4
     - lp left the cascode-bias resistors alone, and the OTA gain fell to
       about 45 dB.
     - medium
     - lp scales the core and the cascode-bias resistors together.
     - Not built yet, listed as modes_pd_lp in signoff/pending.
     - Not run yet.
   * - BR-5
     - The integrators do not keep their charge through power-down.
     - medium
     - A wake-to-valid count from one modulator transient, held by the
       combiner.
     - Not built yet, listed as modes_pd_lp in signoff/pending.
     - Not run yet.
