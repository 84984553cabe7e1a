Habcom design notes
===================

Habcom is built around the low-kickback Class-AB latched comparator of Zhang, Wang, Liang and Shao
("A low-kickback-noise and low-voltage latched comparator for high-speed folding and interpolating
ADC", section 2). The paper's circuit is drawn in a 0.18 um process at 1.8 V and clocked at 250 MHz.
These notes record how we ported it to SKY130, what failed on the way and why each change was made.
Device names follow the paper's Fig. 1 (c), so the netlist can be read beside it.

Changes from the 0.18 um original
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Part
     - Change
     - Reason
   * - Loads M11/M12
     - pfet_01v8_lvt 30/0.8 with their gates on a common node ``cm``, and a res_high_po resistor
       (R1/R2, about 10.6 kOhm) from each of a1/a2 to ``cm``
     - A plain diode load gave a differential gain of only 0.9 in SKY130 (note 1), which leaves the
       latch offset unattenuated. The loads are still never switched, which is the point of the
       paper's equations (2) and (3). They are diodes for the common mode, and R1/R2 set a
       differential gain of about 3 while bounding the swing of a cut-off side.
   * - Latch M3 to M6
     - Powered only while clk is high, through a footer M19 (clk) and a header M20 (clkb)
     - The paper balances M3/M4 against M5/M6 so that the equalised latch settles at the level of
       a1/a2. In SKY130 that level moves from 0.9 V (ss_m40) to 1.5 V (ff_125), and no fixed sizing
       tracks it. An unpowered latch has no level of its own during tracking.
   * - Equaliser M7
     - Driven by its own pulse ``equalise`` after clk falls, not by clkb, and helped by ME1/ME2, two
       minimum transmission gates from outp/outn to ``cm``
     - The latch nodes start each tracking phase at the load's own common mode, so reconnection moves
       a1/a2 only by the signal. M7 is off before conn falls, so it can never erase the held sample.
   * - Switches M9/M10 and dummies M15/M16
     - Complementary nfet_01v8_lvt 0.84/0.15 and pfet_01v8_lvt 0.84/0.35, closed on the delayed
       phase conn/connb; dummies of half width at the same length on the opposite phase
     - A single NMOS hardly conducts at the reset level at tt and ff_125, and a single PMOS is weak
       at ss_m40. 0.84 um is the narrowest switch whose half-width dummy the kit can draw, and the
       dummies keep equation (4) of the paper.
   * - Neutralisation M17/M18
     - nfet_01v8 10/0.5, gate on one input and source and drain on the other side's source node
     - See the section below.
   * - a1/a2 capacitors MC1/MC2
     - nfet_01v8 2/2 MOS capacitors, about 30 fF each
     - The latch's charge at reconnection then moves a1/a2 less. The preamplifier pole stays near
       250 MHz.
   * - Tail M8
     - nfet_01v8 20/1, 50 uA, mirrored from a 10 uA bench current
     - Long for matching, and wide enough to stay saturated under the M13/M1 stack at the lowest
       tap (note 9).
   * - Tap decoupling
     - nfet_01v8 20/2 MOS capacitor (about 320 fF) on the slice's tap
     - The tap is a DC node, so a capacitor there divides the kick that the comparator sends into
       the ladder (note 10).

The source-coupled pair M13/M14 under the input pair and the clock-independent loads are kept as
the paper has them. The input pair and M13/M14 are nfet_01v8 10/0.5, so that M1 stays saturated at
the highest tap at ss_m40 and the pair's mismatch stays near 1.7 mV.

Sizing M17/M18 without small capacitors
---------------------------------------

The paper adds two capacitors equal to M1/M2's gate-source capacitance, a few femtofarads. The
kit's smallest MIM capacitor is far larger than that, and it would not track Cgs over process and
temperature anyway. We therefore draw M17/M18 as MOS capacitors at M1's length, each from one input
to the opposite side's source node. An inverted MOS gate couples its whole channel, about 1.37
times M1's Cgs at equal width, so we expected the best width near 0.73 of M1's. The ablation
(``make ablation``) swept the width on the kickback bench:

.. list-table:: Worst of the four kickback figures (mV), ``make ablation`` of 2026-12-23
   :header-rows: 1

   * - M17/M18 width / M1 width
     - 0.6
     - 0.73
     - 0.85
     - 1.0
   * - tt
     - 1.66
     - 1.55
     - 1.46
     - 1.36
   * - ss_m40
     - 2.38
     - 2.28
     - 2.21
     - 2.13

The kick falls steadily up to the full width at both corners, so M17/M18 are as wide as M1. A
wider ratio than 1.0 was not tried, because the devices would then add more input capacitance
than the Cgs that they cancel.

Design failures and their fixes
-------------------------------

1. **Diode loads gave no gain.** With M11/M12 as plain pfet_01v8_lvt diodes, the preamplifier's
   differential gain was about 0.9 at tt, so the latch offset reached the input almost in full.
   The cause is the diode's low resistance next to the input pair's gm at the current that the
   input area sets. We moved the diodes' gates to a common node and set the differential
   resistance with R1/R2.
2. **Current-source loads kicked the tap.** PMOS current sources beside the diodes gave a gain of
   3 to 4, but the side that the input cuts off rose to VDD, and the tap kick reached 4.8 mV in an
   exploration run at tt. The resistive common-mode load bounds that swing.
3. **Reset level at the corners.** A latch sized to settle at a1/a2's level at one corner settles
   far from it at the other, and each reconnection then steps a1/a2 together. We unpowered the
   latch during tracking and equalise it to ``cm``.
4. **Early connect phase against the equaliser.** With M7 on clkb, a conn that fell before clk
   rose would have let M7 short the latch nodes after they were isolated, erasing the sample. M7
   now has its own pulse that ends about 1.6 ns before conn falls, and the clock bench holds the
   order as rows (clock_conn_lead, clock_equalise, clock_release).
5. **A reserved word as a net name.** The first equalise net was called ``eq``, which ngspice
   parses as an operator inside expressions. It was renamed ``equalise``.
6. **No equalise pulse.** The first clock decode produced a runt on ``equalise``, so the latch was
   never equalised. Kickback read 12 mV at the input (lowest tap) and 8.2 mV at the tap (highest
   tap) at tt. The pulse is now decoded from the clock one stage ahead of the driver and a delayed
   copy, and is 0.47 ns wide at tt.
7. **connb lagged conn.** connb taken through an inverter from conn rose 190 ps after conn fell,
   after the latch had been powered. It now has its own NOR decode from the early clock.
8. **Slow benches.** The clock block built from kit standard cells held 442 transistors, most of
   them the fingers of clkinv_16 drivers, and a 75 ns kickback run took about a minute. Each gate
   is now one nfet and one pfet_01v8_hvt of the cells' summed widths. Timing moved by less than
   15 ps, and the run takes 15 s.
9. **Tail in triode.** The sizing script's operating point showed M8 at 10/1 about 15 mV into
   triode at the lowest tap at every corner, with its current down to 43 uA. M8 is now 20/1 and
   keeps 15 to 32 mV of margin.
10. **Tap kick at ss_m40.** At the highest tap and ss_m40 the tap kick was 3.38 mV with a 160 fF
    tap capacitor. No width of M17/M18 brought it under 3 mV (3.13 mV at best). Doubling the tap
    capacitor brought it to 1.58 mV.
11. **Settling tail read as kickback.** The kickback window started 20 ns after the 300 mV step.
    With the clock stopped (``idle`` bench) the tap still read 0.18 mV at ss_m40, which was the
    step's own settling through 8 kOhm and the tap capacitor. The step now comes at 10 ns and the
    window starts at 45 ns, where the idle reading is 0.03 mV.
12. **Ramp samples taken at a disturbed node.** The ramp read its input levels at the converter's
    VIN pin, where the comparators' kick moved the samples by up to 0.07 mV, so at ss_m40 the
    measurement rejected the staircase as uneven. The levels are now taken at the source, ahead
    of the 200 Ohm.
13. **Offset over budget.** With the loads at 20/0.8 and the latch at 2/0.3 (NMOS) and 2.1/0.35
    (PMOS), the offset sigma was 4.61 mV at tt and 4.93 mV at ff_125, close to the limit of 5 mV.
    The loads are now 30/0.8 and the latch 3/0.3 and 3.2/0.35, which keeps M11 about four times
    M5 in w/l. The sizing script's budget fell from 4.20 to 3.72 mV, and the CI run of
    2026-12-23 measured 4.26 mV at tt and 4.49 mV at ff_125.

Open items
----------

The rows that are not met yet are listed in signoff/pending with their reasons. The offset sigma
meets its limit but not the plan's budget of 3.5 mV. The sizing script splits it into the pair
(1.74 mV), the loads (2.75 mV) and the latch through the gain (2.07 mV), worst over corners, so
the loads need more area still. More area from a longer device lowers a1 at ss_m40, where M1
keeps 0.25 V of margin at the highest tap, and R1/R2 must then be retuned for the gain.

The clock block's clk to clkb skew is 35 to 42 ps against the plan's budget of 20 ps. clkb rises
early at the falling edge, when the header turns off after the decision, so it costs nothing that
a bench can see. It is printed by the clock bench (``skew_ps``).

The kit's standard-cell netlists give their transistors no junction areas. The encoder, the clock
block's three delay cells and its two small inverters are therefore simulated without drain and
source junctions. Every transistor of our own has them.
