Habcom datasheet
================

Habcom is a 4-bit flash ADC macro for SKY130 that samples at 200 MS/s from 1.8 V. Fifteen
low-kickback Class-AB latched comparators compare VIN with the taps of a 16-unit res_high_po ladder
between VREFN and VREFP, and a registered encoder gives offset binary one cycle after the sampling
edge. Every figure here is from the first circuit's schematic with estimated wire loads (CI run of
2026-12-23). The comparator has since been resized and drawn, and the README's results table holds
the extracted figures of the CI run of 2026-12-24. This sheet is rewritten from the final circuit
together with the model.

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
     - 65 to 73 fF per slice, about 1.1 pF in all with the wire
   * - VREFP, VREFN
     - analog in
     - 1.5 V, 0.9 V
     - 3.2 kOhm ladder, 188 uA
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
     - active low
     - clears the output register
   * - D[3:0]
     - digital out
     - one sky130_fd_sc_hd input and 10 fF each
     - 0 below tap 1, 15 above tap 15
   * - VDDA, VDDD, VSS
     - supply
     - 1.71 to 1.89 V
     - VDDD feeds the encoder and the clock block

Performance
-----------

Conditions: 1.71 to 1.89 V, -40 to 125 C. The three corners are tt (1.80 V, 27 C), ss_m40 (slow
devices, 1.71 V, -40 C, resistors and capacitors high) and ff_125 (fast, 1.89 V, 125 C, low). All
figures are schematic, from the CI run of 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_m40
     - ff_125
   * - Kickback at the input gate, 8 kOhm source, 300 mV step (mV)
     - 3
     - 1.36
     - 2.13
     - 1.81
   * - Kickback at the ladder tap, same conditions (mV)
     - 3
     - 0.31
     - 1.63
     - 0.29
   * - Clock to valid output at 5 mV overdrive (ns)
     - 1.6
     - 0.45
     - 0.63
     - 0.37
   * - Input offset sigma, untrimmed, 30 samples (mV)
     - 5
     - 4.26
     - 3.99
     - 4.49
   * - DNL, including the 1/15 LSB bracket (LSB)
     - 0.5
     - 0.067
     - 0.067
     - 0.133
   * - Missing codes
     - 0
     - 0
     - 0
     - 0
   * - Power, ladder included (mW)
     - 4 at tt
     - 3.20
     - 2.89
     - 3.65

Curves
------

The plots are made by scripts/plots.py from the data of the CI run.

.. image:: kickback_tt.png

The input gate is disturbed most at the falling clock edge, when the latch is equalised and the
switches reconnect it. The tap, held by its 320 fF capacitor, moves by about a fifth of that.

.. image:: ramp_tt.png

Every code appears over the 256-cycle ramp, and each transition lies within one ramp step
(2.5 mV) of its tap.
