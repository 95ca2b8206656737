# NYALA

NYALA is a second-order 1-1 MASH switched-capacitor delta-sigma modulator for
the biopotential front end of an ECG and EMG wearable chip, on IHP SG13G2
with sg13_lv devices, cap_cmim and rppd. It samples at 1.024 MHz over a
4 kHz band (OSR 128), takes ±0.5 V differential full scale from a 1.08 to
1.32 V supply between 0 and 85 °C, and is untrimmed. The first integrator is
the point of the design. A plain folded cascode of about 50 dB is made to
act as if its gain were squared by predictive correlated double sampling,
so that the integrator's pole error stays below 2e-4 at every corner.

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
the assemblies are hand-written SPICE.

| Block            | File                         | Content                                                      |
|------------------|------------------------------|--------------------------------------------------------------|
| nyala_ota        | cells/nyala_ota.sch          | folded cascode, PMOS input, switched-capacitor CMFB          |
| nyala_bias       | cells/nyala_bias.sch         | constant-gm core with rppd, wide-swing cascode bias, start-up |
| nyala_latch      | cells/nyala_latch.sch        | StrongARM comparator, SR latch gated by the strobe          |
| nyala_clkgen     | cells/nyala_clkgen.sch       | non-overlapping and delayed phases, gap strobes              |
| nyala_dacsel     | cells/nyala_dacsel.sch       | gates a held bit with a phase for one DAC switch pair        |
| nyala_tgate      | cells/nyala_tgate.sch        | transmission gate                                            |
| nyala_int1_core  | netlist/nyala_int1_core.sp   | first integrator with predictive CDS                         |
| nyala_int2       | netlist/nyala_int2.sp        | second integrator with its E1-forming input                  |
| nyala_mash       | netlist/nyala_mash.sp        | the modulator                                                |
| nyala_combiner   | not built yet                | SystemVerilog combiner                                       |

## 2 Results

Every figure below comes from transistor-level schematic netlists with
estimated wire loads, because no layout is drawn yet. All of them were made
by one `signoff run signoff/nyala.toml` inside `.ci/run`, on a clean clone
of commit 7b3220e, whose circuits and benches this README describes.
`make check` leaves every figure in build/signoff/nyala/report.json.

| Row                          | Limit              | tt        | ss_cold   | ff_hot    | Source    |
|------------------------------|--------------------|-----------|-----------|-----------|-----------|
| pole_error_int1              | ≤ 2e-4             | 8.64e-6   | 5.27e-6   | 1.11e-4   | schematic |
| pole_error_int1_mismatch     | ≤ 2e-4, 8 samples at tt | 7.07e-6 to 1.46e-5 | | | schematic |
| pole_error_int2              | ≤ 2e-4             | 6.29e-5   | 5.61e-5   | 2.28e-4 (missed) | schematic |
| settling_error               | ≤ 0.05 %           | 0.0091 %  | 0.0036 %  | 0.271 % (missed) | schematic |
| phase_margin_dm_int1         | ≥ 60°              | 98.5°     | 105.8°    | 96.6°     | schematic |
| phase_margin_cm_int1         | ≥ 60°              | 95.3°     | 98.5°     | 94.3°     | schematic |
| phase_margin_dm_int2         | ≥ 60°              | 95.5°     | 102.4°    | 91.7°     | schematic |
| phase_margin_cm_int2         | ≥ 60°              | 92.1°     | 96.3°     | 90.4°     | schematic |
| bias_startup                 | ≤ 10 µs            | 0 µs      | 0 µs      | 0 µs      | schematic |
| noise_in_band (85 °C)        | ≤ 16 µV rms        | 11.57 µV  | 11.04 µV  | 12.13 µV  | .noise estimate, schematic |
| transistor_cancellation      | ≤ 0.1              | 0.0036    | 0.0027    | 0.0081    | schematic |
| transistor_sndr              | ≥ 78 dB, tt only   | 86.19 dB  |           |           | schematic |
| power                        | ≤ 0.6 mW, tt only  | 0.208 mW  |           |           | schematic |
| sndr, sndr_peak              | ≥ 78 dB, 82 dB     | model not built yet | | | model |
| model_agreement              | ≤ 1 % of full scale | model not built yet | | | model |
| logic rows (six)             | 0 failures, slack ≥ 0 | combiner not built yet | | | RTL |

The modulator benches also print figures that no row judges. In mash_dc
(held 0.2113 V input, 400 cycles after 20 of warm-up) stage 1's mean output
differed from the input by -0.62 % at every corner (the 400-cycle mean
resolves 0.6 %), and the bit that int1's DAC used differed from the
recorded y1 in no cycle at any corner. Its chunks were rerun 3 times at tt,
13 at ss_cold and 14 at ff_hot, and those of mash_sine 9 times. In
mash_sine int1 peaked at 0.250 V and int2 at 0.163 V differential. The rows
that are not met, and the parts not built yet, stand in signoff/pending
with their figures, and CI prints that list after every run.

### 2.1 Whole-modulator transients

ngspice stops a long transient of the whole modulator near a clock edge,
after 1 to 160 cycles, on a NaN that PSP103 returns in a Newton iteration
(design notes, 2.4). mash_dc and mash_sine therefore simulate their records
in chunks of 16 cycles, each started from the previous chunk's final node
voltages through .ic. A chunk that stops is rerun with a smaller maximum
step, then split a cycle before the stop, and last run with tighter
tolerances. `make chunk_check` compares 64 cycles at tt run whole and as two
chunks. Its run of commit 6cc8135 gave the same bits and V1 samples within
0.7 µV.

The modulator benches run with reltol 2e-4, trtol 50 and chgtol 3e-15 and a
40 ns maximum step. The small chgtol is needed by the comparators, which
otherwise decided inputs of 10 mV the wrong way (design notes, 2.8). A
record of two tone periods would take about 90 minutes of one thread, so
mash_sine records one tone period of 1024 cycles, with the tone in bin 1 and
the noise read in bins 3 and 4 (design notes, 2.9).

### 2.2 Simulation cost

A standalone 40-cycle ngspice run of the netlists of commit fd443a0 at tt,
on one thread with other runs sharing the machine, needed 228 accepted time
points and 2.3 s per clock cycle with these settings. The same run of the
first cut (commit 94abbf5) needed 321 points and 3.4 s with reltol 2e-4,
trtol 30 and a 10 ns maximum step. The clock
generator and the DAC selects now hold 42 fewer devices (design notes,
1.10 and 1.11).

The run times below are each run's own wall time in the CI run of section
2.3, from the first to the last file that it wrote, while eight runs shared
the machine. Each run uses one ngspice thread, so this is close to its CPU
time.

| Bench     | Runs                         | Minutes per run | Minutes in all |
|-----------|------------------------------|-----------------|----------------|
| mash_sine | tt                           | 42.9            | 42.9           |
| mash_dc   | tt, ss_cold, ff_hot          | 17.2 to 22.9    | 59.7           |
| pole1     | three corners and 8 samples  | 9.2 to 10.5     | 109.7          |
| pole2     | three corners                | 9.8 to 10.1     | 29.8           |
| noise     | three corners at 85 °C       | 0.6 to 7.4      | 8.7            |
| stability | three corners                | 2.2 to 3.3      | 7.8            |
| settle    | three corners                | 1.7 to 1.8      | 5.2            |
| startup   | three corners                | under 0.1       | 0.1            |

### 2.3 CI time

The clean-clone `.ci/run` of commit 7b3220e, with an empty HOME, took
61 min 8 s of wall time on 8 cores and 263.3 min of user CPU time, and
ended in SIGNOFF OPEN with 178 tests passed. The sign-off's spec check took
3637 s of it, because mash_sine started only after 18 minutes, when the
pole benches had left cores free. An earlier clean-clone run of commit
1c360e7 gave the same figures in 66 min 38 s. On 2 cores the run would need
about 135 minutes, beyond CI's two hours, so the pole benches must become
cheaper before the project moves to a smaller machine (design review,
LR-9).

## 3 Use

Two commands cover the work. `make sim` runs the whole modulator at the
typical corner and prints its SNDR, power and integrator peaks. `make check`
netlists every schematic, runs the tests of the measurement code and then
`signoff run` on every configuration in signoff/. CI calls `make check`
through `.ci/run`, which installs the Python packages it needs and prints
signoff/pending at the end.

The project needs the `signoff` command, which judges every row of the
specification at every corner. Only its last line, SIGNOFF PASS, is a
sign-off. SIGNOFF OPEN means that everything still failing stands in
signoff/pending. It also needs xschem, ngspice 45 and the IHP SG13G2 PDK under
$PDK_ROOT, and Python 3 with numpy, scipy and pytest.

Two make targets run outside CI and their results are recorded here and in
the design review. `make chunk_check` compares a 64-cycle modulator run at
tt with the same run split into two chunks. `make alt_y1` drives int2 with a
forced y1 pattern and shows which pairing of y1 and V1 its step follows.
On commit 1c360e7 at tt, whose circuits are those of commit 7b3220e, it
fitted int2's step with 0.19 mV rms for the designed pairing and 59.6 mV
for the pairing one cycle off, with gains of 0.166 on y1 Vref and -0.501
on V1 against 1/6 and -1/2.

## 4 Repository

| Folder   | Content                                                        |
|----------|----------------------------------------------------------------|
| cells    | xschem leaf schematics, netlisted into build/ by make           |
| netlist  | SPICE assemblies                                               |
| benches  | ngspice decks, command benches and their post scripts          |
| model    | measurement code used by the post scripts                      |
| signoff  | sign-off configuration, the locked limits and the pending list |
| tests    | pytest of the measurement code, planted faults                 |
| doc      | design review table and design notes                           |
