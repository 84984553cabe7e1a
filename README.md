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
benches' loads) are simulated from their SPICE netlists. The figures below come from the CI run of
2026-12-25 on commit a9898f8 (`.ci/run` on a clean clone, with an empty HOME) and are extracted.
Slice figures are the worst over the points that each row names.

| Figure | Limit | tt | ss_m40 | ff_125 |
|---|---|---|---|---|
| Kickback at the input gate, four points (mV) | 3 (stretch 1 at tt) | 2.10 | 2.82 | 2.85 |
| Kickback at the ladder tap (mV) | 3 (stretch 1 at tt) | 0.068 | 0.073 | 0.078 |
| Comparator clk to valid output at 5 mV (ns) | 1.6 | 0.82 | 1.17 | 0.68 |
| CLK pin to valid output at 5 mV (ns) | none | 1.37 | 1.90 | 1.26 |
| Offset sigma, 30 samples (mV) | 5 | 3.02 | 3.13 | 3.91 |
| Loads' common-mode loop phase margin (deg) | 45 | 63.1 | 59.8 | 67.1 |
| Overrange recovery, wrong decisions | 0 | 0 | 0 | 0 |
| Hold error during reset (mV) | 180 | 6.2 | 6.1 | 6.3 |
| Input capacitance per slice (fF) | 110 | 108.5 | 111.9 (missed) | 105.8 |
| Largest tap movement, 89 MHz full-scale sine (mV) | 3.75 | 2.82 | 2.74 | 2.95 |
| Ramp DNL (LSB, with the 1/15 LSB bracket) | 0.5 | 0.067 | 0.067 | 0.067 |
| Ramp missing codes | 0 | 0 | 0 | 0 |
| Power, ladder included (mW) | 4 at tt | 6.65 (missed) | 5.77 | 7.92 |
| Codes outside the adjacent pair, VIN just above taps 4 and 8 | 0 | 0 | 0 | 0 |

In that run signoff/habcom.toml ended SIGNOFF OPEN: every item that failed is on the pending list
(power, input capacitance, and the model, encoder bench and flow rows that are not built yet), and
the planted clock fault was caught by clock_conn_lead (-264 ps at ss_m40).
signoff/habcom_slice.toml ended SIGNOFF PASS: DRC, LVS, extraction, its kickback row (2.81 mV at
ff_125 and the highest tap) and the layout fault, which LVS caught. The kickback stretch goal of
1 mV at tt is missed (2.10 mV). The power row is missed by the six clock phases that cross every
slice (design notes, note 26), and the input capacitance by 1.9 fF at ss_m40 (note 25). At the
crossing ss, 1.71 V, 125 C two of four returns from overrange are wrong; the crossings table is in
the design notes. The design notes (CI time) compare these figures with the run before the fingers
were merged and the benches' steps changed. Rows that are not met, and the parts of the
specification that are not built yet, are listed in [signoff/pending](signoff/pending) with their
reasons.

## Set-up and use

The project needs ngspice, Yosys, Icarus Verilog, Verilator, OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME`, Python 3 with NumPy, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command installed on the design machines. Two commands
do everything on a fresh machine:

```
make ramp      # synthesises the encoder, draws and extracts the slice, and runs the whole converter over its ramp at tt
make test      # sets up the test environment under build/ and runs the tests
```

In a fresh clone (2026-12-25, empty HOME) `make ramp` took 19.4 CPU-minutes on one core and
printed its rows. It exits with an error while a row is missed, as the power row is, or has no
figure yet, as the model's agreement row has.

Every target that simulates the slice or the converter first runs `make slice`. It draws the
slice (build/layout/habcom_slice.gds), extracts it with Magic through `signoff extract`, which
also checks the LVS match, and merges the extraction's parallel fingers into
build/extracted/habcom_slice_merged.spice (scripts/merge_fingers.py), the netlist that every bench
simulates. It does all three on every call, so the netlist always follows the current layout.

`signoff run signoff/habcom.toml` is the sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.
`.ci/run` builds everything, runs `make test`, runs `make slice` and then runs `signoff run` on
every configuration: signoff/habcom.toml for the converter and every slice row, and
signoff/habcom_slice.toml for the drawn slice's DRC, LVS and extraction.

| Target | What it does |
|---|---|
| `make tables` | gm/ID and delay tables for the four device flavours at tt, ss_m40 and ff_125, then the sizing script's proposals and headroom table |
| `make slice` | draws the slice, extracts it with the LVS match and merges its parallel fingers |
| `make kickback CORNER=ss_m40` | peak disturbance at the input gate and at the ladder tap, one slice, all four points |
| `make delay`, `make offset`, `make hold`, `make switch`, `make input_cap`, `make idle`, `make overrange`, `make stability`, `make clock` | the other slice and clock benches, at `CORNER` (default tt) |
| `make ramp CORNER=tt` | the whole converter: transition levels, DNL, missing codes and power, and the model fitted from nominal block runs over the same ramp (agreement) |
| `make slow_decisions`, `make sine_taps` | the converter with VIN just above taps 4 and 8, and with a full-scale 89 MHz sine (tap movement, and the model's codes against the transistors' on the same samples) |
| `make model CORNER=ss_m40` | the converter model: block runs on the extracted slice under two mismatch samples, the fit, and 4096 samples of a 90.19 MHz sine (ENOB) |
| `make logic` | the encoder's self-checking bench around the model and its reset test in Icarus, then the stock OpenROAD flow (setup and hold slack, routing violations) |
| `make flow` | the OpenROAD flow alone, outside signoff (flow/run_flow.py, outputs under build/flow) |
| `make ramp-piece` | the first 60 ns of the ramp, to time a converter run |
| `make layout` | `make slice`, then kickback, delay and offset on the extracted slice at `CORNER` |
| `make crossings` | each block's shortest benches at the five crossings of the ranges (benches/studies.toml), outside CI |
| `make offset-study` | 200 mismatch samples with the staircase up and down at ff_125 and at ss, 1.71 V, 125 C: offset sigma, mean and RMS, and hysteresis, outside CI |
| `make ablation` | kickback of the conventional baseline against the full circuit, the simultaneous reconnection variant and the M17/M18 width sweep |
| `make test` | measurement, fit, sizing, probe, hold, finger-merge, encoder, logic bench and flow report tests |

## CPU time of each bench

From the CI run of 2026-12-25 on commit a9898f8, with one ngspice thread a run, eight runs side by
side on 8 cores, and every slice extracted with its fingers merged. The last column is the CI run
of 2026-12-24 on commit 494544d, before the fingers were merged and the benches' steps changed; it
ran the same benches with the same rows, samples, points and corners.

| Bench | Runs | CPU time (min) | Longest run (s) | Before (min) |
|---|---|---|---|---|
| ramp | 3 | 60.0 | 1247 | 94.6 |
| slow_decisions | 3 | 32.9 | 682 | 51.5 |
| offset | 180 | 24.7 | 11 | 83.3 |
| kickback, drawn slice's configuration | 12 | 7.3 | 50 | not timed |
| kickback | 12 | 5.2 | 28 | 25.5 |
| sine_taps | 3 | 4.9 | 105 | 11.4 |
| overrange | 6 | 2.5 | 29 | 6.1 |
| hold | 6 | 1.8 | 19 | 2.2 |
| switch | 6 | 1.0 | 16 | 1.9 |
| delay | 6 | 0.9 | 9 | 1.7 |
| clock | 3 | 0.4 | 9 | 0.3 |
| idle | 6 | 0.4 | 4 | 7.6 |
| stability | 6 | 0.2 | 3 | not timed |
| input_cap | 6 | 0.0 | 1 | 0.1 |

Each figure is the time from a run's deck being written to its log being closed, summed over the
runs (for the stability command bench, from its command line being written to its log being
closed). The whole `.ci/run` took 144.5 CPU-minutes (user and system time of the whole script)
and 26.9 minutes of wall time on 8 cores, against 310 CPU-minutes and 51 minutes before, which
meets the specification's aim of 30 minutes. On two cores it would take about 75 minutes, half
the CPU time plus the longest run's tail; that is an estimate, not a run.
A second whole run on commit 3c3351e, which changed only documents, a comment and the pending
list's reasons, printed the same figures in 158.8 CPU-minutes and 29.6 minutes, so the CPU time of
a whole run varies by about a tenth from one run to the next on this machine.

The budget for these benches is 110 CPU-minutes (aim 90), so that the whole run stays within 170
CPU-minutes once the model, the encoder's flow and the slice's next revision are in, and it is not
met. The three converter benches take 98 of the 144.5 minutes, and their time steps are set by
the converter's own edges, so a coarser step cap does not shorten them (design notes, CI time).
What was shortened: the merged fingers, the kickback bench's coarse step before its measuring
window, the idle, overrange and sine_taps benches' steps, and the offset search in two passes. No
sample, corner, point, cycle or measuring window was cut, and no tolerance was loosened.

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
