.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

NYALA design notes
==================

Each note records a failure met while the first cut was built, its cause
and the fix now in the design. The runs named are typical-corner runs made
while the block was designed.

1 Circuits
----------

1.1 Folded cascode stuck near 50 dB
   A first OTA with 1 um current sources and 0.5 um cascodes gave 49.6 dB at
   the centre of the swing and 49.0 dB at 0.3 V differential, whatever the
   cascode gate voltages. The output resistance was limited by the short
   cascodes and by the input pair in parallel with the folding sinks. The
   sources and sinks are now 2 um long and the cascodes 1 um at the same
   W/L, which gave 52.7 dB at the centre and 52.2 dB at 0.3 V in a
   standalone .dc sweep.

1.2 Latch flipped as its strobe fell
   In the whole modulator stage 1 decided y1 = 1 for V1 down to -0.29 V,
   and the second integrator clipped at -1.1 V differential. The first
   integrator moves its output to the predicted value while the strobe is
   still high, so the comparator input can reverse during a decision. As
   the strobe fell, the precharge devices turned on while the tail still
   conducted, and the reversed input regenerated the other way and set the
   SR latch. The tail is now driven through two inverters and the
   precharge through four, so the tail is off before the precharge starts.

1.3 New bits reached closed DAC switches
   The strobes rose when p1 and p2 fell, about 2 ns before p1d and p2d, so
   a new bit reached DAC switches that were still closed and both
   references were joined for a moment. The strobes are now taken from the
   delayed phases.

1.4 Strobe delay set the simulation time
   The clock generator first ended each strobe with an rppd RC delay and
   2 um inverters. Alone it needed 670 time points per clock cycle. Because
   the latch ignores its inputs while the strobe is high, the strobe is now
   the inverted delayed phase, which needs no delay line and brought the
   clock generator to 495 points per cycle.

1.5 Latch repeated its previous decision
   The NAND inputs of the SR latch load the comparator nodes by state, so
   the comparator resolved 1 mV inputs the way it had gone before. Two small
   inverters per side now load both nodes equally.

1.6 Clock generator gap too short
   A three-inverter 0.5 um delay and a direct feedback of the delayed phase
   gave 0.5 ns from p to pd and a 0.9 ns gap. The delay chain is now 1.3 um
   long and a 2 um two-inverter delay sits in the feedback, for a 5.1 ns
   gap at the typical corner.

1.7 Bias settled in a false state
   A single injector from vbp into vbn let the operating point settle with
   vbp = vbn = 0.1 V, because nothing pulled vbpc down while vbn was low. A
   second injector from vdd into vbn was added. Releasing on vbn alone let
   go too early, while the NMOS cascodes were still off, and the core crept
   for more than 10 us, so the release now needs both vbn and vbnc.

2 Benches and simulator
-----------------------

2.1 One thousand points per cycle
   ngspice limits the largest step to the step argument of tran, so
   ``tran 1n`` forced about 1000 points per clock cycle. The transient
   benches now pass 20 ns.

2.2 Timestep failures on a resistive supply
   With the supply fed through 0.5 ohm, the modulator stopped with
   "timestep too small" at node vdd within a few cycles. The benches feed
   vdd straight from the source.

2.3 Timestep failures at floating plates
   Plates that touch only capacitors while their switches are open stopped
   the transient at reltol 1e-3 and 3e-4. A 1 Tohm shunt on every node
   (rshunt) cured it. Its leakage is about 3e-19 C a cycle on a 0.3 V node,
   far below the charge the pole fits resolve.

2.4 Loose tolerances failed at the references
   At reltol 1e-3 the modulator stopped at node vrefp after 4 to 37 us, with
   or without an ESR on the reference capacitor. reltol 2e-4 with trtol 30
   ran, at 283 points per cycle against 640 at reltol 1e-4.

2.5 Post scripts looked in the wrong folder
   signoff starts post scripts in the project root, so the first settle post
   found no data. The scripts now read the run folder from SIGNOFF_DIR.

2.6 Start-up bench began at 0 V
   The start-up bench's first operating point took the supply ramp's value
   at t = 0. The supply source now carries its full value for the .op beside
   the ramp.
