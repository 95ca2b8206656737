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

RESULTS_TABLE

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
