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

Every figure below is from the schematic (no block is drawn yet) and comes from the CI run of
2026-12-23 (`signoff run signoff/habcom.toml`), unless another run is named. Slice figures are the
worse of the lowest and the highest tap.

| Figure | Limit | tt | ss_m40 | ff_125 |
|---|---|---|---|---|
| Kickback at the input gate (mV) | 3 (stretch 1 at tt) | 1.36 | 2.13 | 1.81 |
| Kickback at the ladder tap (mV) | 3 (stretch 1 at tt) | 0.31 | 1.63 | 0.29 |
| Clock to valid output at 5 mV (ns) | 1.6 | 0.45 | 0.63 | 0.37 |
| Offset sigma, 30 samples (mV) | 5 | 4.26 | 3.99 | 4.49 |
| Ramp DNL (LSB, with the 1/15 LSB bracket) | 0.5 | 0.067 | 0.067 | 0.133 |
| Ramp missing codes | 0 | 0 | 0 | 0 |
| Power, ladder included (mW) | 4 at tt | 3.20 | 2.89 | 3.65 |
| Input capacitance per slice (fF) | 110 (plan's budget) | 69 | 73 | 65 |

The kickback stretch goal of 1 mV at tt is missed at the input (1.36 mV) and met at the tap.
The table is refreshed from each whole run. Rows that are not met yet, and the parts of the
specification that are not built yet (the model, the encoder's own bench and flow, the drawn
slice), are listed in [signoff/pending](signoff/pending) with their reasons.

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

From the CI run of 2026-12-23, with one ngspice thread a run:

| Bench | Runs | CPU time (min) | Longest run (s) |
|---|---|---|---|
| ramp | 3 | 32.4 | 686 |
| offset | 180 | 32.3 | 14 |
| kickback | 6 | 1.6 | 17 |
| idle | 6 | 1.1 | 12 |
| delay | 6 | 0.6 | 7 |
| hold | 2 | 0.3 | 10 |
| switch | 6 | 0.3 | 5 |
| clock | 3 | 0.2 | 5 |
| input_cap | 6 | under 0.1 | 0.3 |

Each figure is the time from a run's deck being written to its log being closed, summed over the
runs, which equals CPU time for a one-thread ngspice run. In all 69 CPU-minutes, and the whole
`.ci/run` took 16.4 minutes on 8 cores. The fault reruns the clock bench at three corners (6 s).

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
