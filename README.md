# NYALA

NYALA is a second-order 1-1 MASH switched-capacitor delta-sigma modulator for
the biopotential front end of an ECG and EMG wearable chip, on IHP SG13G2
with sg13_lv devices, cap_cmim and rppd. It samples at 1.024 MHz over a
4 kHz band (OSR 128), takes ±0.5 V differential full scale from a 1.08 to
1.32 V supply between 0 and 85 °C, and is untrimmed. The first integrator is
the point of the design. A plain folded cascode of about 50 dB is made to
act as if its gain were squared by predictive correlated double sampling,
so that the integrator's pole error stays below 2e-4 at every corner. A
SystemVerilog combiner turns the two bit streams into a code of -3, -1, +1
or +3 at the clock rate, and doc/datasheet.rst describes the IP for its
user.

## 1 Block diagram

```
 vin ──► [int1: CDS integrator] ──V1──► [latch1] ──y1──┬──► combiner ──► y
              ▲ DAC(y1)            │                    │        ▲
              └────────────────────┘   E1 = y1·Vref − V1/g1      │
                                   └──► [int2] ──V2──► [latch2] ─┴ y2
              bias ─► OTAs        clkgen ─► every switch, strobe
```

Each stage is a fully differential switched-capacitor integrator (g1 = 1/3,
g2 = 1/6) followed by a StrongARM comparator with its own 1-bit DAC. Stage 1
integrates in phase 2 and predicts in phase 1. Stage 2 integrates
E1 − y2·Vref in phase 1. The combiner forms y = y1·z^-1 − (1 − z^-1)·y2.
Phase 1 is clk high, so the combiner registers on the falling clk edge.
Each comparator is strobed only in the gap after its integrator's phase and
holds its bit from then on, while the prediction moves the integrator's
output.

The blocks below make up the modulator. Leaf cells are xschem schematics,
the assemblies are hand-written SPICE, and the first integrator's core is
also drawn.

| Block            | File                         | Content                                                      |
|------------------|------------------------------|--------------------------------------------------------------|
| nyala_ota        | cells/nyala_ota.sch          | folded cascode, PMOS input, switched-capacitor CMFB          |
| nyala_bias       | cells/nyala_bias.sch         | constant-gm core with rppd, wide-swing cascode bias, start-up |
| nyala_latch      | cells/nyala_latch.sch        | StrongARM comparator, SR latch gated by the strobe          |
| nyala_clkgen     | cells/nyala_clkgen.sch       | non-overlapping and delayed phases, gap strobes              |
| nyala_dacsel     | cells/nyala_dacsel.sch       | gates a held bit with a phase for one DAC switch pair        |
| nyala_tgate      | cells/nyala_tgate.sch        | transmission gate                                            |
| nyala_int1_core  | netlist/nyala_int1_core.sp, layout/nyala_int1_core.tcl | first integrator with predictive CDS, drawn and extracted |
| nyala_int2       | netlist/nyala_int2.sp        | second integrator, and its V1 input network nyala_int2_input |
| nyala_mash       | netlist/nyala_mash.sp        | the modulator                                                |
| nyala_combiner   | rtl/nyala_combiner.sv        | y1·z^-1 − (1 − z^-1)·y2, both bits registered on the falling clk edge |

## 2 Results

Every figure below comes from one `signoff run` of each configuration in
signoff/, made by `.ci/run` on a clean clone of commit 15145a8 (section
2.7). The first integrator's core is drawn, so pole1 (with its mismatch
samples), settle, model and agree simulate its extracted netlist,
capacitance only (section 2.6). The modulator, noise and stability benches
simulate the core's schematic with wire loads read from its extraction,
and every other block is a schematic. Sign-off labels a row "schematic"
when any cell of its bench is one, so it labels pole1, settle, model and
agree that way although their core is the extracted one. `make check`
leaves every figure in build/signoff/nyala/report.json and
build/signoff/nyala_int1/report.json. The column "before" gives the figure
at tt from the CI run of commit 538f489, before the pole fit took each
swing end against a zero hold, the transistor SNDR a fitted tone and the
model the netlist's capacitors and gains.

| Row                          | Limit              | tt        | ss_cold   | ff_hot    | before (tt) | Source    |
|------------------------------|--------------------|-----------|-----------|-----------|-------------|-----------|
| pole_error_int1              | ≤ 2e-4             | 3.15e-5 | 2.35e-5 | 4.61e-5 | 3.18e-5 | extracted |
| pole_error_int1_mismatch     | ≤ 2e-4, 8 samples at tt | 3.15e-5 to 3.29e-5 | | | 3.16e-5 to 3.23e-5 | extracted |
| pole_error_int2              | ≤ 2e-4             | 2.64e-5 | 1.20e-5 | 2.05e-5 | 2.57e-5 | schematic |
| settling_error               | ≤ 0.05 %           | 0.0002 % | 0.0120 % | 0.0019 % | 0.0005 % | extracted |
| settling_error_extracted     | ≤ 0.05 %           | 0.0002 % | 0.0120 % | 0.0019 % | 0.0005 % | extracted, nyala_int1 |
| phase_margin_dm_int1         | ≥ 60°              | 95.3° | 104.4° | 93.5° | 95.3° | schematic |
| phase_margin_cm_int1         | ≥ 60°              | 92.0° | 93.6° | 91.5° | 92.0° | schematic |
| phase_margin_dm_int2         | ≥ 60°              | 91.5° | 99.3° | 88.6° | 91.5° | schematic |
| phase_margin_cm_int2         | ≥ 60°              | 88.8° | 91.4° | 89.9° | 88.8° | schematic |
| bias_startup                 | ≤ 10 µs            | 2.06 µs | 2.76 µs | 1.69 µs | 2.06 µs | schematic |
| noise_in_band (85 °C)        | ≤ 16 µV rms        | 12.14 µV | 11.56 µV | 12.78 µV | 12.14 µV | .noise estimate, schematic |
| transistor_cancellation      | ≤ 0.1              | 0.0046 | 0.0039 | 0.0056 | 0.0041 | schematic, combiner RTL |
| transistor_sndr              | ≥ 78 dB, tt only   | 90.81 dB |           |           | 91.08 dB | schematic |
| power                        | ≤ 0.6 mW, tt only  | 0.195 mW |           |           | 0.195 mW | schematic |
| sndr                         | ≥ 78 dB            | 82.61 dB | 83.40 dB | 82.02 dB | 82.63 dB | model, extracted core |
| sndr_peak (stretch)          | ≥ 82 dB            | 86.71 dB | 86.95 dB | 85.99 dB | 86.68 dB | model, extracted core |
| model_agreement              | ≤ 1 % of full scale | 0.156 % | 0.303 % | 0.160 % | 0.082 % | model against extracted core |
| logic_failures, logic_reset_unknowns | 0         | 0 and 0 |           |           | 0 and 0 | RTL in Icarus |
| logic_route_violations       | 0                  | 0 |           |           | 0 | stock flow |
| setup slack, slow and fast   | ≥ 0 ns             | 387.038 ns slow, 387.472 ns fast |           |           | 387.04 and 387.47 ns | stock flow, 5 % derate |
| hold slack, slow and fast    | ≥ 0 ns             | 0.737 ns slow, 0.108 ns fast |           |           | 0.953 and 0.108 ns | stock flow, 5 % derate |

Every row of the specification is met at every corner, and both
configurations end in SIGNOFF PASS. The drawn core also passes DRC and LVS
in its own configuration (signoff/nyala_int1.toml). The four planted
faults were caught: the start-up devices tied off (bias_startup), the
cascode-bias diode on the wrong line (sndr, which fell to about 47 to 69 dB
in the model), the unit capacitor moved in the layout (LVS) and the
combiner that delays y2 twice (logic_failures).

Each pole bench holds the integrator at zero output until the output common
mode has settled, then at each swing end, and fits each end against the zero
hold's offset. pole_error is the larger |ε| of the two ends, and the post
fails when either end's standard error exceeds 2e-5. The ends read 3.15e-5
and 3.13e-5, 2.33e-5 and 2.35e-5, 4.54e-5 and 4.61e-5 in pole1 (high and
low, tt, ss_cold, ff_hot) with standard errors of at most 9.6e-7, and
2.64e-5 and 2.62e-5, 1.19e-5 and 1.20e-5, 2.04e-5 and 2.05e-5 in pole2,
whose holds now sit at ±0.170 V.

The benches print more figures that no row judges. The output common mode
lies within 10 mV of vcm (0.541 to 0.553 V in pole1 and settle). The
smallest Vds − Vdsat of an output stack device at pole1's swing ends is
47.3, 39.5, 50.9 mV (tt, ss_cold, ff_hot) and at pole2's 49.8, 41.8, 70.3
mV, against the 50 mV that the design review asks (listed as
stack_headroom). pole1's prediction at the end of phase 1 misses the next
result by 1.6 to 2.6 % of the step on its ramp cycles (listed as
predictor_check). In mash_dc (held 0.2113 V input, 96 cycles after 20 of
warm-up) the bit that int1's DAC used differed from the recorded y1 in no
cycle, and the combiner RTL's codes equalled the model's combiner on the
recorded bits in every cycle. Stage 1's mean output differed from the input
by -1.404 %, which the 96-cycle mean resolves only to about 5 %. The chunks
of mash_dc were rerun 0, 0, 1 times (tt, ss_cold, ff_hot), those of
mash_sine never, those of agree 0, 4, 0 times (tt, ss_cold, ff_hot). In
mash_sine int1 peaked at 0.249 V and int2 at 0.164 V differential, and the
fitted tone left a second harmonic of -89.8 dBc and a third of -95.2 dBc.
The rows and review items still open stand in signoff/pending with their
figures, and CI prints that list after every run.

### 2.1 Model and agreement

The model (model/mash.py) runs the 1-1 MASH's difference equations with
each integrator's pole error, gain error and settling error, adds the
input-referred noise as a seeded white sequence, and forms the combiner's
code. The model bench (benches/model_sndr.py) takes its parameters at each
corner from block runs through sign-off's header and netlist: the OTA's
gain over its differential output swing from a .dc sweep with DC servos
(benches/ota_gain.sp), the first integrator's settling error and its gain
on held-input segments from the settle deck, the second integrator's gain
on its V1 and y2 paths from a step run of its own (benches/settle2.sp), and
the in-band noise from the noise deck at the corner's own temperature. It
reads both integrators' capacitors from the netlist that it simulates, so
that the E1 path's error follows the capacitor ratios and both gains, and
passes that error to the modulator. The charge equations of the predictive
CDS integrator (model/cds.py) turn the OTA's gain into the pole errors at
each output level. The bench then runs 2^16 samples of a 1 kHz tone at -6
and -2 dBFS, and reads SNDR with the same fitted-tone function as
mash_sine.

| Figure (model bench)          | tt        | ss_cold   | ff_hot    |
|-------------------------------|-----------|-----------|-----------|
| OTA gain, least over ±0.35 V  | 51.16 dB  | 52.09 dB  | 49.19 dB  |
| ε of int1 from the charge equations, worst level | 3.9e-6 | 3.1e-6 | 6.2e-6 |
| ε of int2 from the charge equations, worst level | 1.16e-5 | 9.2e-6 | 1.88e-5 |
| gain error of int1, held segments of the settle deck | 2.63e-3 | 2.39e-3 | 2.89e-3 |
| gain error of int2, V1 path and y2 path | -4.4e-4, -4.0e-3 | -2.1e-4, -3.3e-3 | -4.5e-4, -5.3e-3 |
| E1 path error                 | 2.65e-3   | 2.25e-3   | 3.88e-3   |
| settling error from the settle deck | 2.4e-6 | 1.2e-4 | 1.9e-5 |
| in-band noise at the corner's temperature | 11.07 µV | 10.04 µV | 12.78 µV |
| SNDR at -6 dBFS / -2 dBFS      | 82.61 / 86.71 dB | 83.40 / 86.95 dB | 82.02 / 85.99 dB |

The ideal modulator gives 89.24 dB at -6 dBFS in the same record, so the
noise costs 5.8 to 7.2 dB and the integrators' errors almost nothing. The
E1 path errors lie near what transistor_cancellation reads, because both
come from the same gains. The charge equations give int1 a pole error
about ten times smaller than pole1 fits on the transistors (3.2e-5 at tt),
because they see the OTA only as a gain and leave out the switches' charge
injection. Both lie far below the 7e-4 or so at which the leak would reach
the noise floor.

With int2's Cv 8 % low in the netlist, the model's E1 path error becomes
-0.077 and its SNDR 78.7 to 78.9 dB at the three corners. That is 4 dB
below the designed netlist, but above the 78 dB that the model's test
asks, so the test stays in as a listed miss
(model_test_cv_low_fails_sndr in signoff/pending).

The agree bench (benches/agree.py) simulates stage 1 on the extracted core
for 256 cycles of the -6 dBFS tone, replays the model's stage 1 with that
corner's block-run parameters on the transistors' own decisions and input,
and compares V1 cycle by cycle. Pairing each V1 with the previous cycle's
decision gives about 46 % of full scale instead, which shows that the
alignment is right.

### 2.2 Combiner

rtl/nyala_combiner.sv registers y1 and y2 on the falling clk edge, which
ends phase 1, and outputs y1r[m-1] − (y2r[m] − y2r[m-1]) as a
two's-complement code with a valid flag. tb/logic_bench.py runs its
self-checking Icarus bench on two cases, a 2000-cycle record of the model
(tests/cases/combiner_model.txt, made by tb/make_cases.py) and the bits of
a 420-cycle mash_dc run at tt (tests/cases/combiner_mash_dc.txt, made by
tb/mash_dc_case.py and committed in 85734c8, when mash_dc still
recorded 400 cycles), and a reset test that counts X and Z outputs. mash_dc
replays its recorded clk, y1 and y2 through the same RTL
(benches/combiner_replay.py) and forms transistor_cancellation from the
RTL's codes. flow/run_flow.sh takes the combiner through the stock
OpenROAD flow on ihp-sg13g2 with CORNERS = slow fast and a 5 % derate, and
tb/logic_flow.py reads routing and each corner's slack from its reports.
The flow's `make lvs` is not used, because it fails as installed.

### 2.3 Whole-modulator transients

ngspice stops a long transient of the whole modulator near a clock edge,
after 1 to 160 cycles, on a NaN that PSP103 returns in a Newton iteration
(design notes, 2.4). mash_dc, mash_sine and agree therefore simulate their
records in chunks of 16 cycles, each started from the previous chunk's
final node voltages through .ic. After every chunk the bench checks that
every node of the netlist it simulates, the extracted core's unlabelled
nets included, has a value in the next chunk's .ic, and fails otherwise.
A chunk that stops is rerun with a smaller maximum step, then split a cycle
before the stop, and last run with tighter tolerances. `make chunk_check`
compares 64 cycles at tt run whole and as two chunks. Its run of commit
6cc8135 gave the same bits and V1 samples within 0.7 µV.

The modulator benches run with reltol 2e-4, trtol 50, chgtol 3e-15 and KLU,
with a first maximum step of 100 ns. The small chgtol and trtol are needed
by the comparators, which otherwise decided inputs of several mV the wrong
way (design notes, 2.8 and 5.7). `make reltol_check` runs 256 cycles of the
-6 dBFS tone at tt with these settings and with a reference at reltol 2e-5,
trtol 7, chgtol 3e-16 and a 10 ns maximum step. Its run on commit 75d3569,
whose circuits and chunk settings equal those of 15145a8, found no differing
bit or code in the 256 record cycles, V1 within 0.0168 % of full scale, and
the same e1_leak (0.0055) in both. The bench settings took 2.03 s of CPU per
cycle and the reference 11.1 s. mash_sine records one tone period of 1024
cycles with the tone in bin 1. It fits DC and the first three harmonics at
the known frequency under a Tukey weight, subtracts DC and the tone, and
reads bins 1 to 4 of the residual under a periodic Hann window as noise and
distortion (design notes, 5.4). On the equation model without noise, the
1024-cycle record of the ideal modulator reads 85.6, 81.4, 89.4, 87.2 and
93.3 dB at input offsets of 0, +1, -1, +5 and -5 mV, because the 1-bit
second stage is tonal and the record holds a few noise bins
(model.sweep.offset_spread on commit b921864), so the transistor figure
carries a spread of several dB.

The pole benches integrate with trap at reltol 1e-3 (chgtol 1e-16 in pole1,
1e-18 in pole2). Against the same decks at reltol 1e-4 and chgtol 1e-18,
each end of pole1 moved by at most 1.1e-6 and each end of pole2 by at
most 4.7e-7 at tt, ss_cold and ff_hot, against a tenth of the margin to
2e-4 (1.5e-5 or more). The settle bench runs at chgtol 1e-15 with a 10 ns
maximum step, and a reference at reltol 1e-5, chgtol 1e-18 and 2 ns read
0.0001 % against its 0.0002 % at tt (design notes, 5.6).

### 2.4 Simulation cost

The modulator needs 2.03 s of one thread per clock cycle at tt, with about
217 accepted time points per cycle (a 48-cycle standalone run of commit
75d3569). Three attempts to make it faster changed its decisions (design
notes, 5.7), so mash_sine stays over its budget and modulator_speed stands
in signoff/pending. The run times below are each run's own wall time in
the CI run of section 2.7, from the first to the last file that it wrote,
while up to eight runs shared the machine. Each run uses one ngspice
thread, so this is close to its CPU time. The budget is the table of the
architecture's verification section, whose lines also hold what the drawn
second core, the bias and the two modes will add.

| Bench       | Runs                         | Minutes per run | Minutes in all | Budget in all | In the CI run of 538f489 |
|-------------|------------------------------|-----------------|----------------|---------------|--------|
| mash_sine   | tt                           | 39.4            | 39.4           | 20            | 48.7 |
| mash_dc     | tt, ss_cold, ff_hot          | 4.8 to 5.6      | 15.3           | 18            | 64.7 |
| agree       | tt, ss_cold, ff_hot          | 7.4 to 9.7      | 24.5           | 15            | 37.0 |
| model       | tt, ss_cold, ff_hot          | 2.2 to 2.3      | 6.7            | 9, both modes | 19.8 |
| pole1       | three corners and 8 samples  | 0.9 to 1.4      | 12.5           | 16.5          | 81.3 |
| pole2       | three corners                | 0.9 to 1.0      | 2.8            | 9, with the second core's | 22.0 |
| settle      | three corners                | 0.7 to 0.8      | 2.2            | 6, with nyala_int1's and the ECG mode's | 15.5 |
| settle      | three corners, nyala_int1    | 1.0             | 3.0            |               | not listed |
| stability   | three corners                | 1.7 to 1.8      | 5.4            | 9, both modes | 12.5 |
| noise       | three corners at 85 °C       | 0.9 to 1.0      | 2.8            | 4.5, both modes | 3.7 |
| startup     | three corners                | 0.1             | 0.2            | 6, with the bias's and both modes | 0.3 |
| logic_flow  | once                         | 1.1             | 1.1            | 5, with logic_bench | 1.5 |
| logic_bench | once                         | under 0.1       | under 0.1      |               | under 0.1 |
| planted faults | cascode slip at three corners, start-up, combiner | 4.1, 0.1, under 0.1 | 4.2 in wall time, about 6.5 of CPU | 12 | about 10 |

The runs add up to about 116 minutes and the planted faults to about 6.5
CPU minutes, three model runs of about 2.2 minutes each. logic_flow runs
the stock flow on several threads, so its 1.1 minutes of wall time cost
more CPU (4.6 minutes in a standalone run). The build, the layout and
the tests add about 3. agree spends about 0.6 of its minutes on its block
runs and the rest on 266 clock periods of stage 1 at about 1.35 s of one
thread each, and its ss_cold run reran four chunks. mash_sine alone is
over its budget by about 19 minutes and agree by about 9, and everything
else is inside its share.

### 2.5 Crossings

`make crossings` runs the shortest bench of each block at five crossings of
the supply, temperature and passive ranges, on the schematic (the
configuration is crossings/crossings.toml). Its run of commit 0b2d2b9, with
the latch and clock-generator wire loads added, met every row at every
crossing, while the stack margin stayed below 50 mV at four of them.

| Row                  | ss, 0 °C, 1.32 V | ff, 85 °C, 1.08 V | ss, 85 °C, 1.08 V | ss, 0 °C, 1.08 V, bcs | ff, 85 °C, 1.32 V, wcs |
|----------------------|------------------|-------------------|-------------------|-----------------------|------------------------|
| pole_error_int1      | 6.35e-6          | 5.49e-6           | 6.94e-6           | 4.32e-6               | 5.73e-6                |
| pole_error_int2      | 3.84e-5          | 2.20e-5           | 2.31e-5           | 1.56e-5               | 1.74e-5                |
| settling_error       | 0.0012 %         | 0.0006 %          | 0.0036 %          | 0.0001 %              | 0.0009 %               |
| smallest phase margin | 88.8°           | 91.0°             | 90.8°             | 91.3°                 | 89.5°                  |
| bias_startup         | 2.18 µs          | 2.08 µs           | 2.81 µs           | 2.75 µs               | 3.56 µs                |
| output_cm_v (settle) | 0.553 V          | 0.541 V           | 0.549 V           | 0.552 V               | 0.541 V                |
| stack margin int1    | 40.5 mV          | 46.4 mV           | 48.2 mV           | 42.4 mV               | 58.5 mV                |
| stack margin int2    | 42.2 mV          | 61.7 mV           | 48.5 mV           | 42.7 mV               | 65.9 mV                |

### 2.6 First integrator's core

The core is drawn by one Magic Tcl script (layout/nyala_int1_core.tcl) with
the kit's device generators. Its 48 capacitor units of 0.75 pF form one
common-centroid array, point-symmetric between the two sides, in a ring of
32 dummies, with every top plate on the summing node side. The input pair is
a cross-coupled quad, and the current sources and cascodes are
interdigitated with dummies at their ends. `make layout` writes the GDS into
build/ and the picture below. It covers 0.148 mm².

![Layout of nyala_int1_core](doc/nyala_int1_core_layout.png)

Sign-off's extraction is simulated with each device's fingers merged back
into one instance (layout/merge_fingers.py), because 328 separate fingers
made pole1 on the core run more than twice as long (design notes, 3.4). The
extraction puts about 110 fF on each OTA input, 225 fF on each summing
node, 360 fF on each output and 110 to 125 fF on each folding node, and
netlist/nyala_int1_core_wires.inc carries these as the wire loads of the
core's schematic. `layout/rule_check.py` measures LU.b and the wide-metal
spacing rules on the GDS in `make check` and found no violation.

### 2.7 CI time

The clean-clone `.ci/run` of commit 15145a8, with an empty HOME, took
47.7 minutes of wall time on 8 cores and 122.7 minutes of CPU time
(user and system). 551 tests passed and the two listed misses failed as
expected (model_test_e2_closed_form and model_test_cv_low_fails_sndr in
signoff/pending). The two configurations ran side by side.
signoff/nyala.toml ended in SIGNOFF PASS, with its planted faults taking
4.1 minutes after the benches, and signoff/nyala_int1.toml in
SIGNOFF PASS. mash_sine, the longest run at 39.4 minutes, sets the
wall time, because every other bench finishes well before it. On 2 cores
the same run would need about 65 minutes, its CPU time spread over
two cores, which lies inside CI's 120 minutes. It is still over the 110
CPU minutes that the architecture's budget sets for today's benches, and
mash_sine is over the 20 minutes allowed for the longest run, so
modulator_speed stays in signoff/pending and the drawn second core and the
modes wait for it. Two earlier clean-clone runs of this work were not
green. The run of commit deef3bc showed the stability bench failing at tt
and was stopped (design notes, 5.10), and the run of commit 1e39255 met
every row but missed the cascode-bias fault at ff_hot (design notes, 5.11).
Commits after 15145a8 change the documents, the plots, the pending list
and the imports of one test file, and let two netlist readers share one
continuation-line joiner (the model bench's composed settle, settle2,
noise and gain decks were compared with those of the earlier code and are
identical). On a clean clone of the last of them, `make netlists layout test` passed (551 tests, two listed misses),
and `signoff validate` and `signoff lock` passed. The full run was not
repeated there.

## 3 Use

Two commands cover the work. `make sim` runs the whole modulator at the
typical corner and prints its SNDR, power and integrator peaks. `make check`
netlists every schematic, draws and extracts the core, runs the tests of
the measurement code, the model and the combiner's scripts and the
project's rule check of the layout, and then `signoff run` on every
configuration in signoff/. The configurations run side by side, each into
its own log under build/check/, and the target prints every log and fails
at the end if any of them failed. CI calls `make check` through `.ci/run`, which
installs the Python packages and Icarus Verilog if they are missing and
prints signoff/pending at the end. `make logic` and `make flow` run the
combiner's benches and its stock flow alone.

The project needs the `signoff` command, which judges every row of the
specification at every corner. Only its last line, SIGNOFF PASS, is a
sign-off. SIGNOFF OPEN means that everything still failing stands in
signoff/pending. It also needs xschem, ngspice 45, Magic, netgen, Icarus
Verilog, Yosys, the OpenROAD flow under $FLOW_HOME and the IHP SG13G2 PDK
under $PDK_ROOT, and Python 3 with numpy, scipy, matplotlib, pytest and
klayout.

Several make targets run outside CI, and their results are recorded here and
in the design review. `make chunk_check` compares a 64-cycle modulator run
at tt with the same run split into two chunks, and `make reltol_check`
compares 256 cycles at the benches' tolerances with a tenfold tighter
reference (section 2.3). `make alt_y1` drives int2 with a forced y1 pattern
and shows which pairing of y1 and V1 its step follows. On commit 1c360e7 at
tt it fitted int2's step with 0.19 mV rms for the designed pairing and 59.6
mV for the pairing one cycle off, with gains of 0.166 on y1 Vref and -0.501
on V1 against 1/6 and -1/2. `make crossings` gives the table of section 2.5.
`make latch_timing` measures each latch's output delay after its clock edge
and the clock generator's gaps at the three corners and at the fastest and
slowest crossings (crossings/latch_timing.toml). Its run of commit f91fb36
found the fastest latch at ff, 1.32 V, 0 °C with 1.44 ns (y1) and 1.46 ns
(y2) and the slowest at ss, 1.08 V, 85 °C with 3.53 ns, so the combiner's
SDC takes 1.4 ns as its minimum input delay and 20 ns as its maximum. The
gap from p1d falling to p2 rising was 2.6, 4.2 and 2.0 ns (tt, ss_cold,
ff_hot), and the configuration's four rows passed. That run ended in SIGNOFF
FAIL only because the project then lacked the copies of two locked files,
whose lock check now passes. `make fault_y1_select` runs mash_dc at the
three corners on a copy whose int2 y1 selects are tied off. On a copy of the
tree between commits 0b2d2b9 and 5b498b0, e1_leak read 1.401, 1.402 and
1.397 (tt, ss_cold, ff_hot) against the 0.1 limit, so
transistor_cancellation fails at every corner as it must. `make sndr_sweep`
runs the model bench at the three corners and sweeps the model's SNDR from
-80 to 0 dBFS, `make plots RUN=folder` draws the datasheet's plots from a
sign-off run folder, and `make combiner_mash_dc` remakes the combiner
bench's case from a mash_dc run.

## 4 Repository

| Folder    | Content                                                        |
|-----------|----------------------------------------------------------------|
| cells     | xschem leaf schematics, netlisted into build/ by make           |
| netlist   | SPICE assemblies, wire loads of the drawn core                  |
| layout    | Magic Tcl script of the core, finger merge, own rule check      |
| benches   | ngspice decks, command benches and their post scripts          |
| model     | the model of errors and noise, charge equations, SNDR sweep, measurement code |
| rtl       | the combiner in SystemVerilog                                  |
| tb        | the combiner's Icarus benches, case generators, bench scripts  |
| flow      | the combiner's stock OpenROAD flow script and configuration    |
| signoff   | sign-off configurations, the locked limits and the pending list |
| crossings | configuration of the crossings run                              |
| tests     | pytest of the measurement code and the model, cases, planted faults |
| doc       | datasheet, design review table, design notes, plots            |
