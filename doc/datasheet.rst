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
would leave a pole error near 2e-3. The first integrator therefore uses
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

@@ELECTRICAL@@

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
two levels near the ends of its swing and fit ε from the transistors'
per-cycle output, and the figure below shows the fit of pole1.

@@POLE@@

The model derives ε from the OTA's gain through the charge equations of
the phase table (model/cds.py), with the OTA as an ideal gain and the
measured capacitance of its input node. The OTA's gain comes from a .dc
sweep of its differential output with servos that hold the input and the
common mode (benches/ota_gain.sp).

@@GAIN@@

7 Noise
-------

@@NOISE@@

8 Power
-------

@@POWER@@

9 Combiner timing
-----------------

@@COMBINER@@

10 Layout
---------

@@LAYOUT@@

11 Verification
---------------

@@VERIFICATION@@
