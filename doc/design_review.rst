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
     - pole2 (signoff sim): 3.4e-5 at tt and 1.9e-5 at ss_cold, met;
       4.0e-4 at ff_hot, missed and pending (output headroom, DR-7).
   * - DR-2
     - Noise budget did not close at the fast corner with 2 pF capacitors.
     - high
     - Cs = Cc = 3 pF, Cf = 9 pF, both phase states in the budget.
     - noise at every corner at 85 C (CI), post tests of equal and unequal
       states.
     - README, noise row.
   * - DR-3
     - Int2 paired the old y1 with the new V1, up to 1 V of error.
     - high
     - y1 and y2 enter int2 as DAC steps on the delayed phase 1.
     - mash_dc and mash_sine print int2's peak output. The short bench that
       forces y1 to alternate is not built yet.
     - v2_peak_v in the README. Alternating-y1 bench not run yet.
   * - DR-4
     - A held input of Vref/2 hides a dead second stage.
     - high
     - Every-corner row is the E1 regression at 0.2113 V.
     - transistor_cancellation at every corner (CI), e1_leak pytest cases
       (0.0018 working, 1.000 dead, 2.002 flipped, 1.44 to 1.46 pairing
       off). The y1-select-tied-off run is not run yet.
     - README, cancellation row. Tied-off run not run yet.
   * - DR-5
     - Frozen-phase .ac and .noise have no DC path, so margins and noise
       come out around a wrong bias.
     - high
     - Floating nodes anchored through 1 Tohm at the voltages of a settled
       transient, and a 5 mV common-mode check.
     - stability and noise benches. The 2% strong current source copy and
       the transient cross-check are not run yet.
     - README, stability rows.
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
     - Coherent tone and periodic Hann window.
     - pytest: ideal MASH stream at least 83 dB (84.7 dB), pure tone leaks
       below -120 dBc into bins 4 to 8.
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
     - mash_sine has its own minutes, points per cycle were measured.
     - Timing runs in the README.
     - README.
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
