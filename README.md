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

The blocks below make up the modulator. Leaf cells are xschem schematics,
the assemblies are hand-written SPICE.

| Block            | File                         | Content                                                      |
|------------------|------------------------------|--------------------------------------------------------------|
| nyala_ota        | cells/nyala_ota.sch          | folded cascode, PMOS input, switched-capacitor CMFB          |
| nyala_bias       | cells/nyala_bias.sch         | constant-gm core with rppd, wide-swing cascode bias, start-up |
| nyala_latch      | cells/nyala_latch.sch        | StrongARM comparator with an SR latch                        |
| nyala_clkgen     | cells/nyala_clkgen.sch       | non-overlapping and delayed phases, strobes                  |
| nyala_dacsel     | cells/nyala_dacsel.sch       | gates a held bit with a phase for one DAC switch pair        |
| nyala_tgate      | cells/nyala_tgate.sch        | transmission gate                                            |
| nyala_int1_core  | netlist/nyala_int1_core.sp   | first integrator with predictive CDS                         |
| nyala_int2       | netlist/nyala_int2.sp        | second integrator with its E1-forming input                  |
| nyala_mash       | netlist/nyala_mash.sp        | the modulator                                                |
| nyala_combiner   | not built yet                | SystemVerilog combiner                                       |

## 2 Results

Every figure below comes from transistor-level schematic netlists with
estimated wire loads (no layout is drawn yet). They were made by one
`signoff run signoff/nyala.toml` inside `.ci/run`, on a clean clone of the
design of commit f855c78, whose circuits and benches this README describes.
`make check` leaves every figure in build/signoff/nyala/report.json.

| Row                          | Limit          | tt        | ss_cold  | ff_hot   | Source    |
|------------------------------|----------------|-----------|----------|----------|-----------|
| pole_error_int1              | ≤ 2e-4         | 1.05e-5   | 4.69e-6  | 1.65e-4  | schematic |
| pole_error_int1_mismatch     | ≤ 2e-4, 8 samples | 7.0e-6 to 1.42e-5 | | | schematic |
| pole_error_int2              | ≤ 2e-4         | 2.13e-5   | 1.91e-5  | 3.97e-4 (missed) | schematic |
| settling_error               | ≤ 0.05 %       | 0.0088 %  | 0.0034 % | 0.275 % (missed) | schematic |
| phase_margin_dm_int1         | ≥ 60°          | 98.5°     | 105.8°   | 96.6°    | schematic |
| phase_margin_cm_int1         | ≥ 60°          | 95.3°     | 98.5°    | 94.3°    | schematic |
| phase_margin_dm_int2         | ≥ 60°          | 95.5°     | 102.4°   | 91.7°    | schematic |
| phase_margin_cm_int2         | ≥ 60°          | 92.1°     | 96.2°    | 90.4°    | schematic |
| bias_startup                 | ≤ 10 µs        | 0 µs      | 0 µs     | 0 µs     | schematic |
| noise_in_band (85 °C)        | ≤ 16 µV rms    | 11.57 µV  | 11.04 µV | 12.13 µV | .noise estimate, schematic |
| transistor_cancellation      | ≤ 0.1          | not measured | not measured | not measured | schematic |
| transistor_sndr              | ≥ 78 dB        | not measured | | | schematic |
| power                        | ≤ 0.6 mW       | not measured | | | schematic |
| sndr, sndr_peak, model_agreement | 78 dB, 82 dB, 1 % | model not built | | | model |

The whole-modulator transient does not complete yet. ngspice stops it with
"timestep too small" at node vrefp about 5 ns after a clock edge, after 1 to
160 cycles, in every simulator setting tried (doc/design_notes.rst, 2.4). The
runs that did complete show the modulator working. An 80-cycle standalone
ngspice run at tt with the held 0.2113 V input of mash_dc decided stage 1
correctly, kept the second integrator within ±0.153 V differential and
gave an E1 regression of 0.036 over cycles 10 to 79 (the row's limit is
0.1 over 400 cycles). Runs of the first 40 cycles drew 123 to 176 µA at
1.2 V (0.15 to 0.21 mW). None of these is a row figure. In the same CI run mash_sine stopped at 63 us
and mash_dc at 110 µs (tt), 118 µs (ss_cold) and 5.9 µs (ff_hot).

The rows still open are listed, with their reasons, in signoff/pending, which
CI prints after every run.

### 2.1 Simulation cost

The whole modulator holds about 370 PSP devices. Standalone ngspice runs of
it at tt, on one thread each with four runs sharing the 8 cores, gave the
cost per clock cycle below. The clock generator alone takes about 500 of
the time points, because its delay chains switch one after another.

| Setting                                     | Run        | Points per cycle | Seconds per cycle |
|---------------------------------------------|------------|------------------|-------------------|
| reltol 1e-4, 20 ns maximum step             | 40 cycles  | 640              | 5.5               |
| reltol 3e-4, 20 ns maximum step             | 40 cycles  | 433              | 4.3               |
| reltol 2e-4, trtol 30, 10 ns maximum step   | 12 cycles  | 283              | 3.0               |

At the last setting, which mash_sine and mash_dc use, the 2080 cycles of
mash_sine need about 1.7 hours, beyond signoff's 30 minutes for one run and
CI's two hours, besides the timestep failures above.

### 2.2 CI time

The clean-clone `.ci/run` of commit f855c78 took 30 min 26 s of wall time on
8 cores and 207 min of user CPU time, ending in SIGNOFF OPEN. The sign-off's
spec check took 1810 s of it. mash_dc stopped at 110 µs (tt), 118 µs
(ss_cold) and 5.9 µs (ff_hot) of its 412 µs record and mash_sine at 63 µs of
2032 µs, so a run in which both complete would take far longer. The CPU minutes of each bench were
not extracted from that run's logs.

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

## 4 Repository

| Folder   | Content                                                        |
|----------|----------------------------------------------------------------|
| cells    | xschem leaf schematics, netlisted into build/ by make           |
| netlist  | SPICE assemblies                                               |
| benches  | ngspice decks and their post scripts                           |
| model    | measurement code used by the post scripts                      |
| signoff  | sign-off configuration, the locked limits and the pending list |
| tests    | pytest of the measurement code, planted faults                 |
| doc      | design review table and design notes                           |
