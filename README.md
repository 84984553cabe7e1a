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
extracted netlist, including the fifteen slices inside the converter benches; only the kit's
standard cells (the clock block's delay cells, the encoder and the benches' loads) are simulated
from their SPICE netlists. The figures below come from the CI run of 2026-12-24 on commit 494544d
(`.ci/run` on a clean clone, with an empty HOME) and are extracted. Slice figures are the worst
over the points that each row names.

| Figure | Limit | tt | ss_m40 | ff_125 |
|---|---|---|---|---|
| Kickback at the input gate, four points (mV) | 3 (stretch 1 at tt) | 2.10 | 2.81 | 2.85 |
| Kickback at the ladder tap (mV) | 3 (stretch 1 at tt) | 0.068 | 0.073 | 0.078 |
| Comparator clk to valid output at 5 mV (ns) | 1.6 | 0.82 | 1.17 | 0.68 |
| CLK pin to valid output at 5 mV (ns) | none | 1.37 | 1.90 | 1.26 |
| Offset sigma, 30 samples (mV) | 5 | 2.67 | 2.94 | 3.41 |
| Loads' common-mode loop phase margin (deg) | 45 | 63.1 | 59.8 | 67.1 |
| Overrange recovery, wrong decisions | 0 | 0 | 0 | 0 |
| Hold error during reset (mV) | 180 | 6.2 | 6.1 | 6.3 |
| Input capacitance per slice (fF) | 110 | 108.5 | 111.9 (missed) | 105.8 |
| Largest tap movement, 89 MHz full-scale sine (mV) | 3.75 | 2.82 | 2.74 | 2.94 |
| Ramp DNL (LSB, with the 1/15 LSB bracket) | 0.5 | 0.067 | 0.133 | 0.067 |
| Ramp missing codes | 0 | 0 | 0 | 0 |
| Power, ladder included (mW) | 4 at tt | 6.65 (missed) | 5.77 | 7.92 |
| Codes outside the adjacent pair, VIN just above taps 4 and 8 | 0 | 0 | 0 | 0 |

In that run signoff/habcom.toml ended SIGNOFF OPEN: every item that failed is on the pending list
(power, input capacitance, and the model, encoder bench and flow rows that are not built yet), and
the planted clock fault was caught by clock_conn_lead (-264 ps at ss_m40).
signoff/habcom_slice.toml ended SIGNOFF PASS: DRC, LVS, extraction, its kickback row (2.81 mV at
ff_125 and the highest tap) and the layout fault, which LVS caught. The input kick is now met at
every corner; it was 3.01 mV at ff_125 in the CI run on commit 613b4cf, and the PMOS halves of the
latch equaliser were narrowed to share the latch's lift to `cm` between the equaliser and
reconnection (design notes, note 28). The kickback stretch goal of 1 mV at tt is missed (2.10 mV).
The power row is missed by the six clock phases that cross every slice (design notes, note 26),
and the input capacitance by 1.9 fF at ss_m40 (note 25). At the crossing ss, 1.71 V, 125 C two of
four returns from overrange are wrong; the crossings table is in the design notes. Rows that are
not met, and the parts of the specification that are not built yet, are listed in
[signoff/pending](signoff/pending) with their reasons.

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

From the CI run of 2026-12-24 on commit 494544d, with one ngspice thread a run and every slice
extracted:

| Bench | Runs | CPU time (min) | Longest run (s) |
|---|---|---|---|
| ramp | 3 | 94.6 | 1969 |
| offset | 180 | 83.3 | 36 |
| slow_decisions | 3 | 51.5 | 1087 |
| kickback | 12 | 25.5 | 136 |
| sine_taps | 3 | 11.4 | 239 |
| idle | 6 | 7.6 | 81 |
| overrange | 6 | 6.1 | 65 |
| hold | 6 | 2.2 | 27 |
| switch | 6 | 1.9 | 37 |
| delay | 6 | 1.7 | 18 |
| clock | 3 | 0.3 | 7 |
| input_cap | 6 | 0.1 | 1 |

Each figure is the time from a run's deck being written to its log being closed, summed over the
runs (the stability command bench is not timed this way). The whole `.ci/run` took 51 minutes of
wall time and 310 CPU-minutes on 8 cores (68.5 minutes and 367 CPU-minutes in the CI run on the
first layout), against the aim of 30 minutes. What was shortened: every run now uses KLU,
ngspice's other direct solver, at the same tolerances, which ran a piece of the ramp in three
quarters of the time and left the slice figures that were compared unchanged (the comment in
signoff/habcom.toml lists them). The sign-off starts the converter benches about 12 minutes after the slice benches, so the
ramp's 33 minutes end the run. Nothing that a row reads was shortened, and the aim is not met.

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
