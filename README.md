# Habcom

Habcom is a 4-bit, 200 MS/s flash ADC macro for SKY130 at 1.8 V, the coarse converter of a lidar
receiver's time-of-flight channel. Fifteen comparators share one input and one reference ladder, so
each one must disturb those nodes as little as possible. The comparator is the low-kickback Class-AB
latched comparator of Zhang, Wang, Liang and Shao ("A low-kickback-noise and low-voltage latched
comparator for high-speed folding and interpolating ADC", section 2): a source-coupled pair M13/M14
under the NMOS input pair, clock-independent loads M11/M12 about four times the size of M5/M6,
half-width dummies M15/M16 and MOS neutralisation devices M17/M18.

```
        VREFP ──┐
            ladder unit ── tap 15 ──► slice 15 ── t15 ─┐
                 :                        :            │    ┌────────────────┐
            ladder unit ── tap k  ──► slice k  ── tk  ─┼───►│ habcom_encoder │──► D[3:0]
                 :                        :            │    │ majority, T→B, │
            ladder unit ── tap 1  ──► slice 1  ── t1  ─┘    │ output register│
        VREFN ──┘                         ▲                 └───────▲────────┘
                                          │                         │
   VIN ── (200 Ohm at the bench) ─────────┘                CLK, RST_N
   CLK ──► habcom_clock ──► clk, clkb, conn, connb, equalise, equaliseb (to every slice)
   IBIAS ─► habcom_bias ──► vbn (to every tail)
```

A slice holds one comparator, its SR latch and the ladder unit below its tap. While clk is low the
preamplifier tracks VIN against the tap. After each decision the latch is unpowered, equalised to
the load's common mode and then reconnected to the preamplifier by conn. On the rising edge of clk
the latch is cut off from the preamplifier and regenerates, and the SR latch takes the decision
while clk is high. The encoder removes single bubbles with a three-input majority, converts to
binary and registers D[3:0] one cycle after the sampling edge.

## Results

The slice is drawn (layout/habcom_slice.py, 44.4 by 104.3 um, abutting its neighbours side by side
along the ladder) and every slice row is judged on its extracted netlist, including the fifteen
slices inside the converter benches. The benches simulate Magic's extraction with the parallel
fingers of each device merged into one instance (90 fingers become 50 devices, with all of Magic's
wiring capacitance), which signoff checks against the schematic. The converter's netlist carries
VIN, the six clock phases and vbn through one metal resistor a slice, from the drawn tracks. Only
the kit's standard cells (the clock block's delay cells, the encoder and the benches' loads) are
simulated from their SPICE netlists. The converter model (model/habcom_adc_model.sv) is fitted at
each corner from block runs on the extracted slice and runs in Verilator. The figures below come
from the CI run of 2026-12-25 on commit 7038ceb (`.ci/run` on a clean clone, with an empty HOME).
Slice figures are the worst over the points that each row names, the clock rows the worse of the
first and the last slice, and the model's ENOB the lower of its two mismatch samples. The kickback
rows drive a 300 mV step through 8 kOhm, hold it and read 195 to 235 ns after it, once the input
has settled (datasheet, Performance).

| Figure | Limit | tt | ss_m40 | ff_125 | Source |
|---|---|---|---|---|---|
| Kickback at the input gate, four points (mV) | 3 (stretch 1 at tt) | 1.93 | 2.18 | 2.76 | extracted |
| Kickback at the ladder tap (mV) | 3 (stretch 1 at tt) | 0.074 | 0.062 | 0.063 | extracted |
| Comparator clk to valid output at 5 mV (ns) | 1.6 | 0.890 | 1.30 | 0.779 | extracted |
| CLK pin to valid output at 5 mV (ns) | none | 1.43 | 2.00 | 1.23 | extracted |
| Offset sigma, 30 samples (mV) | 5 | 3.50 | 3.71 | 4.42 | extracted |
| Loads' common-mode loop phase margin (deg) | 45 | 64.1 | 61.1 | 67.7 | extracted |
| Overrange recovery from VIN at 0.5 V or 1.8 V, wrong decisions | 0 | 0 | 0 | 0 | extracted |
| Hold error during reset (mV) | 180 | 9.44 | 8.62 | 9.31 | extracted |
| Input capacitance per slice (fF) | 110 | 103.3 | 106.7 | 100.3 | extracted |
| Largest tap movement, 89 MHz full-scale sine (mV) | 3.75 | 2.98 | 2.87 | 3.15 | extracted |
| Ramp DNL (LSB, with the 1/15 LSB bracket) | 0.5 | 0.067 | 0.129 | 0.067 | extracted |
| Ramp missing codes | 0 | 0 | 0 | 0 | extracted |
| Power, ladder included, slow ramp (mW) | 4 at tt | 3.89 | 3.35 (not judged) | 4.78 (not judged) | extracted |
| Codes outside the adjacent pair, VIN just above taps 4 and 8 | 0 | 0 | 0 | 0 | extracted |
| Switches open before the latch is powered (ps) | at least 20 | 222.7 | 308.3 | 176.5 | extracted |
| Model ENOB, 90.19 MHz, 4096 samples, mismatch (bits) | at least 3.6 | 3.69 | 3.64 | 3.70 | model |
| Model's latch tau, two samples, over the nominal fit's | within a factor of 1.5 | 1.064, 1.053 | 0.888, 1.023 | 0.988, 0.988 | extracted |
| Model against the transistor ramp, transition levels (LSB) | 0.15 | 0.100 | 0.100 | 0.033 | model, extracted |
| Model against transistors, codes apart on 15 samples of 88.9 MHz | 1 | 1 | 1 | 1 | model, extracted |
| Encoder bench failures, unknown bits after reset | 0, 0 | 0, 0 | | | model |
| Encoder setup and hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.267, 0.246 | | | routed encoder |
| Encoder routing violations | 0 | 0 | | | routed encoder |
| Converter ENOB on transistors, 89.06 MHz, 128 samples (bits; `make sine-record`, outside CI) | at least 3.75 (plan) | 3.81 | 3.82 | 3.87 | extracted |

In that run signoff/habcom.toml ended SIGNOFF PASS: every row was met, and the three planted
faults were caught. The clock fault read clock_conn_lead at -118 to -174 ps. The bias diode at
twice its width read model_enob at 2.45 to 3.10 bits over its six runs. The majority gate fed
from the wrong neighbour read logic_bench at 110 failures. signoff/habcom_slice.toml ended SIGNOFF
PASS: DRC and LVS of the slice and of the row of fifteen slices, extraction, its kickback row
(2.77 mV at ff_125) and the layout fault, which LVS caught. At tt the power splits into VDDA
2.04 mW, VDDD 1.69 mW and the ladder 0.17 mW. The kickback stretch goal of 1 mV at tt is missed
(1.93 mV). The model's ENOB meets its row with little margin at ss_m40 (3.64 bits against 3.6).
The converter's own ENOB on transistors near 89 MHz, from `make sine-record` of 2026-12-25 on the
same circuit with nominal devices, meets the plan's 3.75 bits at every corner; the preamplifier
still lags the input by 0.58 to 0.74 ns against the plan's 0.55 ns (design notes, the
preamplifier as one equation). The redrawn slice misses the wiring limits
that the power budget set for it (8 fF a phase, 20 fF on a1 and a2, 15 fF on the latch nodes;
design notes, note 42), and at the crossing ss, 1.71 V, 125 C two of four returns from overrange
are wrong; the crossings table is in the design notes. signoff's values table (spec/values.csv)
marks the slice benches' figures "schematic", although each of those runs simulates the merged
extraction: its cells file begins "habcom_slice, extracted by the project". The open items are
listed in [signoff/pending](signoff/pending) with their reasons.

## Set-up and use

The project needs ngspice, Yosys, Icarus Verilog, Verilator, OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME`, Python 3 with NumPy, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command installed on the design machines. Two commands
do everything on a fresh machine:

```
make ramp      # synthesises the encoder, verilates the model, draws and extracts the slice, and runs the whole converter over its ramp and its 89 MHz record at tt
make test      # sets up the test environment under build/ and runs the tests
```

In a fresh clone of commit 1f134d6 (2026-12-25, empty HOME) `make ramp` synthesised the encoder,
verilated the model, drew and extracted the slice and printed its rows at tt (the ramp's, power,
the model's agreement, the tap movement and the model's codes) in 10.0 CPU-minutes on one core; it
exits with an error while a row is missed. In another fresh clone of the same commit `make preamp`
printed the preamplifier's figures at the three corners in 0.3 CPU-minutes, and `make sine_taps`
printed its two rows at tt in 1.6 CPU-minutes. In a fresh clone of commit 05f08df `make logic` ran
the encoder's bench, its reset test and the flow in 1.6 CPU-minutes.

Every target that simulates the slice or the converter first runs `make slice`. It draws the
slice (build/layout/habcom_slice.gds) and the row of fifteen abutted slices
(build/layout/habcom_slice_row.gds), extracts the slice with Magic through `signoff extract`, which
also checks the LVS match, and merges the extraction's parallel fingers into
build/extracted/habcom_slice_merged.spice (scripts/merge_fingers.py), the netlist that every bench
simulates. It does all three on every call, so the netlist always follows the current layout.

`signoff run signoff/habcom.toml` is the sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.
`.ci/run` builds everything (`make encoder` and `make model-binary`, which verilates the model's
record bench once), runs `make test`, runs `make slice`, times `make ramp-piece` and then runs
`signoff run` on every configuration: signoff/habcom.toml for the converter and every slice row,
and signoff/habcom_slice.toml for the DRC, LVS and extraction of the drawn slice and its row. It
ends by printing its CPU time in ramp pieces.

| Target | What it does |
|---|---|
| `make tables` | gm/ID and delay tables for the four device flavours at tt, ss_m40 and ff_125, then the sizing script's proposals and headroom table |
| `make slice` | draws the slice and its row of fifteen, extracts the slice with the LVS match and merges its parallel fingers |
| `make model-binary` | verilates the model's record bench into build/model, with the digests of its sources, which every model run checks |
| `make kickback CORNER=ss_m40` | peak disturbance at the input gate and at the ladder tap, one slice, all four points |
| `make delay`, `make offset`, `make hold`, `make switch`, `make input_cap`, `make idle`, `make overrange`, `make stability` | the other slice benches, at `CORNER` (default tt) |
| `make clock` | the converter's row for one cycle: the clock rows at the first and the last slice, and the edges that move VIN |
| `make ramp CORNER=tt` | the whole converter over its ramp (transition levels, DNL, missing codes and power) and over 15 samples of a full-scale 89 MHz sine (tap movement), and the model fitted once from nominal block runs over both records (agreement, and the model's codes against the transistors') |
| `make slow_decisions` | the converter with VIN just above taps 4 and 8 |
| `make sine_taps` | the 89 MHz record alone with its own nominal fit, as the crossings run it (the ramp target runs it in CI) |
| `make model CORNER=ss_m40` | the converter model: block runs on the extracted slice under two mismatch samples, the fit, the latch's fit with nominal devices beside each sample's, and 4096 samples of a 90.19 MHz sine (ENOB) |
| `make sine-record` | the converter on transistors with 128 samples of a coherent 89 MHz sine at tt, ss_m40 and ff_125, outside CI: ENOB beside an ideal quantiser's, and the preamplifier's lag at taps 4, 8 and 12 |
| `make preamp` | the preamplifier in tracking at the three corners, outside CI: gain, pole, a1's capacitance itemised and the saturated swing |
| `make logic` | the encoder's self-checking bench around the model and its reset test in Icarus, then the stock OpenROAD flow (setup and hold slack, routing violations) |
| `make flow` | the OpenROAD flow alone, outside signoff (flow/run_flow.py, outputs under build/flow) |
| `make ramp-piece` | the first 60 ns of the ramp, to time a converter run |
| `make switched-capacitance` | the clock phases' switched capacitance in one slice, each coupling counted by how its two nets switch, and VDDA by item (design notes, power budget) |
| `make layout` | `make slice`, then kickback, delay and offset on the extracted slice at `CORNER` |
| `make crossings` | each block's shortest benches at the five crossings of the ranges (benches/studies.toml), outside CI |
| `make offset-study` | 200 mismatch samples with the staircase up and down at ff_125 and at ss, 1.71 V, 125 C: offset sigma, mean and RMS, and hysteresis, outside CI |
| `make ablation` | kickback of the conventional baseline against the full circuit, the simultaneous reconnection variant and the M17/M18 width sweep |
| `make test` | measurement, fit, sizing, probe, hold, finger-merge, switched-capacitance, encoder, logic bench and flow report tests |

## CPU time of each bench

From the CI run of 2026-12-25 on commit 7038ceb, with one ngspice thread a run, eight runs side by
side on 8 cores, and nothing else of ours on the machine.

| Bench | Runs | CPU time (min) | Longest run (s) |
|---|---|---|---|
| ramp (with the 89 MHz record and one nominal model fit) | 3 | 38.1 | 800 |
| slow_decisions | 3 | 14.7 | 327 |
| offset | 180 | 13.1 | 5 |
| model, rerun under the bias fault | 6 | 11.4 | 132 |
| model | 6 | 10.3 | 113 |
| kickback, drawn slice's configuration | 12 | 5.2 | 44 |
| kickback | 12 | 4.1 | 21 |
| overrange | 6 | 1.8 | 18 |
| clock, and its rerun under the clock fault | 6 | 1.2 | 14 |
| hold | 6 | 1.2 | 13 |
| flow | 1 | 1.1 | 67 |
| delay | 6 | 0.7 | 7 |
| logic, and its rerun under the majority fault | 2 | 0.5 | 15 |
| switch | 6 | 0.4 | 6 |
| idle | 6 | 0.2 | 3 |
| stability | 6 | 0.2 | 2 |
| input_cap | 6 | 0.0 | 0 |

Each figure is the time from a run's deck (or a command bench's command line) being written to its
log being closed, summed over the runs. The whole `.ci/run` took 106.8 CPU-minutes (user and system
time of the whole script) and 24.0 minutes of wall time on 8 cores. `make ramp-piece` (the first
60 ns of the ramp at tt), timed by `.ci/run` before the sign-off with nothing else of ours running,
took 33.1 s of CPU, so the run took 194 ramp pieces, against 204 in the CI run on commit 8ff658b
and the plan's 140. The last whole run, on commit 51134b9 (a refactor of the command benches and
the documents after 7038ceb), read every figure the same, took 115.6 CPU-minutes with a ramp
piece of 39.9 s, and so counted 174 ramp pieces: one 60 ns piece timed once moves the ratio by
about a tenth from run to run. A run on commit 1deea34 (documents only after 51134b9) read every
figure the same in 111.0 CPU-minutes with a ramp piece of 34.4 s, 194 ramp pieces; about 20 s of
CPU of a study (`make preamp`) ran beside its first minutes. The ramp piece of commit 21b042c took 28.0 s and this commit's 29.6 s, one
after the other on the idle machine, so the unit did not change with the redrawn slice. The ramp,
the slow decisions and the offset bench are 62% of the run; the converter's records alone come to
about 95 ramp pieces, because the rows set their length (256 cycles of ramp, six dwells of 16
cycles, 15 samples of the sine) and a ramp piece is the same converter. The attempts on CI's time
are in the design notes (CI time). On two cores the run would take about half its CPU time plus
the longest run's tail; that is an estimate, not a run.

## Layout of the repository

| Path | Contents |
|---|---|
| netlist/ | one SPICE subcircuit a block |
| layout/ | the gdstk script that draws the slice and its row |
| rtl/ | the encoder in SystemVerilog |
| model/ | the converter's real-number model, its record bench, and the encoder's logic bench and reset test |
| flow/ | the encoder's OpenROAD configuration, constraints and the script that runs the flow |
| benches/ | ngspice decks and command benches for `signoff`, and the model's block runs |
| habcom_meas/ | the waveform measurements and the model's fits that the benches run |
| scripts/ | encoder synthesis, the extracted slice's finger merge, tables and sizing, ablation, datasheet plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet with its plots, design notes and the design review table |
| tests/ | tests, test cases and planted faults |
