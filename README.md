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
signoff/, made by `.ci/run` on a clean clone of commit 538f489 (section
2.7). The first integrator's core is drawn, so pole1 (with its mismatch
samples), settle, model and agree simulate its extracted netlist,
capacitance only (section 2.6). The modulator, noise and stability benches
simulate the core's schematic with wire loads read from its extraction,
and every other block is a schematic. Sign-off labels a row "schematic"
when any cell of its bench is one, so it labels pole1, settle, model and
agree that way although their core is the extracted one. `make check`
leaves every figure in build/signoff/nyala/report.json and
build/signoff/nyala_int1/report.json.

| Row                          | Limit              | tt        | ss_cold   | ff_hot    | Source    |
|------------------------------|--------------------|-----------|-----------|-----------|-----------|
| pole_error_int1              | ≤ 2e-4             | 3.18e-5 | 2.09e-5 | 5.12e-5 | extracted |
| pole_error_int1_mismatch     | ≤ 2e-4, 8 samples at tt | 3.16e-5 to 3.23e-5 | | | extracted |
| pole_error_int2              | ≤ 2e-4             | 2.57e-5 | 1.21e-5 | 1.96e-5 | schematic |
| settling_error               | ≤ 0.05 %           | 0.0005 % | 0.0147 % | 0.0005 % | extracted |
| settling_error_extracted     | ≤ 0.05 %           | 0.0005 % | 0.0147 % | 0.0005 % | extracted, nyala_int1 |
| phase_margin_dm_int1         | ≥ 60°              | 95.3° | 104.5° | 93.5° | schematic |
| phase_margin_cm_int1         | ≥ 60°              | 92.0° | 93.6° | 91.5° | schematic |
| phase_margin_dm_int2         | ≥ 60°              | 91.5° | 99.3° | 88.6° | schematic |
| phase_margin_cm_int2         | ≥ 60°              | 88.8° | 91.4° | 89.9° | schematic |
| bias_startup                 | ≤ 10 µs            | 2.06 µs | 2.76 µs | 1.69 µs | schematic |
| noise_in_band (85 °C)        | ≤ 16 µV rms        | 12.14 µV | 11.56 µV | 12.78 µV | .noise estimate, schematic |
| transistor_cancellation      | ≤ 0.1              | 0.0041    | 0.0031    | 0.0065    | schematic, combiner RTL |
| transistor_sndr              | ≥ 78 dB, tt only   | 91.08 dB    |           |           | schematic |
| power                        | ≤ 0.6 mW, tt only  | 0.195 mW    |           |           | schematic |
| sndr                         | ≥ 78 dB            | 82.63 dB  | 83.20 dB  | 81.76 dB  | model, extracted core |
| sndr_peak (stretch)          | ≥ 82 dB            | 86.68 dB  | 86.70 dB  | 85.44 dB  | model, extracted core |
| model_agreement              | ≤ 1 % of full scale | 0.082 % | 0.286 % | 0.074 % | model against extracted core |
| logic_failures, logic_reset_unknowns | 0         | 0 and 0    |           |           | RTL in Icarus |
| logic_route_violations       | 0                  | 0    |           |           | stock flow |
| setup slack, slow and fast   | ≥ 0 ns             | 387.04 ns slow, 387.47 ns fast    |           |           | stock flow, 5 % derate |
| hold slack, slow and fast    | ≥ 0 ns             | 0.953 ns slow, 0.108 ns fast     |           |           | stock flow, 5 % derate |

Every row of the specification is met at every corner. Both configurations end in SIGNOFF PASS. The
drawn core also passes DRC and LVS in its own configuration
(signoff/nyala_int1.toml). The four planted faults were caught: the
start-up devices tied off (bias_startup), the cascode-bias diode on the
wrong line (sndr), the unit capacitor moved in the layout (LVS) and the
combiner that delays y2 twice (logic_failures).

The benches print more figures that no row judges. The output common
mode lies within 10 mV of vcm (0.540 to 0.552 V in pole1 and settle). The smallest
Vds − Vdsat of an output stack device at pole1's holds is 47.2, 39.5 and 50.1 mV
(tt, ss_cold, ff_hot) and at pole2's 49.2, 41.3 and 69.6 mV, against the 50 mV that
the design review asks (listed as stack_headroom). pole1's prediction at
the end of phase 1 misses the next result by 2.7 to 4.7 % of a 50 mV step
(listed as predictor_check). In mash_dc (held 0.2113 V input, 400 cycles
after 20 of warm-up) stage 1's mean output differed from the input by
-0.62 % at every corner (the 400-cycle mean resolves 0.6 %), the bit that
int1's DAC used differed from the recorded y1 in no cycle, and the
combiner RTL's codes equalled the model's combiner on the recorded bits in
every cycle. The chunks of mash_dc were rerun 1, 0 and 3 times (tt,
ss_cold, ff_hot), those of mash_sine twice, those of agree
never. In mash_sine int1 peaked at 0.249 V and int2 at 0.163 V
differential. The rows and review items still open stand in
signoff/pending with their figures, and CI prints that list after every
run.

### 2.1 Model and agreement

The model (model/mash.py) runs the 1-1 MASH's difference equations with
each integrator's pole error, gain error and settling error, adds the
input-referred noise as a seeded white sequence, and forms the combiner's
code. The model bench (benches/model_sndr.py) takes its parameters at each
corner from three block runs through sign-off's header and netlist: the
OTA's gain over its differential output swing from a .dc sweep with DC
servos (benches/ota_gain.sp), the first integrator's settling error from
the settle deck, and the in-band noise from the noise deck at the corner's
own temperature. The charge equations of the predictive CDS integrator
(model/cds.py) turn the gain into the pole and gain errors at each output
level. It then runs 2^16 samples of a 1 kHz tone at -6 and -2 dBFS.

| Figure (model bench)          | tt        | ss_cold   | ff_hot    |
|-------------------------------|-----------|-----------|-----------|
| OTA gain, least over ±0.35 V  | 51.16 dB  | 52.09 dB  | 49.19 dB  |
| ε of int1 from the charge equations, worst level | 3.9e-6 | 3.1e-6 | 6.1e-6 |
| settling error from the settle deck | 4.6e-6 | 1.5e-4 | 4.7e-6 |
| in-band noise at the corner's temperature | 11.07 µV | 10.04 µV | 12.78 µV |
| SNDR at -6 dBFS / -2 dBFS      | 82.63 / 86.68 dB     | 83.20 / 86.70 dB     | 81.76 / 85.44 dB     |

The ideal modulator gives 89.24 dB at -6 dBFS in the same record, so the
noise costs 6.0 to 7.5 dB and the integrators' errors almost nothing.
The charge equations give int1 a pole error about ten times smaller than
pole1 fits on the transistors (3.2e-5 at tt), because they see the OTA
only as a gain and leave out the switches' charge injection. Both lie far
below the 7e-4 or so at which the leak would reach the noise floor.

The agree bench (benches/agree.py) simulates stage 1 on the extracted core
for 256 cycles of the -6 dBFS tone, replays the model's stage 1 with that
corner's block-run parameters on the transistors' own decisions and input,
and compares V1 cycle by cycle. Pairing each V1 with the previous cycle's
decision gives about 47 % of full scale instead, which shows that the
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
final node voltages through .ic. A chunk that stops is rerun with a smaller
maximum step, then split a cycle before the stop, and last run with
tighter tolerances. `make chunk_check` compares 64 cycles at tt run whole
and as two chunks. Its run of commit 6cc8135 gave the same bits and V1
samples within 0.7 µV.

The modulator benches run with reltol 2e-4, trtol 50 and chgtol 3e-15 and a
40 ns maximum step. The small chgtol is needed by the comparators, which
otherwise decided inputs of 10 mV the wrong way (design notes, 2.8).
`make reltol_check` runs 256 cycles of the -6 dBFS tone at tt with these
settings and with a reference at reltol 2e-5, trtol 7, chgtol 3e-16 and a
10 ns maximum step. Its run on the working tree between commits 3d5b50e and a1a7214, whose
circuits and modulator benches equal those of 538f489, found no
differing bit or code in the 256 record cycles, V1 within 0.0159 % of full
scale (0.0078 % rms), and the same e1_leak (0.0055) in both. 256 cycles put
a single frequency bin in the band, so the specification's SNDR was not
compared there, but with identical codes it cannot differ. The bench
settings took 2.6 s of CPU per cycle and the reference 12.4 s. A record of
two tone periods would take about 90 minutes of one thread, so mash_sine
records one tone period of 1024 cycles, with the tone in bin 1 and the
noise read in bins 3 and 4 (design notes, 2.9). The pole benches integrate
with trap, which at tt stayed within 0.4 % of gear with tenfold reltol
(design notes, 2.12).

### 2.4 Simulation cost

The modulator needs about 2.3 s of one thread per clock cycle at tt, with
about 230 accepted time points per cycle (a 40-cycle standalone run of
commit fd443a0). The run times below are each run's own wall time in the
CI run of section 2.7, from the first to the last file that it wrote,
while up to eight runs shared the machine. Each run uses one ngspice
thread, so this is close to its CPU time.

| Bench       | Runs                         | Minutes per run | Minutes in all |
|-------------|------------------------------|-----------------|----------------|
| mash_sine   | tt                           | 48.7            | 48.7           |
| mash_dc     | tt, ss_cold, ff_hot          | 20.0 to 23.7    | 64.7           |
| agree       | tt, ss_cold, ff_hot          | 12.2 to 12.5    | 37.0           |
| model       | tt, ss_cold, ff_hot          | 6.4 to 6.9      | 19.8           |
| pole1       | three corners and 8 samples  | 7.1 to 7.9      | 81.3           |
| pole2       | three corners                | 7.1 to 7.5      | 22.0           |
| settle      | three corners                | 4.6 to 5.6      | 15.5           |
| stability   | three corners                | 3.4 to 5.4      | 12.5           |
| noise       | three corners at 85 °C       | 1.1 to 1.3      | 3.7            |
| startup     | three corners                | under 0.1       | 0.3            |
| logic_flow  | once                         | about 1.5       | 1.5            |
| logic_bench | once                         | under 0.1       | under 0.1      |

agree spends about 4.5 of its minutes on the block runs that the model
bench also makes, because benches share no results, and about 7.5 on 274
clock periods of stage 1 (1.6 s of one thread per period).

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

The clean-clone `.ci/run` of commit 538f489, with an empty HOME, took
78 min 15 s of wall time on 8 cores and 296.8 min of user CPU time, 459
tests passed and one listed miss failed as expected (section 3 of the
design review, MR-5). signoff/nyala.toml ended in SIGNOFF PASS after 64
minutes of benches and 10 minutes of planted faults, and
signoff/nyala_int1.toml in SIGNOFF PASS as well. mash_sine, the longest
bench, sets the wall time once the others have been spread over the
cores. On 2 cores the whole run would need about 150 minutes, beyond CI's
two hours, so the modulator benches must become cheaper before the project
moves to a smaller machine (design review, LR-9, listed as
modulator_speed). Commits after 538f489 change the documents and the
plots, close the pending list's reltol_check row (section 2.3) and update
its other reasons, add the Makefile's outside-CI target reltol_check and
change one print format of benches/reltol_check.py. On a clean clone of
the last of them, `make netlists test` passed (459 tests, one listed
miss), and `signoff validate` and `signoff lock` passed. The full run was
not repeated there.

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

Several make targets run outside CI, and their results are recorded here
and in the design review. `make chunk_check` compares a 64-cycle modulator
run at tt with the same run split into two chunks, and `make reltol_check`
compares 256 cycles at the benches' tolerances with a tenfold tighter
reference (section 2.3). `make alt_y1` drives int2 with a forced y1 pattern
and shows which pairing of y1 and V1 its step follows. On commit 1c360e7 at
tt it fitted int2's step with 0.19 mV rms for the designed pairing and
59.6 mV for the pairing one cycle off, with gains of 0.166 on y1 Vref and
-0.501 on V1 against 1/6 and -1/2. `make crossings` gives the table of
section 2.5. `make latch_timing` measures each latch's output delay after
its clock edge and the clock generator's gaps at the three corners and at
the fastest and slowest crossings (crossings/latch_timing.toml). Its run
of commit f91fb36 found the fastest latch at ff, 1.32 V, 0 °C with 1.44 ns
(y1) and 1.46 ns (y2) and the slowest at ss, 1.08 V, 85 °C with 3.53 ns,
so the combiner's SDC takes 1.4 ns as its minimum input delay and 20 ns as
its maximum. The gap from p1d falling to p2 rising was 2.6, 4.2 and
2.0 ns (tt, ss_cold, ff_hot), and the configuration's four rows passed.
That run ended in SIGNOFF FAIL only because the project then lacked the
copies of two locked files, whose lock check now passes. `make fault_y1_select` runs mash_dc at the three corners on a
copy whose int2 y1 selects are tied off. On a copy of the tree between
commits 0b2d2b9 and 5b498b0, e1_leak read 1.401, 1.402 and 1.397 (tt,
ss_cold, ff_hot) against the 0.1 limit, so transistor_cancellation fails at
every corner as it must. `make sndr_sweep` runs the model bench at the
three corners and sweeps the model's SNDR from -80 to 0 dBFS, `make plots
RUN=folder` draws the datasheet's plots from a sign-off run folder, and
`make combiner_mash_dc` remakes the combiner bench's case from a mash_dc
run.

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
