Habcom datasheet
================

Habcom is a 4-bit flash ADC macro for SKY130 that samples at 200 MS/s from 1.8 V. Fifteen
low-kickback Class-AB latched comparators compare VIN with the taps of a 16-unit res_high_po ladder
between VREFN and VREFP, and a registered encoder gives offset binary one cycle after the sampling
edge. The comparator slice is drawn, and every slice and converter figure below is simulated on
its extracted netlist. The model's figures come from the real-number model fitted to block runs on
that netlist at each corner. Every figure is from the CI run of @run@ (``.ci/run`` on a clean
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
     - @input_cap@ fF per slice while tracking (extracted, 10 MHz), about 1.5 pF in all with the
       wire; the benches drive it through 200 Ohm
   * - VREFP, VREFN
     - analog in
     - 1.5 V, 0.9 V
     - 16 units of about 200 Ohm, 188 uA
   * - IBIAS
     - current in
     - 10 uA
     - sets 50 uA in every comparator tail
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
passives high or low) were run once outside CI on an earlier circuit, and the design notes hold
their table. At ss, 1.71 V, 125 C two of four returns from overrange keep the old decision.

Timing
------

Each slice samples VIN when its switches open, @aperture@ ps after the rising CLK edge (tt,
extracted), and regenerates while clk is high. Its SR latch takes the decision only while clk is
high and holds it through the low phase. The encoder registers D on the next rising edge of the
slices' clk, which lags CLK by @chain@ ps at tt, so D shows sample n from one clock chain after
edge n + 1 until one clock chain after edge n + 2.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_m40
     - ff_125
     - Source
   * - Slice clk to valid q at 5 mV overdrive (ns, limit 1.6)
     - @delay.tt@
     - @delay.ss_m40@
     - @delay.ff_125@
     - extracted
   * - CLK pin to valid q at 5 mV overdrive (ns)
     - @pin.tt@
     - @pin.ss_m40@
     - @pin.ff_125@
     - extracted
   * - Latency
     - one cycle
     - one cycle
     - one cycle
     - model, RTL

The encoder was taken through the kit's stock OpenROAD flow on sky130hd. It was timed at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate, with the
thermometer lines arriving half a period plus the clock chain (0.73 ns) and the SR latch (0.553 ns)
after the CLK pin's edge: setup slack @flow_setup@ ns, hold slack @flow_hold@ ns, and
@flow_routing@ routing violations (extracted, the routed encoder's parasitics).

Performance
-----------

Slice rows are the worst over the points that each row names (the four kickback points, or the
lowest and highest tap). The converter rows run the whole converter with fifteen extracted slices
and the encoder as kit cells.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Parameter
     - Limit
     - tt
     - ss_m40
     - ff_125
     - Source
@performance@

A row marked missed is listed in signoff/pending with its reason. The kickback stretch goal of
1 mV at tt gates nothing.

Power
-----

Power is the mean over the ramp of VDDA I(VDDA) + VDDD I(VDDD) + 1.8 V I(VREFP), with the
converter on transistors: @power.tt@ mW at tt (missed, the limit is 4 mW), @power.ss_m40@ mW at
ss_m40 and @power.ff_125@ mW at ff_125. On commit e3fbc80 the tt figure of 6.65 mW split into
VDDA 2.06 mW, VDDD 4.20 mW and the ladder 0.34 mW. VDDD is nearly all the six clock phases that
cross every slice, and the slice's next revision makes the phases inside each slice.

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
@parameters@

Curves
------

The plots are made by scripts/plots.py (``make plots``) from the data of the CI run.

.. image:: ramp_tt.png

Every code appears over the 256-cycle ramp at tt (extracted). The lower panel gives each code's
DNL and the end-point INL. Each transition level is only known to within one ramp step
(2.5 mV, the dotted lines), which the DNL row adds to its figure.

.. image:: model_spectrum_ss_m40.png

The model's spectrum at ss_m40, the corner with the lowest ENOB, first mismatch sample: 4096
samples of a full-scale 90.19 MHz sine.

.. image:: kickback_tt.png

The input gate is disturbed most as the switches open and when the equalised latch reconnects
(extracted slice, tt, highest tap). The tap, held by its 4.4 pF, moves by a few hundredths of
that.

.. image:: habcom_slice_layout.png

The drawn slice, 78.6 by 91.0 um, with its ladder unit and tap capacitors. Fifteen slices abut
along the ladder.
