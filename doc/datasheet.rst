Habcom datasheet
================

Habcom is a 4-bit flash ADC macro for SKY130 that samples at 200 MS/s from 1.8 V. Fifteen
low-kickback Class-AB latched comparators compare VIN with the taps of a 16-unit res_high_po ladder
between VREFN and VREFP, and a registered encoder gives offset binary one cycle after the sampling
edge. The comparator slice is drawn, and every slice and converter figure below is simulated on
its extracted netlist. The model's figures come from the real-number model fitted to block runs on
that netlist at each corner. Every figure is from the CI run of 2026-12-25 on commit 7038ceb (``.ci/run`` on a clean
clone, with an empty HOME) unless another run is named, and each is labelled extracted or model.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range or load
     - Notes
   * - VIN
     - analog in
     - 0.9 to 1.5 V
     - 100.3 to 106.7 fF per slice while tracking (extracted, 10 MHz), about 1.4 pF in all with the
       wire; the benches drive it through 200 Ohm
   * - VREFP, VREFN
     - analog in
     - 1.5 V, 0.9 V
     - 16 units of about 400 Ohm, 94 uA
   * - IBIAS
     - current in
     - 10 uA
     - sets 46 uA in every comparator tail
   * - CLK
     - digital in
     - 200 MHz, 50% duty
     - sampling on the rising edge
   * - RST_N
     - digital in
     - active low, asynchronous
     - clears the output register to 0
   * - D[3:0]
     - digital out
     - one sky130_fd_sc_hd input and 10 fF each
     - offset binary, 0 below tap 1 and 15 above tap 15
   * - VDDA, VDDD, VSS
     - supply
     - 1.71 to 1.89 V
     - VDDA feeds the slices, VDDD the clock block and the encoder

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VDDA, VDDD
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 125 C
   * - VREFN, VREFP
     - 0.9 V and 1.5 V (an LSB of 37.5 mV)
   * - Sample rate
     - 200 MS/s

The corners are tt (1.80 V, 27 C), ss_m40 (slow devices, 1.71 V, -40 C, resistors and capacitors
high) and ff_125 (fast devices, 1.89 V, 125 C, resistors and capacitors low). The crossings of
these ranges (ss at 125 C, ff at -40 C, ff at 125 C and 1.71 V, and typical devices with the
passives high or low) were run once outside CI on this circuit (``make crossings`` of 2026-12-25),
and the design notes hold their table. At ss, 1.71 V, 125 C two of four returns from overrange
keep the old decision. After VIN has been held at 0 V, the lowest slice has not recovered when it
next samples, and its first decision 5 mV above the lowest tap can be wrong.

Timing
------

Each slice samples VIN when its switches open, 277 ps after the rising CLK edge (tt,
extracted), and regenerates while clk is high. Its SR latch takes the decision only while clk is
high and holds it through the low phase. The encoder registers D on the next rising edge of the
slices' clk, which lags CLK by 538 ps at tt, so D shows sample n from one clock chain after
edge n + 1 until one clock chain after edge n + 2. The slice farthest from the clock block sees
clk about 7 ps and conn about 9 ps after the nearest one (tt, the clock bench on the converter's
row).

Codes are valid only once the taps have settled after VREFP and VREFN come up. For sixteen units
of resistance R held at both ends, with C on each tap, the ladder's slowest time constant is
R C / (4 sin^2(pi/32)), about 26 R C. That is 46 ns with the design's 400 Ohm unit and 4.4 pF
tap capacitor, and 66 ns with the unit and tap capacitance fitted at ss_m40 (439 Ohm and
5.75 pF, in the model table below). Starting from zero, the taps come within a tenth of an LSB
after about six of these time constants (0.28 and 0.40 us). These settling times are worked out
from the linear ladder with the values above, not simulated.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_m40
     - ff_125
     - Source
   * - Slice clk to valid q at 5 mV overdrive (ns, limit 1.6)
     - 0.890
     - 1.30
     - 0.779
     - extracted
   * - CLK pin to valid q at 5 mV overdrive (ns)
     - 1.43
     - 2.00
     - 1.23
     - extracted
   * - Latency
     - one cycle
     - one cycle
     - one cycle
     - model, RTL

The encoder was taken through the kit's stock OpenROAD flow on sky130hd. It was timed at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate, with the
thermometer lines arriving half a period plus the clock chain (0.73 ns) and the SR latch (0.553 ns)
after the CLK pin's edge: setup slack 0.267 ns, hold slack 0.246 ns, and
0 routing violations (extracted, the routed encoder's parasitics).

Performance
-----------

Slice rows are the worst over the points that each row names (the four kickback points, or the
lowest and highest tap). The converter rows run the whole converter with fifteen extracted slices
and the encoder as kit cells.

The kickback rows hold the 300 mV step and read the input gate and the tap 195 to 235 ns after
it, once the input has settled through 8 kOhm. Earlier in the run the gate is still settling from
the step itself, with the clock running or stopped. After a step above the tap the source of the
cut-off side (s2) relaxes over tens of nanoseconds, and M17 couples it to the input gate, so a
peak read from the second cycle after the step exceeds 3 mV at ff_125.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Parameter
     - Limit
     - tt
     - ss_m40
     - ff_125
     - Source
   * - Kickback at the input gate, 8 kOhm source, 300 mV step, four points (mV)
     - 3 (stretch 1 at tt)
     - 1.93
     - 2.18
     - 2.76
     - extracted
   * - Kickback at the ladder tap, same conditions (mV)
     - 3 (stretch 1 at tt)
     - 0.074
     - 0.062
     - 0.063
     - extracted
   * - Clock to valid output at 5 mV overdrive (ns)
     - 1.6
     - 0.890
     - 1.30
     - 0.779
     - extracted
   * - Input offset sigma, untrimmed, 30 samples (mV)
     - 5
     - 3.50
     - 3.71
     - 4.42
     - extracted
   * - Phase margin of the loads' common-mode loop (degrees)
     - at least 45
     - 64.1
     - 61.1
     - 67.7
     - extracted
   * - DNL, with the 1/15 LSB bracket (LSB)
     - 0.5
     - 0.067
     - 0.129
     - 0.067
     - extracted
   * - Missing codes
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Power, ladder included, slow ramp (mW)
     - 4 at tt
     - 3.89
     - 3.35 (not judged)
     - 4.78 (not judged)
     - extracted
   * - ENOB, 90.19 MHz full-scale sine, 4096 samples, two mismatch samples (bits)
     - at least 3.6
     - 3.69
     - 3.64
     - 3.70
     - model
   * - ENOB on transistors, 89.06 MHz full-scale sine, 128 samples, nominal devices (bits;
       ``make sine-record`` of 2026-12-25 on the same circuit, outside CI)
     - at least 3.75 (plan)
     - 3.81
     - 3.82
     - 3.87
     - extracted
   * - Transition levels, model against the transistor ramp (LSB)
     - 0.15
     - 0.100
     - 0.100
     - 0.033
     - model against extracted
   * - Encoder bench failures around the model
     - 0
     - 0
     - run once
     - run once
     - model
   * - Unknown output bits after reset, in Icarus
     - 0
     - 0
     - run once
     - run once
     - model
   * - Codes apart, model against transistors, 15 samples of an 88.9 MHz sine (own row)
     - 1
     - 1
     - 1
     - 1
     - model against extracted
   * - Largest tap movement, full-scale 89 MHz sine (mV, own row)
     - 3.75
     - 2.98
     - 2.87
     - 3.15
     - extracted
   * - Input capacitance a slice, tracking, 10 MHz (fF, own row)
     - 110
     - 103.3
     - 106.7
     - 100.3
     - extracted
   * - Tap deviation with the clock stopped (mV, own row)
     - 0.1
     - 0.034
     - 0.040
     - 0.021
     - extracted
   * - Switches open before the latch is powered, worse of the first and the last slice (ps, own row)
     - at least 20
     - 222.7
     - 308.3
     - 176.5
     - extracted
   * - Equaliser on after each decision (ns, own row)
     - at least 0.2
     - 0.570
     - 0.787
     - 0.493
     - extracted
   * - Equaliser fully on after the header and footer are off (ps, own row)
     - 0 to 200
     - 110.7
     - 154.4
     - 83.6
     - extracted
   * - Connect switch conductance at the reset level (uS, own row)
     - at least 30
     - 123.9
     - 84.2
     - 138.7
     - extracted
   * - Hold error of q during reset (mV, own row)
     - 180
     - 9.44
     - 8.62
     - 9.31
     - extracted
   * - Reset phases in which q flipped (own row)
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Wrong decisions after overrange, VIN from 0.5 V or 1.8 V (own row)
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Codes outside the adjacent pair, VIN just above taps 4 and 8 (own row)
     - 0
     - 0
     - 0
     - 0
     - extracted

Every row is met. The kickback stretch goal of 1 mV at tt gates nothing and is missed (1.93 mV),
which signoff/pending records with the other open items.

Power
-----

Power is the mean over the slow ramp of VDDA I(VDDA) + VDDD I(VDDD) + 1.8 V I(VREFP), with the
converter on transistors: 3.89 mW at tt (the limit is 4 mW), 3.35 mW at ss_m40 and 4.78 mW at
ff_125. At tt that is VDDA 2.04 mW, VDDD 1.69 mW and the ladder 0.17 mW. VDDA is mostly the
fifteen tails of 46 uA; VDDD is the six clock phases, their drivers and the encoder (design notes,
power budget). The decisions, the SR latches, the thermometer lines and the encoder switch with the
input, so a busy input draws more. With a full-scale sine near 89 MHz at tt they switch on nearly
every cycle, VDDA and VDDD both rise, and the converter draws more than 4 mW.

Model
-----

The model (model/habcom_adc_model.sv) is fitted at each corner from block runs on the extracted
slice, as the design notes describe. It carries the input RC, the ladder's coupling to VIN, each
comparator's trip point under the run's mismatch sample, its preamplifier's pole and limit, the
latch nodes' tracking, the latch's resolution time, and the encoder's own RTL. The fitted values
at each corner (first mismatch sample of the model bench):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_m40
     - ff_125
   * - Input capacitance, 15 slices and wire (pF)
     - 1.39
     - 1.40
     - 1.38
   * - Ladder unit (Ohm)
     - 396.9
     - 439.4
     - 357.1
   * - Tap capacitance (pF)
     - 5.74
     - 5.75
     - 5.74
   * - VIN to tap coupling (fF)
     - 41.7
     - 41.1
     - 43.0
   * - CLK pin to switches open (ps)
     - 277.5
     - 335.6
     - 254.0
   * - CLK pin to the slices' clk (ps)
     - 538.0
     - 698.3
     - 457.0
   * - Preamplifier gain, tap 8
     - 1.67
     - 1.93
     - 1.39
   * - Preamplifier limit, tap 8 (mV)
     - 288.2
     - 302.8
     - 275.7
   * - Preamplifier pole, switches closed, tap 8 (ps)
     - 798.7
     - 784.9
     - 847.5
   * - Preamplifier pole, switches open, tap 8 (ps)
     - 687.5
     - 704.1
     - 663.4
   * - Latch nodes' time constant, tap 8 (ps)
     - 490
     - 740
     - 320
   * - Latch resolution t0 at 1 mV (ps)
     - 819.3
     - 1188.3
     - 701.5
   * - Latch resolution tau (ps)
     - 32.8
     - 43.7
     - 31.6
   * - Latch resolution tau with nominal devices (ps); the bench fails outside a factor of 1.5
     - 30.9
     - 49.2
     - 32.0

Curves
------

The plots are made by scripts/plots.py (``make plots``) from the data of the CI run.

.. image:: ramp_tt.png

Every code appears over the 256-cycle ramp at tt (extracted). The lower panel gives each code's
DNL and the end-point INL. Each transition level is only known to within one ramp step
(2.5 mV, the dotted lines), which the DNL row adds to its figure. At tt and ss_m40 each code
rises once at its transition. At ff_125 each of the fifteen transitions still steps back once
(k, k - 1, k) before it stays: within about one ramp step of its trip point a comparator tends to
decide against its previous decision (design notes, note 38). The levels count the samples below
each code, so the step back does not move them.

.. image:: model_spectrum_ss_m40.png

The model's spectrum at ss_m40, the corner with the lowest ENOB, first mismatch sample: 4096
samples of a full-scale 90.19 MHz sine.

.. image:: kickback_tt.png

The input gate is disturbed most as the switches open and when the equalised latch reconnects
(extracted slice, tt, highest tap). The tap, held by its 4.4 pF, moves by a few hundredths of
that.

.. image:: habcom_slice_layout.png

The drawn slice, 44.4 by 104.3 um: the tap capacitors and the ladder unit at the bottom, the input
group in its guard ring, R1/R2 with MC1/MC2, the two switch rows with the six phases crossing
between them on metal 4, and the loads at the top. Fifteen slices abut side by side along the
ladder.
