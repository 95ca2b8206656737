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
     - pole2 at every corner (CI). The charge-model pytest waits for the
       model.
     - pole2 in the CI run of commit 7b3220e: 6.3e-5 at tt and 5.6e-5 at
       ss_cold, met. 2.28e-4 at ff_hot, missed and pending (output
       headroom, DR-7).
   * - DR-2
     - Noise budget did not close at the fast corner with 2 pF capacitors.
     - high
     - Cs = Cc = 3 pF, Cf = 9 pF, both phase states in the budget.
     - noise at every corner at 85 C (CI), post tests of equal and unequal
       states.
     - CI run of commit 7b3220e: 11.0 to 12.1 uV, met (README).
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
       dead, 2.0 flipped and above 1.2 with the pairing off. The
       y1-select-tied-off run is not run yet.
     - CI run of commit 7b3220e: 0.0027 to 0.0081, met (README).
       Tied-off run not run yet.
   * - DR-5
     - Frozen-phase .ac and .noise have no DC path, so margins and noise
       come out around a wrong bias.
     - high
     - Floating nodes anchored through 1 Tohm at the voltages of a settled
       transient, and a 5 mV common-mode check.
     - stability and noise benches. The 2% strong current source copy and
       the transient cross-check are not run yet.
     - CI run of commit 7b3220e: 90.4 to 105.8 degrees, met (README).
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
     - Crossings not run yet. Already at ff_hot (1.32 V) the NMOS cascodes
       leave saturation at the low output side, so settling_error and
       pole_error_int2 miss there (README).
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
     - Combiner bench, not built yet.
     - Not run yet.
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
     - Short pole records, no cache, faults on short benches.
     - CI wall time on 8 cores in the README.
     - README.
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
       mash_dc will replay the recorded clk, y1 and y2 through the RTL.
     - Combiner and its replay, not built yet.
     - Not run yet.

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
       same bits. mash_dc and mash_sine completed at every corner in the CI
       run of commit 7b3220e after 3 to 14 chunk reruns.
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
       0.166 on y1 Vref and -0.501 on V1. CI run of commit 7b3220e: no DAC
       bit mismatch at any corner, e1_leak 0.0027 to 0.0081, stage 1's
       mean within 0.62 % of the input.
   * - LR-3
     - pole1 holds at ±0.25 V, below int1's swing end.
     - high
     - Not made yet.
     - pole1 at ±0.30 V.
     - Not run yet.
   * - LR-4
     - The CMFB centres the outputs 25 to 37 mV low.
     - medium
     - Not made yet. pole1 and pole2 print output_cm_v.
     - output_cm_v within 10 mV of vcm.
     - Not met: 0.520 V at tt in pole1 (signoff sim).
   * - LR-5
     - The NMOS cascodes leave saturation at the swing ends.
     - high
     - Not made yet. settling_error and pole_error_int2 stay pending at
       ff_hot.
     - Crossings with stack margins.
     - Not run yet.
   * - LR-6
     - No bench exercises the predictor's path.
     - medium
     - Not made yet.
     - Prediction check in pole1's post script.
     - Not run yet.
   * - LR-7
     - Int1's benches load it with a fixed capacitor, the cells carry no
       wire loads, and cap_cmim's top plate faces the switches.
     - medium
     - Not made yet.
     - The benches themselves.
     - Not run yet.
   * - LR-8
     - The start-up time cannot exceed zero.
     - medium
     - Not made yet.
     - bias_startup with two OTAs and a 1 us ramp.
     - Not run yet.
   * - LR-9
     - The modulator cost 3.4 s of one thread per clock cycle and pole1 12
       minutes.
     - medium
     - Clock generator with 46 devices instead of 72, shared y1 selects,
       latch without its delayed precharge, trtol 50 and a 40 ns maximum
       step (design notes, 1.10, 1.11 and 2.8). mash_sine records one tone
       period (design notes, 2.9).
     - 40-cycle standalone timing run, run minutes in the README.
     - 2.3 s per cycle at tt with comparator-safe settings. In the CI run
       of commit 7b3220e pole1 took 9.2 to 10.5 minutes a run and the
       whole run 61.1 minutes on 8 cores, about 135 on 2 (not met). The
       trap and gear comparison on pole1 is not run yet.
   * - LR-10
     - Documents disagreed on figures.
     - low
     - Every figure in the README and this table names its run.
     - Reading the documents.
     - README, section 2.
