.. ---------------------------------------------------------------------------
.. datasheet.rst  NYALA modulator datasheet
.. ---------------------------------------------------------------------------

NYALA second-order MASH delta-sigma modulator
=============================================

1 Design
--------

NYALA is a second-order 1-1 MASH switched-capacitor delta-sigma modulator
for the biopotential front end of an ECG and EMG wearable chip, on IHP
SG13G2 with sg13_lv devices, cap_cmim and rppd. It samples at 1.024 MHz
over a 4 kHz band (OSR 128) and converts a ±0.5 V differential input into
a code of -3, -1, +1 or +3 at the clock rate, which a decimation filter
then takes. Every figure is untrimmed.

Each of the two stages is a fully differential switched-capacitor
integrator with a StrongARM comparator and its own 1-bit DAC. The second
stage converts the first stage's quantization error E1, and the combiner
forms y = y1·z^-1 − (1 − z^-1)·y2, so that only the second stage's error
is left, shaped by (1 − z^-1)². A 1-1 MASH cancels E1 only as well as its
first integrator integrates, and a plain folded cascode of about 50 dB
would leave a pole error near 1e-3. The first integrator therefore uses
predictive correlated double sampling, which stores the OTA's input error
of a predicted output and subtracts it while integrating, so that the
integrator acts as if the OTA's gain were squared (section 6).

2 Block diagram
---------------

The diagram shows the signal path and the blocks that serve it.

::

    vin ──► [int1: CDS integrator] ──V1──► [latch1] ──y1──┬──► combiner ──► y[2:0]
                 ▲ DAC(y1)            │                    │        ▲
                 └────────────────────┘   E1 = y1·Vref − V1/g1      │
                                      └──► [int2] ──V2──► [latch2] ─┴ y2
                 bias ─► OTAs        clkgen ─► every switch, strobe

The blocks are listed below with their sources.

==================  ===========================================  ==========================================
Block               Content                                      Source
==================  ===========================================  ==========================================
nyala_ota           folded cascode, PMOS input, SC CMFB          cells/nyala_ota.sch
nyala_bias          constant-gm core, cascode bias, start-up     cells/nyala_bias.sch
nyala_latch         StrongARM comparator with SR latch           cells/nyala_latch.sch
nyala_clkgen        non-overlapping and delayed phases, strobes  cells/nyala_clkgen.sch
nyala_dacsel        held bit gated by a phase for a DAC switch   cells/nyala_dacsel.sch
nyala_tgate         transmission gate                            cells/nyala_tgate.sch
nyala_int1_core     first integrator, g1 = 1/3, drawn            netlist/nyala_int1_core.sp, layout/
nyala_int2          second integrator, g2 = 1/6                  netlist/nyala_int2.sp
nyala_mash          the modulator                                netlist/nyala_mash.sp
nyala_combiner      y1·z^-1 − (1 − z^-1)·y2                      rtl/nyala_combiner.sv
==================  ===========================================  ==========================================

3 Pins
------

The analog macro nyala_mash has the pins below. The references and common
modes come from outside and are not generated here.

=======  =========  ===========================================================
Pin      Direction  Function
=======  =========  ===========================================================
vinp     in         positive input, 0.30 to 0.80 V
vinn     in         negative input, 0.30 to 0.80 V
vrefp    in         upper DAC level, 0.80 V
vrefn    in         lower DAC level, 0.30 V
vcm      in         input and OTA output common mode, 0.55 V
vcmx     in         OTA input common mode, 0.30 V
clk      in         1.024 MHz clock, phase 1 while high
y1       out        first-stage bit, valid from a few ns after clk rises
y2       out        second-stage bit, valid from a few ns after clk falls
vdd      supply     1.08 to 1.32 V
vss      supply     ground
=======  =========  ===========================================================

The combiner nyala_combiner has the pins below.

=======  =========  ===========================================================
Pin      Direction  Function
=======  =========  ===========================================================
clk      in         the modulator's clock, both bits registered on its falling edge
rst_n    in         asynchronous reset, active low
y1, y2   in         the modulator's bits, logic 1 for +1
y[2:0]   out        two's-complement code of -3, -1, +1 or +3, 0 while not valid
valid    out        high from the third falling clk edge after reset
=======  =========  ===========================================================

4 Operating conditions
----------------------

The modulator is specified over the conditions below.

=============================  ===================================
Parameter                      Value
=============================  ===================================
Supply vdd                     1.08 to 1.32 V
Temperature                    0 to 85 °C
Clock                          1.024 MHz, 1 ns edges, 50 Ω source
Band                           10 Hz to 4 kHz (OSR 128)
Full scale                     ±0.5 V differential peak
References                     0.80 and 0.30 V, each 100 Ω with 100 pF
Input source                   1 kΩ per side
=============================  ===================================

Every row is judged at three corners. ss_cold adds the wcs resistor,
capacitor and bipolar libraries, ff_hot the bcs ones.

=========  =======  ======  ===========
Corner     Process  vdd     Temperature
=========  =======  ======  ===========
tt         tt       1.20 V  27 °C
ss_cold    ss       1.08 V  0 °C
ff_hot     ff       1.32 V  85 °C
=========  =======  ======  ===========

5 Electrical characteristics
----------------------------

The table gives every row of the specification at every corner, from the
clean-clone CI run of commit 15145a8 (`signoff run` of both
configurations). "Extracted" means that the first integrator's core is
simulated from its extracted layout, capacitance only, with every other
block a schematic. The model rows take their parameters from that
corner's block runs on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 30 16 12 12 12 18

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Pole error, int1
     - ≤ 2e-4
     - 3.15e-5
     - 2.35e-5
     - 4.61e-5
     - extracted
   * - Pole error, int1, 8 mismatch samples at tt
     - ≤ 2e-4
     - 3.15e-5 to 3.29e-5
     -
     -
     - extracted
   * - Pole error, int2
     - ≤ 2e-4
     - 2.64e-5
     - 1.20e-5
     - 2.05e-5
     - schematic
   * - Settling error, int1
     - ≤ 0.05 %
     - 0.0002 %
     - 0.0120 %
     - 0.0019 %
     - extracted
   * - Phase margin, int1, DM / CM
     - ≥ 60°
     - 95.3° / 92.0°
     - 104.4° / 93.6°
     - 93.5° / 91.5°
     - schematic
   * - Phase margin, int2, DM / CM
     - ≥ 60°
     - 91.5° / 88.8°
     - 99.3° / 91.4°
     - 88.6° / 89.9°
     - schematic
   * - Bias start-up
     - ≤ 10 µs
     - 2.06 µs
     - 2.76 µs
     - 1.69 µs
     - schematic
   * - In-band noise at 85 °C
     - ≤ 16 µV rms
     - 12.14 µV
     - 11.56 µV
     - 12.78 µV
     - .noise estimate, schematic
   * - Power at 1.2 V
     - ≤ 0.6 mW
     - 0.195 mW
     -
     -
     - schematic
   * - SNDR, -6 dBFS, transistors
     - ≥ 78 dB
     - 90.81 dB
     -
     -
     - schematic
   * - E1 cancellation (e1_leak)
     - ≤ 0.1
     - 0.0046
     - 0.0039
     - 0.0056
     - schematic, combiner RTL
   * - SNDR, -6 dBFS
     - ≥ 78 dB
     - 82.61 dB
     - 83.40 dB
     - 82.02 dB
     - model
   * - Peak SNDR, -2 dBFS (stretch)
     - ≥ 82 dB
     - 86.71 dB
     - 86.95 dB
     - 85.99 dB
     - model
   * - Model agreement, V1
     - ≤ 1 % of full scale rms
     - 0.156 %
     - 0.303 %
     - 0.160 %
     - model against extracted

The transistor SNDR and power are judged at tt alone, because a record of
a spectrum's length takes about 35 minutes of one thread, and the model
carries SNDR over the corners. The transistor figure fits the tone at its
known frequency, with DC and its harmonics, subtracts DC and the tone,
and reads the rest of the band as noise and distortion, so a harmonic in
the band counts against it. The record of one tone period holds few noise
bins, so the figure depends on the input offset: the equation model of
the ideal modulator without noise reads 85.6, 81.4, 89.4, 87.2 and
93.3 dB on the same record at offsets of 0, +1, -1, +5 and -5 mV
(model.sweep.offset_spread on commit b921864), and 89.2, 87.5, 89.6, 88.3
and 88.5 dB on the model's 2^16 samples. In the run named above the
transistor record left a second harmonic of -89.8 dBc and a third of
-95.2 dBc. The transistor SNDR reads higher than the
model's because ngspice's devices are silent in transient, so the
transistor record holds quantization noise only, while the model adds the
.noise estimate. The combiner's rows are met as well: no failure and no
unknown output in Icarus, no routing violation, and positive setup and
hold slack at the slow and fast corners (section 9).

The specification's SNDR is the model's. Its curve against the input
amplitude follows, one per corner (model, `make sndr_sweep` on the model
parameters of the CI run named above).

.. image:: sndr_amplitude.png
   :width: 640

The model does not overload up to full scale, where it reaches 88.0, 89.1
and 87.6 dB (tt, ss_cold, ff_hot), and it meets 78 dB from about -10 dBFS
upwards at tt and ss_cold and from about -9 dBFS at ff_hot (77.3 dB at
-10 dBFS).

The next figure shows the output spectrum of the transistor record
(mash_sine, 1024 cycles, schematic) and of the model (2^16 samples at tt,
with this corner's parameters and its own noise record, which gives
82.42 dB there). The level is per FFT bin, so the transistor record's
floor lies 18 dB above the model's for the same noise density.

.. image:: spectrum.png
   :width: 640

6 The CDS integrator and its pole error
---------------------------------------

The first integrator follows the predictive scheme of Enz and Temes
("Circuit techniques for reducing the effects of op-amp imperfections",
section on gain compensation). In phase 1 a quarter-size replica branch
(Cs2 = 0.75 pF, Cf2 = 2.25 pF) drives the output to the value that phase 2
will give, and Cc (3 pF) stores the OTA's input error of that output. In
phase 2 Cs (3 pF) integrates onto Cf (9 pF) through Cc in series with the
virtual ground, so the error cancels to first order. The second
integrator uses the same scheme on the opposite phases with a 0.25 pF unit
and Cf = 1.5 pF.

The pole error ε is defined by the integrator's transfer function
z^-1/(1 − (1 − ε)z^-1). The pole benches hold the integrator's output at
zero until its common mode has settled and then near each end of its
swing. The zero hold gives the offset per cycle, each end's ε is fitted
against it from the transistors' per-cycle output, and the larger |ε| is
the figure, so a leak at one end alone is not halved. Each fit's standard
error must stay below 2e-5. The figure below shows the fit of pole1.

.. image:: pole_fit.png
   :width: 640

The fit above (extracted core, tt) holds the output at +0.301 and -0.301 V
differential and reads 3.15e-5. pole2 holds int2 at ±0.170 V. The ends
read 3.15e-5 and 3.13e-5, 2.33e-5 and 2.35e-5, 4.54e-5 and 4.61e-5 in
pole1 (high and low at tt, ss_cold and ff_hot) and 2.64e-5 and 2.62e-5,
1.19e-5 and 1.20e-5, 2.04e-5 and 2.05e-5 in pole2. Each pole bench also
prints every output-stack device's Vds − Vdsat at each swing end. The
smallest margin is 47.3, 39.5, 50.9 mV in pole1 (tt, ss_cold, ff_hot) and
49.8, 41.8, 70.3 mV in pole2, so every device stays saturated at the
swing's ends.

The model derives ε from the OTA's gain through the charge equations of
the phase table (model/cds.py), with the OTA as an ideal gain and the
measured capacitance of its input node. The OTA's gain comes from a .dc
sweep of its differential output with servos that hold the input and the
common mode (benches/ota_gain.sp).

The integrators' gain errors come from transistor runs instead, because
the charge equations leave out the switches and the capacitors' own
ratios. The settle deck holds int1's input for two segments of three
cycles, and benches/settle2.sp does the same for int2's V1 and y2 paths,
and each gain is read from a segment's middle cycle. The table gives the
OTA's gain, what the charge equations make of it and the gains of the step
runs (model bench of the CI run named in section 5). The gain is the least
over a differential output of ±0.35 V, and it changes by less than 0.3 dB
over that swing.

=====================================  ==========  ==========  ==========
Figure                                 tt          ss_cold     ff_hot
=====================================  ==========  ==========  ==========
OTA gain, least over ±0.35 V           51.16 dB    52.09 dB    49.19 dB
Node a capacitance                     0.216 pF    0.211 pF    0.222 pF
Pole error of int1, charge equations   3.9e-6      3.1e-6      6.2e-6
Pole error of int2, charge equations   1.16e-5     9.2e-6      1.88e-5
Gain error of int1, settle deck        2.63e-3     2.39e-3     2.89e-3
Gain error of int2, V1 path            -4.4e-4     -2.1e-4     -4.5e-4
Gain error of int2, y2 path            -4.0e-3     -3.3e-3     -5.3e-3
E1 path error                          2.65e-3     2.25e-3     3.88e-3
Settling error of int1 (settle deck)   2.4e-6      1.2e-4      1.9e-5
=====================================  ==========  ==========  ==========

A plain integrator with this OTA would leak about 9e-4 (Cs/(Cf·A) at
tt). The charge equations give about ten times less than the transistor
fit, because they see the OTA only as a gain and leave out the switches'
charge injection and clock feedthrough. Both lie far below the 7e-4 or so
at which the leak of E1 would reach the noise floor (the model gives
59.9 dB with a pole error of 1e-2, and the leak falls by 20 dB per
decade), so the model's SNDR does not depend on the difference.

7 Noise
-------

The in-band noise is an estimate from .noise, because ngspice has no
periodic noise analysis and its devices are silent in transient. The noise
bench freezes the first integrator in each phase, with every floating
capacitor anchored at its voltage from a settled transient of the same
corner, integrates each state's output density until the last decade adds
under 1 %, and folds it into the band by OSR. The OTA's flicker noise is
counted after the shaping of correlated double sampling. The row is judged
at 85 °C, and the model bench repeats the estimate at its corner's own
temperature.

The table splits the estimate into its parts (noise bench of the run named
in section 5, 85 °C). Phase 1 holds the kT/C of Cs and Cc and the OTA
noise sampled on Cc, and phase 2 the noise left on Cf, referred to the
input through g1.

=========================================  ==========  ==========  ==========
Part (µV rms in band, input-referred)      tt          ss_cold     ff_hot
=========================================  ==========  ==========  ==========
Phase 1 state                              9.15        8.71        9.54
Phase 2 state                              7.99        7.60        8.50
OTA flicker after CDS                      0.08        0.08        0.08
Total at 85 °C                             12.14       11.56       12.78
Total at the corner's temperature (model)  11.07       10.04       12.78
=========================================  ==========  ==========  ==========

.. image:: noise_density.png
   :width: 640

The figure above shows the output densities of both phase states at tt and
85 °C (schematic, noise bench of the run named in section 5).

8 Power
-------

Power is the supply current averaged over the 1024-cycle record of
mash_sine, with the whole modulator on transistors and the bench's
references and common modes supplied from outside. It is judged at 1.2 V
on the typical corner only.

At tt the modulator draws 0.195 mW (mash_sine of the run named in section
5), against the specification's 0.6 mW. The bias cell's start-up bench
reads 23.1 µA of supply current for the bias alone at tt, 18.4 µA at
ss_cold and 32.3 µA at ff_hot.

9 Combiner timing
-----------------

The combiner registers y1 and y2 on the falling clk edge, which ends phase
1. At that edge latch1 already holds the decision made after the preceding
phase 2, and latch2 still holds the decision made before the second stage
took in that cycle's E1, so the registered pair (y1[m], y2[m-1]) is the one
that cancels E1. Registering on the rising edge would pair y1 with the
same-index y2 and leave −(1 − z^-1)²·E1 in the output. The code formed
from the pairs registered at edges m-1 and m leaves the output register at
edge m+1, and valid rises at the third falling edge after reset.

The stock OpenROAD flow (flow/run_flow.sh) places and routes the combiner
on ihp-sg13g2 with the slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C)
libraries and a 5 % derate. The SDC gives y1 and y2 1.4 to 20 ns after
their clk edges. The latches move their outputs 1.44 ns (y1) and 1.46 ns
(y2) after the edge at their fastest (ff, 1.32 V, 0 °C, 0.25 V input) and
3.53 ns at their slowest (ss, 1.08 V, 85 °C), from ``make latch_timing`` on
commit f91fb36, so the SDC's range covers both. The decimator gets 100 ns
of output delay. The table
gives the flow's figures from the run named in section 5.

=======================  ==========  ==========
Figure                   slow        fast
=======================  ==========  ==========
Setup slack              387.04 ns   387.47 ns
Hold slack               0.737 ns    0.108 ns
Routing violations       0
=======================  ==========  ==========

10 Layout
---------

The first integrator's core (the OTA, its correlated-double-sampling,
sampling and DAC switches and all capacitors) is drawn by one Magic Tcl
script with the kit's device generators (layout/nyala_int1_core.tcl). Its
48 capacitor units of 0.75 pF form one common-centroid array,
point-symmetric between the two sides, in a ring of 32 dummies, with every
top plate on the summing-node side. The input pair is a cross-coupled quad,
and the current sources and cascodes are interdigitated with dummies at
their ends. The core covers 0.148 mm².

.. image:: nyala_int1_core_layout.png
   :width: 640

The core has its own configuration (signoff/nyala_int1.toml). In the run
named in section 5 it passed the kit's DRC, LVS, extraction and its
settling row on the extracted netlist, and `layout/rule_check.py` found no
LU.b or wide-metal spacing violation. The extraction puts about 110 fF on
each OTA input, 225 fF on each summing node and 360 fF on each output.

11 Verification
---------------

Every row is judged by `signoff run` on the two configurations in
signoff/, which `make check` calls after building the netlists and the
layout and running the tests. The benches below make the figures.

=============  ==================================================  ===============================
Bench          Circuit and record                                  Rows
=============  ==================================================  ===============================
pole1, pole2   each integrator with bias and clocks, held input    pole errors, 8 mismatch samples
settle         int1, largest step, its phase held elevenfold       settling_error
stability      frozen integration and predict phases, loop probes  four phase margins
startup        bias with two clocked OTAs, 1 µs supply ramp        bias_startup
noise          .noise of int1's two phase states at 85 °C          noise_in_band
mash_dc        whole modulator, 0.2113 V held, 96 cycles           transistor_cancellation
mash_sine      whole modulator, -6 dBFS tone, 1024 cycles          transistor_sndr, power
model          OTA gain, step runs, .noise, then 2^16 samples      sndr, sndr_peak
agree          block runs, then stage 1 for 256 cycles             model_agreement
logic_bench    Icarus self-checking and reset benches              logic_failures, reset unknowns
logic_flow     stock OpenROAD flow, slow and fast                  routing, four slack rows
=============  ==================================================  ===============================

Four planted faults, each a patch applied to a copy of the project, check
that the benches see the slips that they guard against.

==========================================  =================  ===================
Fault                                       Must fail          Run named in 5
==========================================  =================  ===================
start-up devices tied off                   bias_startup       caught
cascode-bias diode on the sink line         sndr (model gain)  caught
unit capacitor moved from Cs to Cf          LVS of the core    caught
combiner that delays y2 twice               logic_failures     caught
==========================================  =================  ===================

Longer runs are make targets outside CI, and their results are recorded
in the README: the crossings of supply, temperature and passives
(`make crossings`), the tenfold-reltol comparison of the modulator benches
(`make reltol_check`), the y1 pairing of int2 (`make alt_y1`), int2's y1
select tied off (`make fault_y1_select`) and the SNDR sweep
(`make sndr_sweep`). The items still open are listed in signoff/pending:
the 50 mV stack margin that the design review asks is met only at ff_hot
(39.5 mV at ss_cold), the predictor misses its next result by 1.6 to 2.6 %
of the step against the review's 1 %, the modulator needs 2.03 s of one
thread per clock cycle against the review's 1.2 s, two tests of the model
are listed misses, and the OTA cell, the second core, the bias, the
latches and the clock generator are not drawn yet.

The plots of this datasheet are generated files. doc/plots.py (`make
plots`) drew the spectrum, the pole fit and the noise densities from the
run folder of the CI run of commit 15145a8, model/sweep.py (`make
sndr_sweep`, here on that run's model parameters) the SNDR curve, and
layout/plot_layout.py (`make layout`) the layout.
