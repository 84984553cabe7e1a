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

The slice is drawn (layout/habcom_slice.py, 76.9 by 95.4 um) and every slice row is judged on its
extracted netlist, including the fifteen slices inside the converter benches. The figures below
come from the CI run of 2026-12-24 on commit e042f56 (`.ci/run` on a clean clone) and are
extracted unless marked. Slice figures are the worst over the points that each row names.

| Figure | Limit | tt | ss_m40 | ff_125 |
|---|---|---|---|---|
| Kickback at the input gate, four points (mV) | 3 (stretch 1 at tt) | 2.39 | 2.56 | 4.32 (missed) |
| Kickback at the ladder tap (mV) | 3 (stretch 1 at tt) | 0.068 | 0.070 | 0.117 |
| Comparator clk to valid output at 5 mV (ns) | 1.6 | 0.85 | 1.47 | 0.72 |
| CLK pin to valid output at 5 mV (ns) | none | 1.40 | 2.21 | 1.30 |
| Offset sigma, 30 samples (mV) | 5 | 3.65 | 3.66 | 4.66 |
| Loads' common-mode loop phase margin (deg) | 45 | 63.9 | 60.4 | 68.8 |
| Overrange recovery, wrong decisions | 0 | 0 | 2 (missed) | 0 |
| Hold error during reset (mV) | 180 | 2.6 | 2.7 | 2.5 |
| Input capacitance per slice (fF) | 110 | 122 | 126 (missed) | 120 |
| Largest tap movement, 89 MHz full-scale sine (mV) | 3.75 | 3.21 | 3.12 | 3.34 |
| Ramp DNL (LSB, with the 1/15 LSB bracket) | 0.5 | 0.129 | 0.129 | 0.067 |
| Ramp missing codes | 0 | 0 | 0 | 0 |
| Power, ladder included (mW) | 4 at tt | 7.38 (missed) | 6.42 | 8.77 |
| Codes outside the adjacent pair, VIN just above taps 4 and 8 | 0 | 0 | 0 | 0 |

In that run signoff/habcom_slice.toml ended SIGNOFF OPEN: DRC in both decks, LVS, extraction and
the layout fault passed, and its kickback row is the pending one. signoff/habcom.toml ended SIGNOFF
FAIL on three items that were not on the pending
list: the power row (a real miss, now listed), the tap movement at ff_125 (the measurement refused
the record, and its post now reads the sine at the source), and the planted clock fault, whose
patch no longer applied to the resized clock block (regenerated, and checked by hand to fail
clock_conn_lead at ss_m40 with -276 ps). No whole CI run has been made since those three changes.
The kickback stretch goal of 1 mV at tt is missed (2.39 mV). The drawn latch nodes carry about
40 fF of wiring each, which the schematic did not have, and that is where the extracted kick and
offset come from (design notes, notes 19 and the attempts table). The tap movement figures were
read by the measurement from the saved waveforms of that run with the sine taken at the source,
after the CI run had refused the ff_125 record because VIN itself carried 6 mV of kick (see below).
Rows that are not met, and the parts of the specification that are not built yet (the model, the
encoder's own bench and flow), are listed in [signoff/pending](signoff/pending) with their reasons.

## Set-up and use

The project needs ngspice, Yosys, Icarus Verilog, Python 3 with NumPy, the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. Two commands
do everything on a fresh machine:

```
make ramp      # synthesises the encoder and runs the whole converter over its ramp at tt
make test      # sets up the test environment under build/ and runs the tests
```

`signoff run signoff/habcom.toml` is the sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.
`.ci/run` builds everything, runs `make test`, draws the slice and then runs `signoff run` on
every configuration: signoff/habcom.toml for the converter and every slice row, and
signoff/habcom_slice.toml for the drawn slice's DRC, LVS and extraction.

| Target | What it does |
|---|---|
| `make tables` | gm/ID and delay tables for the four device flavours at tt, ss_m40 and ff_125, then the sizing script's proposals and headroom table |
| `make kickback CORNER=ss_m40` | peak disturbance at the input gate and at the ladder tap, one slice, both end taps |
| `make delay`, `make offset`, `make hold`, `make switch`, `make input_cap`, `make idle`, `make clock` | the other slice and clock benches, at `CORNER` (default tt) |
| `make ramp CORNER=tt` | the whole converter: transition levels, DNL, missing codes and power |
| `make layout` | draws the slice (build/layout/habcom_slice.gds), extracts it with the LVS match, and runs kickback, delay and offset on the extracted slice at `CORNER` |
| `make crossings` | each block's shortest benches at the five crossings of the ranges (benches/studies.toml), outside CI |
| `make offset-study` | 200 mismatch samples with the staircase up and down at ff_125 and at ss, 1.71 V, 125 C: offset sigma, mean and RMS, and hysteresis, outside CI |
| `make ablation` | kickback of the conventional baseline against the full circuit, the simultaneous reconnection variant and the M17/M18 width sweep |
| `make test` | measurement, sizing, probe, hold and encoder tests |

## CPU time of each bench

From the CI run of 2026-12-24, with one ngspice thread a run and every slice extracted:

| Bench | Runs | CPU time (min) | Longest run (s) |
|---|---|---|---|
| ramp | 3 | 136 | 2828 |
| offset | 180 | 103 | 50 |
| slow_decisions | 3 | 68 | 1439 |
| kickback | 12 | 29 | 153 |
| sine_taps | 3 | 20 | 401 |
| idle | 6 | 8.0 | 91 |
| overrange | 6 | 6.5 | 67 |
| hold | 6 | 2.9 | 31 |
| switch | 6 | 2.3 | 51 |
| delay | 6 | 1.7 | 19 |
| clock | 3 | 0.3 | 7 |
| input_cap | 6 | 0.1 | 1 |

Each figure is the time from a run's deck being written to its log being closed, summed over the
runs (the stability command bench is not timed this way). The whole `.ci/run` took 68.5 minutes of
wall time and 367 CPU-minutes on 8 cores, against the aim of 30 minutes. The converter benches now simulate fifteen extracted slices, which made the ramp about
four times slower than on the schematic. Nothing has been shortened yet: the time limits of the
ramp, slow_decisions and sine_taps benches were raised to 60, 45 and 20 minutes so that they finish.

## Layout of the repository

| Path | Contents |
|---|---|
| netlist/ | one SPICE subcircuit a block |
| layout/ | the gdstk script that draws the slice |
| rtl/ | the encoder in SystemVerilog |
| benches/ | ngspice decks for `signoff` |
| habcom_meas/ | the waveform measurements that the benches' post commands run |
| scripts/ | encoder synthesis, tables and sizing, ablation, datasheet plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet with its plots, design notes and the design review table |
| tests/ | tests, test cases and planted faults |
