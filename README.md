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

The slice is drawn (layout/habcom_slice.py, 78.6 by 91.0 um) and every slice row is judged on its
extracted netlist, including the fifteen slices inside the converter benches. The benches simulate
Magic's extraction with the parallel fingers of each device merged into one instance (133
transistors become 50, with all of Magic's wiring capacitance), which signoff checks against the
schematic. Only the kit's standard cells (the clock block's delay cells, the encoder and the
benches' loads) are simulated from their SPICE netlists. The converter model
(model/habcom_adc_model.sv) is fitted at each corner from block runs on the extracted slice and runs
in Verilator. The figures below come from the CI run of 2026-12-25 on commit 01edbc8 (`.ci/run` on a
clean clone, with an empty HOME). Slice figures are the worst over the points that each row names,
and the model's ENOB is the lower of its two mismatch samples.

| Figure | Limit | tt | ss_m40 | ff_125 | Source |
|---|---|---|---|---|---|
| Kickback at the input gate, four points (mV) | 3 (stretch 1 at tt) | 2.10 | 2.82 | 2.85 | extracted |
| Kickback at the ladder tap (mV) | 3 (stretch 1 at tt) | 0.068 | 0.073 | 0.078 | extracted |
| Comparator clk to valid output at 5 mV (ns) | 1.6 | 0.815 | 1.17 | 0.680 | extracted |
| CLK pin to valid output at 5 mV (ns) | none | 1.37 | 1.90 | 1.26 | extracted |
| Offset sigma, 30 samples (mV) | 5 | 3.02 | 3.13 | 3.91 | extracted |
| Loads' common-mode loop phase margin (deg) | 45 | 63.1 | 59.8 | 67.1 | extracted |
| Overrange recovery, wrong decisions | 0 | 0 | 0 | 0 | extracted |
| Hold error during reset (mV) | 180 | 6.17 | 6.10 | 6.33 | extracted |
| Input capacitance per slice (fF) | 110 | 108.5 | 111.9 (missed) | 105.8 | extracted |
| Largest tap movement, 89 MHz full-scale sine (mV) | 3.75 | 2.82 | 2.74 | 2.95 | extracted |
| Ramp DNL (LSB, with the 1/15 LSB bracket) | 0.5 | 0.067 | 0.067 | 0.067 | extracted |
| Ramp missing codes | 0 | 0 | 0 | 0 | extracted |
| Power, ladder included (mW) | 4 at tt | 6.34 (missed) | 5.49 (not judged) | 7.60 (not judged) | extracted |
| Codes outside the adjacent pair, VIN just above taps 4 and 8 | 0 | 0 | 0 | 0 | extracted |
| Model ENOB, 90.19 MHz, 4096 samples, mismatch (bits) | at least 3.6 | 3.68 | 3.67 | 3.72 | model |
| Model against the transistor ramp, transition levels (LSB) | 0.15 | 0.033 | 0.100 | 0.033 | model, extracted |
| Model against transistors, codes apart on 15 samples of 88.9 MHz | 1 | 1 | 1 | 1 | model, extracted |
| Encoder bench failures, unknown bits after reset | 0, 0 | 0, 0 | | | model |
| Encoder setup and hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.267, 0.246 | | | routed encoder |
| Encoder routing violations | 0 | 0 | | | routed encoder |

In that run signoff/habcom.toml ended SIGNOFF OPEN: every item that failed is on the pending list
(the power row and the input capacitance row, both with their recorded attempts). The three planted
faults were caught: the clock fault by clock_conn_lead (-264 ps at ss_m40), the bias diode at twice
its width by model_enob (3.24 to 3.51 bits over its six runs), and the majority gate fed from the
wrong neighbour by logic_bench (110 failures). signoff/habcom_slice.toml ended SIGNOFF PASS: DRC,
LVS, extraction, its kickback row and the layout fault, which LVS caught. The kickback stretch goal
of 1 mV at tt is missed (2.10 mV). The power row is missed by the wiring of the six clock phases in
every slice and their drivers (design notes, power budget and notes 26, 40 and 41), and the input
capacitance by 1.9 fF at ss_m40 (note 25). The model's
ENOB meets its row with little margin (3.68, 3.67 and 3.72 bits against 3.6), because the
preamplifier's pole lags a 90 MHz input. At the crossing ss, 1.71 V, 125 C two of four returns from
overrange are wrong; the crossings table is in the design notes. signoff's values table
(spec/values.csv) marks the slice benches' figures "schematic", although each of those runs
simulates the merged extraction: its cells file begins "habcom_slice, extracted by the project".
Rows that are not met are listed in [signoff/pending](signoff/pending) with their reasons.

## Set-up and use

The project needs ngspice, Yosys, Icarus Verilog, Verilator, OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME`, Python 3 with NumPy, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command installed on the design machines. Two commands
do everything on a fresh machine:

```
make ramp      # synthesises the encoder, verilates the model, draws and extracts the slice, and runs the whole converter over its ramp at tt
make test      # sets up the test environment under build/ and runs the tests
```

In a fresh clone (2026-12-25, empty HOME, before the model) `make ramp` took 19.4 CPU-minutes on one
core and printed its rows. It exits with an error while a row is missed, as the power row is.
In a fresh clone of commit 05f08df (2026-12-25, empty HOME) `make sine_taps` synthesised the
encoder, verilated the model, drew and extracted the slice, and printed its rows at tt (the tap
movement and the model's codes against the transistors) in 2.2 CPU-minutes, and `make logic` ran
the encoder's bench, its reset test and the flow in 1.6 CPU-minutes. `make ramp` was not run
again in a fresh clone since the model came in.

Every target that simulates the slice or the converter first runs `make slice`. It draws the
slice (build/layout/habcom_slice.gds), extracts it with Magic through `signoff extract`, which
also checks the LVS match, and merges the extraction's parallel fingers into
build/extracted/habcom_slice_merged.spice (scripts/merge_fingers.py), the netlist that every bench
simulates. It does all three on every call, so the netlist always follows the current layout.

`signoff run signoff/habcom.toml` is the sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.
`.ci/run` builds everything (`make encoder` and `make model-binary`, which verilates the model's
record bench once), runs `make test`, runs `make slice` and then runs `signoff run` on every
configuration: signoff/habcom.toml for the converter and every slice row, and
signoff/habcom_slice.toml for the drawn slice's DRC, LVS and extraction.

| Target | What it does |
|---|---|
| `make tables` | gm/ID and delay tables for the four device flavours at tt, ss_m40 and ff_125, then the sizing script's proposals and headroom table |
| `make slice` | draws the slice, extracts it with the LVS match and merges its parallel fingers |
| `make model-binary` | verilates the model's record bench into build/model, with the digests of its sources, which every model run checks |
| `make kickback CORNER=ss_m40` | peak disturbance at the input gate and at the ladder tap, one slice, all four points |
| `make delay`, `make offset`, `make hold`, `make switch`, `make input_cap`, `make idle`, `make overrange`, `make stability`, `make clock` | the other slice and clock benches, at `CORNER` (default tt) |
| `make ramp CORNER=tt` | the whole converter: transition levels, DNL, missing codes and power, and the model fitted from nominal block runs over the same ramp (agreement) |
| `make slow_decisions`, `make sine_taps` | the converter with VIN just above taps 4 and 8, and with a full-scale 89 MHz sine (tap movement, and the model's codes against the transistors' on the same samples) |
| `make model CORNER=ss_m40` | the converter model: block runs on the extracted slice under two mismatch samples, the fit, and 4096 samples of a 90.19 MHz sine (ENOB) |
| `make logic` | the encoder's self-checking bench around the model and its reset test in Icarus, then the stock OpenROAD flow (setup and hold slack, routing violations) |
| `make flow` | the OpenROAD flow alone, outside signoff (flow/run_flow.py, outputs under build/flow) |
| `make ramp-piece` | the first 60 ns of the ramp, to time a converter run |
| `make switched-capacitance` | the clock phases' switched capacitance in one slice, device by device, with the row that holds each size (design notes, power budget) |
| `make layout` | `make slice`, then kickback, delay and offset on the extracted slice at `CORNER` |
| `make crossings` | each block's shortest benches at the five crossings of the ranges (benches/studies.toml), outside CI |
| `make offset-study` | 200 mismatch samples with the staircase up and down at ff_125 and at ss, 1.71 V, 125 C: offset sigma, mean and RMS, and hysteresis, outside CI |
| `make ablation` | kickback of the conventional baseline against the full circuit, the simultaneous reconnection variant and the M17/M18 width sweep |
| `make test` | measurement, fit, sizing, probe, hold, finger-merge, switched-capacitance, encoder, logic bench and flow report tests |

## CPU time of each bench

From the CI run of 2026-12-25 on commit 01edbc8, with one ngspice thread a run, eight runs side by
side on 8 cores, and nothing else of ours on the machine.

| Bench | Runs | CPU time (min) | Longest run (s) |
|---|---|---|---|
| ramp (with its nominal model fit) | 3 | 77.7 | 1611 |
| slow_decisions | 3 | 38.6 | 823 |
| offset | 180 | 29.4 | 12 |
| sine_taps (with its nominal model fit) | 3 | 11.4 | 240 |
| model | 6 | 11.4 | 123 |
| model, rerun under the bias fault | 6 | 10.4 | 128 |
| kickback | 12 | 7.1 | 40 |
| kickback, drawn slice's configuration | 12 | 7.6 | 49 |
| overrange | 6 | 3.4 | 36 |
| hold | 6 | 2.1 | 26 |
| flow | 1 | 2.0 | 117 |
| delay | 6 | 1.2 | 13 |
| switch | 6 | 1.2 | 23 |
| logic, and its rerun under the majority fault | 2 | 1.0 | 31 |
| clock, and its rerun under the clock fault | 6 | 1.0 | 10 |
| idle | 6 | 0.4 | 5 |
| stability | 6 | 0.3 | 3 |
| input_cap | 6 | 0.1 | 1 |

Each figure is the time from a run's deck (or a command bench's command line) being written to its
log being closed, summed over the runs. The whole `.ci/run` took 209.0 CPU-minutes (user and system
time of the whole script) and 39.6 minutes of wall time on 8 cores. That is over the 170
CPU-minutes that a two-core machine allows, and the machine was slower than on earlier days: the
offset and kickback benches, whose circuit did not change, took 29.4 and 7.1 CPU-minutes against
20.8 and 5.1 in the CI run on commit 05f08df (129.7 CPU-minutes in all), about 1.4 times as long.
A kickback run at tt with the tap at 1.4625 V took 31 s of CPU after the CI run, against 25 to 27 s a run in the CI run on commit 05f08df. The
converter's one change in this commit, the top level's shorter wire leads, made it faster, not
slower: the first 60 ns of the ramp (``make ramp-piece`` at tt) took 69.6 s of CPU with it and
85.2 s without it, run one after the other after the CI run. Scaled by the slice benches' 1.4,
this run would take about 150 CPU-minutes on the machine of earlier days, over the aim of 140.
A second whole run on commit 5a1fa25, whose changes after 01edbc8 are the documents and the
switched-capacitance script's parser, read every figure the same and took 196.4 CPU-minutes and
37.2 minutes, with the offset bench again at 30.8 CPU-minutes. On
two cores it would take about half its CPU time plus the longest run's tail; that is an estimate,
not a run. The model bench and its rerun under the bias fault took 21.8 CPU-minutes of this run (design notes, CI time). The converter
benches' steps are set by the converter's own edges, so a coarser step cap does not shorten them.

## Layout of the repository

| Path | Contents |
|---|---|
| netlist/ | one SPICE subcircuit a block |
| layout/ | the gdstk script that draws the slice |
| rtl/ | the encoder in SystemVerilog |
| model/ | the converter's real-number model, its record bench, and the encoder's logic bench and reset test |
| flow/ | the encoder's OpenROAD configuration, constraints and the script that runs the flow |
| benches/ | ngspice decks and command benches for `signoff`, and the model's block runs |
| habcom_meas/ | the waveform measurements and the model's fits that the benches run |
| scripts/ | encoder synthesis, the extracted slice's finger merge, tables and sizing, ablation, datasheet plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet with its plots, design notes and the design review table |
| tests/ | tests, test cases and planted faults |
