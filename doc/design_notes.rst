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
     - pfet_01v8_lvt 60/1.6 with their gates on a common node ``cm``, and a res_high_po resistor
       (R1/R2, 0.69/11.8, about 6.1 kOhm) from each of a1/a2 to ``cm``
     - A plain diode load gave a differential gain of only 0.9 in SKY130 (note 1), which leaves the
       latch offset unattenuated. The loads are still never switched, which is the point of the
       paper's equations (2) and (3). They are diodes for the common mode, and R1/R2 set the
       differential gain while bounding the swing of a cut-off side (notes 14 and 15).
   * - Latch M3 to M6
     - Powered only while clk is high, through a footer M19 (clk) and a standard-threshold header
       M20 (clkb), both 4/0.15
     - The paper balances M3/M4 against M5/M6 so that the equalised latch settles at the level of
       a1/a2. In SKY130 that level moves from 0.9 V (ss_m40) to 1.5 V (ff_125), and no fixed sizing
       tracks it. An unpowered latch has no level of its own during tracking.
   * - Equaliser M7
     - Complementary (M7N 3/0.15, M7P 1.5/0.35), driven by its own pulses ``equalise`` and
       ``equaliseb`` after clk falls, not by clkb, and helped by ME1/ME2, transmission gates from
       outp/outn to ``cm``
     - The latch nodes start each tracking phase at the load's own common mode, so reconnection moves
       a1/a2 only by the signal. M7 is off before conn falls, so it can never erase the held sample.
   * - Switches M9/M10 and dummies M15/M16
     - Complementary nfet_01v8_lvt 2.52/0.15 and pfet_01v8_lvt 2.52/0.35, closed on the delayed
       phase conn/connb; dummies of half width at the same length on the opposite phase
     - A single NMOS hardly conducts at the reset level at tt and ff_125, and a single PMOS is weak
       at ss_m40. The width follows the drawn latch node's wiring (note 19), and the dummies keep
       equation (4) of the paper.
   * - Neutralisation M17/M18
     - nfet_01v8 24/0.25 (M1's geometry), gate on one input and source and drain on the other
       side's source node
     - See the section below.
   * - a1/a2 capacitors MC1/MC2
     - nfet_01v8 3/2 MOS capacitors, about 45 fF each
     - The latch's charge at reconnection then moves a1/a2 less.
   * - Tail M8
     - nfet_01v8 18.4/1, 46 uA, mirrored from a 10 uA bench current
     - Long for matching, and wide enough to stay saturated under the M13/M1 stack at the lowest
       tap (note 9). Trimmed from 50 uA for the power row once a1 was lighter (note 46).
   * - Tap decoupling
     - Six nfet_01v8_lvt 21.6/4.5 MOS capacitors (about 4.4 pF) on the slice's tap
     - The tap is a DC node, so a capacitor there divides the kick that the comparator sends into
       the ladder (note 10) and holds the tap still against a 90 MHz input (note 16).
   * - Input pair M1/M2 and M13/M14
     - nfet_01v8 24/0.25 each, in place of the paper's 0.18 um sizes
     - Offset sets the area (about 6 um2 for a pair sigma near 2.5 mV), and a short, wide device
       runs near weak inversion, where it gives the most gain for the a1/a2 swing that the top of
       the input range allows (note 14).
   * - Output stage
     - A clocked SR latch after the comparator (habcom_srlatch), which takes a decision only while
       clk is high and holds it through reset
     - The paper reads the latch directly. Here the encoder registers on the next edge, and a latch
       that followed the comparator during tracking would flip with a fast input (design review,
       R1).
   * - Clock
     - Six phases from one clock block: clk and clkb for the latch, conn and connb for the
       switches, equalise and equaliseb for the equaliser
     - The order of the phases is what keeps the sample (conn falls before the latch is powered)
       and the kick low (the switches reconnect an equalised latch), so each is decoded and
       checked at every corner (clock rows).

The source-coupled pair M13/M14 under the input pair and the clock-independent loads are kept as
the paper has them. The input pair and M13/M14 are nfet_01v8 24/0.25: short and wide, so that the
pair runs close to weak inversion, where it gives the most gain for the a1/a2 swing that the top of
the input range allows (note 14).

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

The sweep was run on the first circuit, with M1 at 10/0.5. When the input pair became 24/0.25
(note 14), M17/M18 followed it at the full width and the sweep was not repeated. On the second
drawn slice they went down to three quarters of M1's width, 18/0.25, to bring the input
capacitance down (note 25).

Converter model
---------------

The model (model/habcom_adc_model.sv) is a real-number SystemVerilog module with the converter's
pins. It steps every 10 ps and follows the signal through the same parts as the transistors:

- VIN reaches the gates through the source resistance and the input capacitance of fifteen
  slices plus the wire, so its pole is R (15 Cslice + Cwire).
- Each tap k moves by its own shift from the ladder, (Ct + Cc) d(shift)/dt = (shift[k-1] -
  2 shift[k] + shift[k+1]) / Ru + Cc dVIN/dt, with both ends held by VREFN and VREFP.
- Each preamplifier is one pole driven through a tanh limit,
  tau dy/dt = A tanh(g (VIN - trip - shift) / A) - y, with tau_track while the switches are
  closed and tau_open while they are open. When the switches close, y drops to ``share`` of
  itself as the equalised latch joins it.
- The latch nodes follow y with tau_latch while the switches are closed and start from zero,
  because the latch has just been equalised. When conn falls the latch keeps its own difference
  x, and it resolves in t0 + tau_r ln(1 mV / abs(x / g)). A decision that would not resolve while
  clk is high leaves the old bit, as the SR latch does.
- The thermometer lines feed the encoder's own RTL (rtl/habcom_encoder.sv), clocked by CLK
  delayed by the clock chain, so D follows one cycle after the sampling edge.

Every parameter comes from two block runs on the extracted slice at the run's corner, through
signoff's models and netlist (benches/model_blocks.py):

- A trip-point deck puts fifteen slices on the ladder, as in the converter, each with its own
  input on a staircase. A pass of 6 mV steps brackets every trip point and a pass of 1 mV steps
  reads it by code density (note 34), so ``trip`` holds the ladder's error and the slice's offset
  together, under the run's mismatch sample.
- A dynamics deck drives slices at taps 4, 8 and 12 with a full-scale 88.9 MHz sine through
  1 kOhm, fifteen thirds of the converter's 200 Ohm, so that VIN's pole is the converter's. Each
  tap hangs from its own source through the ladder's 1.6 kOhm at its middle, with the unit's far
  end one LSB below. The tap's mean gives Ru, and its tone against VIN's gives Ct and Cc. The
  current through the 1 kOhm gives the input capacitance. a2 - a1 and the latch nodes give g, A,
  the poles, ``share`` and tau_latch by least squares over nine clock cycles, weighted towards the
  zero crossings, where decisions are taken, and the phases give the delays from the CLK pin to
  conn and to clk.
- The trip-point deck's run ends with a third pass, in which slice 8 steps through overdrives of
  40, 12, 4, 1.2, 0.5 and 0.3 mV about its own trip point from the second pass, alternating in
  sign, for t0 and tau_r (note 47), while the other slices are held 64 mV from their taps. The run
  keeps its mismatch draw through ``alterparam`` and ``reset``, so the overdrive is the one that
  this sample's slice sees. Under a mismatch sample the model bench runs the same deck once more
  with nominal devices, and fails where the sample's tau_r lies outside a factor of 1.5 of the
  nominal one (note 49).

The fitted values of slices 4, 8 and 12 are interpolated in the tap index for the other slices.
Every run prints each parameter (``parameter NAME = VALUE`` in its log) and nothing is written
to a cache. The model bench (benches/model.py) fits under each mismatch sample and runs 4096
samples of a 90.19 MHz sine (1847 periods, a prime, so every sample has its own phase), read by a
sine fit at the known frequency. The ramp bench (benches/ramp.py) fits once from nominal block runs
and runs the model over the transistor ramp's own staircase and over the same 15 samples of the
88.9 MHz sine as the transistors, whose record it also runs (benches/sine_taps.py). The model runs in
Verilator: ``make model-binary`` builds the record bench once (about 11 s), with the digests of its
sources, which every run checks before it uses the binary, and the 4096 samples take 2 s. Icarus
needed 5 minutes for the same record, so Icarus runs only the encoder's bench and reset test
around the model.

From the CI run of 2026-12-25 on commit 7038ceb, two mismatch samples at each corner:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_m40
     - ff_125
   * - Model ENOB at 90.19 MHz, mismatch (bits)
     - 3.77 and 3.69
     - 3.73 and 3.64
     - 3.81 and 3.70
   * - Ideal 4-bit quantiser on the same samples (bits)
     - 3.96
     - 3.96
     - 3.96
   * - Latch resolution tau, the two samples (ps)
     - 32.8 and 32.5
     - 43.7 and 50.3
     - 31.6 and 31.6
   * - Latch resolution tau with nominal devices (ps), the ramp's fit and the model bench's reference
     - 30.9
     - 49.2
     - 32.0
   * - t0, the two samples and nominal (ps)
     - 819, 814; 816
     - 1188, 1210; 1210
     - 702, 696; 700
   * - Model ENOB with the bias fault (bits)
     - 2.91 and 2.88
     - 2.87 and 2.45
     - 3.10 and 3.05

In the same run the model, fitted from nominal block runs, held every transition level of the
transistor ramp within 0.100, 0.100 and 0.033 LSB at tt, ss_m40 and ff_125. Over the 15 samples of
the 88.9 MHz sine its codes differed from the transistors' by one code at 5, 3 and 4 samples and
never by more. Where they differ, the model reads one code nearer the middle at a sample close to
either end of the range (0 for 1, 12 for 13), so its limit A is a little low there. The
datasheet has every figure.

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

14. **M1 in triode at the top of the range.** With the tap at 1.1625 V and VIN stepping to
    1.4625 V, the kickback bench read 8.44 mV at the input at ss_m40. With the whole tail in one
    side, a1 fell to 0.63 V (cm is only 0.92 V there) while M1's source sat at 0.56 V. An lvt M1
    made it worse (13 mV), because a1 is set by the loads and R1/R2, not by M1. R1/R2 at half
    their value gave 0.70 mV but an offset sigma of 6.47 mV at ff_125. The fix keeps the swing
    small and buys the gain back from gm/I: R1/R2 at about 6.1 kOhm, and the input devices, M13/M14
    and M17/M18 at 24/0.25. The kickback bench then read at most 2.3 mV at ss_m40 on the schematic
    (``signoff sim`` runs of 2026-12-24), and the sizing script prints M1's margin with the whole
    tail in one side at VIN 1.5 V.
15. **Offset without margin.** The first circuit read 4.49 mV at ff_125. With the gain lower
    (note 14), the latch became the largest term: doubling M3 to M6 took ff_125 from 4.44 to
    3.52 mV but raised the input kick at ss_m40 to 3.8 mV and stopped the SR latch at ss_m40.
    The latch is now 1.5 times the first cut, MC1/MC2 grew with it, and the loads are 60/1.6 (four
    times the area at the same w/l). On the schematic the offset sigma read 2.95 mV at tt,
    2.70 mV at ss_m40 and 3.40 mV at ff_125 (30 samples, lowest tap).
16. **The ladder moved at 90 MHz.** The ``sine_taps`` bench read 24.9 mV of tap movement at tt with
    320 fF a tap. A sweep of the tap capacitor gave 8.1 mV at 1.5 pF, 4.2 mV at 3 pF and 3.1 mV at
    4.1 pF, so each slice now carries six 18/5.4 lvt MOS capacitors, about 4.4 pF, and the bench
    reads 3.05 mV at tt on the schematic. Halving the ladder unit instead would have cost 0.34 mW
    and helped far less, because the tap capacitor sets the movement once it dominates.
17. **No recovery from overrange at ss, 125 C.** At that crossing the first circuit kept its old
    decision after VIN came back from 0.5 V or 1.8 V to 5 mV beside the tap. M7 alone, an NMOS
    with about 0.6 V of gate drive there, left 0.1 V of the last decision on the latch when conn
    closed. M7 is now complementary, and equaliseb has its own driver, because the first
    equaliseb (a NAND with a 2.6 um pull-down) never went below 0.7 V at that crossing.
18. **The tap's settling read as kickback.** With 4.4 pF behind the kickback bench's 8 kOhm, the
    300 mV step settles with a 35 ns time constant, and the tap read 1.5 mV at every corner in
    the old window. The kickback and idle benches now run to 245 ns and read the last 40 ns.
19. **The drawn slice's wiring.** The first extraction put about 40 fF of wiring on each latch node
    and 32 to 50 fF on each clock phase a slice, against about 15 fF of devices on the latch
    node. At ss_m40 the latch then ended tracking 10 mV short of a1/a2 and the comparator held
    one decision, and with the bench's clock loads still at the schematic's estimate, slow
    equalise and conn edges gave a systematic offset of 9.5 mV at tt. The slice benches' loads
    now include the extracted wiring of the other fourteen slices, every phase driver of the
    clock block is about 3.5 times its first width, the switches are 2.52 um, ME1/ME2 1.68 um,
    and the SR latch is twice its first width with its NOR stacks twice that again.

20. **Power over its row with the drawn wiring.** The CI run of 2026-12-24 read 7.38 mW at tt on
    the converter with fifteen extracted slices, against 3.20 mW on the schematic. The clock
    phases carry about 5 pF of gate and wiring in all, and their drivers are now about 3.5 times
    their first widths. Shorter phase tracks in the next layout are the fix.

21. **The tap movement refused its own input.** At ff_125 on the extracted converter, VIN carried
    6 mV of the comparators' kick, and the tap measurement rejected it as not a clean sine. The
    post now takes the sine at the source, ahead of the 200 Ohm. On the saved waveforms of the CI
    run of 2026-12-24 that reads 3.21, 3.12 and 3.34 mV at tt, ss_m40 and ff_125.
22. **The clock fault stopped applying.** Its patch named the decode gates at their first widths,
    so after the clock drivers grew it no longer applied, and the CI run of 2026-12-24 counted it
    as an error. It was regenerated against the present clock block and fails clock_conn_lead at
    ss_m40 (-276 ps).

23. **The second layout.** The first drawn slice gave each switch row its own gate channel, drew M7
    as one device (so outp and outn tracks were not mirror images and both were stretched to
    their union), and put the whole SR latch on one side, so each latch node ran through four
    channels, about 77 um of track. The second layout draws the PMOS switch row upside down, so
    that both rows' gates share one channel and each phase needs one track; a rule orders that
    channel's tracks so that no stub from below crosses a stub of another net from above, and
    the PMOS row's dummies and switches swap places so that each gate meets a gate of its own
    phase. M7 is drawn as two equal parts in one orientation, the SR latch's set half goes right
    of the core and its reset half left, R1/R2 are one staggered pair, the loads have 7.5 um
    fingers, and the port columns stand 0.8 um apart (1.6 um beside VIN). Extraction
    (``signoff extract``, 2026-12-24) gives 29 and 30 fF of wiring on outp and outn (42 and 44
    before) and 25 to 33 fF on each clock phase (32 to 50 before); the slice is 78.6 by 91.0 um.
    The slice benches' clock loads were recomputed from this extraction.
24. **Charge exchanged at reconnection.** On the second layout the kickback bench still read
    3.6 mV at ff_125. The waveforms showed the largest kick when conn closes, not during the
    equalisation: the latch nodes sit at ``cm`` while a1 and a2 are 250 mV apart, so closing
    M9/M10 moves a1 by about 60 mV within a hundred picoseconds, and M1's gate-drain capacitance
    carries that into VIN. At ff_125 the latch nodes sit near 1.45 V, where the PMOS halves do
    the reconnection, so connb now falls through a pull-down a third of the others' width, which
    spreads the exchange over a few hundred picoseconds: 2.62 mV at ff_125. A slow conn rise as
    well (pull-up at a third or a sixth) cost the overrange bench two decisions at ss_m40 and the
    highest tap, where the NMOS halves carry the reconnection and tracking is short, so conn keeps
    its fast rise. Switches of 1.68 um gave 3.55 mV at ff_125 with fast edges, and with the slow
    edges again missed overrange at ss_m40, so they stay at 2.52 um.
25. **Input capacitance.** The second layout's VIN track and column carry 22.7 fF (29 fF before),
    and the input_cap bench read 113 to 120 fF. With M17/M18 at three quarters of M1's width it
    reads 108.5, 111.9 and 105.8 fF at tt, ss_m40 and ff_125, and the input kick at ff_125 rises
    to 2.88 mV. Moving VIN's column next to the core, which shortens its track by 13 um, gave the
    same 22.7 fF (it then has a vss column on both sides) and was not kept. Narrower M17/M18 would
    put the input kick at ff_125 at about 3 mV, so the row stays listed at ss_m40.
26. **Power.** Ten cycles of the converter at tt with fifteen extracted slices (a short trial
    deck, not committed) drew 2.06 mW from VDDA, 4.17 mW from VDDD and 0.34 mW from the ladder,
    6.57 mW in all (7.38 mW in the CI run on the first layout; the CI run of 2026-12-24 on commit
    613b4cf read 6.66 mW from the ramp bench, and the one on commit 494544d 6.65 mW). VDDD is
    nearly all the six clock
    phases: about 280 fF a slice and phase cycle (gates and wiring) across fifteen slices is
    about 4.3 pF, or 2.8 mW at 1.8 V and 200 MHz, and the drivers' own capacitance adds most of
    the rest. Drivers at three quarters of their width saved only 0.23 mW and left the
    equaliser's start 197 ps after clk at ss_m40 (row clock_release, at most 200 ps), so they were
    not kept. With VDDA and the ladder at 2.4 mW, the 4 mW row leaves VDDD 1.6 mW, while the
    phases' gate capacitance alone (about 1.7 pF) and the shortest wiring that crosses a slice
    this tall (about 20 fF a phase, 1.8 pF in all) already cost 2.3 mW. The row is out of reach
    without fewer phases crossing the slices or a smaller tail current, and stays listed.
    A third attempt took the clkb driver's pull-up from 168 to 56 um and its pre-driver's pull-down
    from 31.2 to 10.4 um, since only clkb's fall (the latch's header turning on) is timed. On a
    62 ns trial copy of the ramp deck at tt (not committed; average from 21.5 to 61.5 ns,
    ``signoff sim`` of 2026-12-24) it drew 6.43 mW against 6.59 mW, and the clock rows stayed met
    at tt, ss_m40 and ss, 1.71 V, 125 C; but with the header on for longer into the equalisation the
    kickback bench read 3.08 mV at ff_125 and 2.90 mV at ss_m40 (2.85 and 2.81 mV before), so it
    was not kept. The three attempts and the estimate above leave the row out of reach in this
    architecture.

27. **The equaliser started late at ss, 1.71 V, 125 C.** The first crossings pass read
    equalise_start 207.7 ps there (row clock_release, at most 200 ps): equaliseb's fall, 127 ps
    behind equalise's rise, is the later half. Its pull-down is now twice as wide, and the clock
    bench reads 169.5 ps at that crossing and 96, 106 and 71 ps at ss_m40, tt and ff_125.
    The kickback bench was not run again after this change before the whole CI run, which read
    3.01 mV at ff_125 and the highest tap (2.88 mV before). The cause of the rise has not been
    analysed yet: the earlier, harder equaliser start is the only change between the two figures.
    The row is listed in signoff/pending.
28. **Where the latch's reset charge comes from.** After a decision the latch nodes sit at 0 and
    VDD; M7 shorts them to mid-supply and ME1/ME2 lift them to cm, 1.5 V at ff_125 and 0.9 V at
    ss_m40. The charge for that lift, about 50 fC a slice at ff_125, comes out of cm: through
    ME1/ME2 at the equaliser's start, or through M9/M10 at reconnection if the latch is still short
    of cm then. On the kickback bench at ff_125 the peak came 150 ps after equalise rose, with the
    a1/a2 common mode 26 mV down, and equaliseb's faster fall (note 27) made that draw sharper. A
    scan of ME1P/ME2P's width (``signoff sim`` of the kickback bench on the slice drawn and
    extracted at each width, 2026-12-24, worst of the four points) read 2.85, 2.76 and 2.64 mV at
    ff_125 for 1.4, 1.26 and 1.05 um, and 2.81, 2.89 and 3.04 mV at ss_m40, where a latch left
    short of cm exchanges charge with a1/a2 at reconnection. At 1.68 um the CI run on commit
    613b4cf read 3.01 mV at ff_125, and the 1.4 um extraction with the width edited back to 1.68 um
    read 2.66 mV at ss_m40 (worst point only); at 1.05 um the overrange bench also made one
    wrong decision at ss_m40 and the highest tap. At 1.4 um the worst corner reads 2.85 mV, tt
    2.10 mV, and the overrange bench is met at tt, ss_m40 and ff_125; the CI run of 2026-12-24 on
    commit 494544d read the same, and 2.81 mV at ff_125 in the drawn slice's own configuration.
    The margin stays thin, since the lift's charge still comes from cm: a reference for the
    equaliser that does not load the preamplifier (a replica of the loads' level, buffered once for
    the fifteen slices) would remove it, at the cost of a new net across every slice, and is not
    built.

29. **The README's main command stopped in a fresh clone.** Only ``.ci/run`` drew the slice, so
    ``make ramp`` and every slice bench target failed at once with no GDS to extract. ``make
    slice`` now draws the slice, extracts it and merges its fingers (see CI time below), and every
    target that simulates the slice or the converter depends on it. Our first version of that
    step failed in a fresh clone too. ``signoff extract`` read the configuration's new
    ``extracted`` key and refused to extract, because the merged netlist that the key names did
    not exist yet. The key now comes from the entry ``slice_netlist`` of the slice
    configuration's ``[vars]``, which ``make slice`` empties for the extraction. In a fresh clone
    (2026-12-25, empty HOME) ``make ramp`` drew, extracted and merged the slice and printed its
    rows at tt in 19.4 CPU-minutes on one core. It exits with an error while the power row is
    missed and the model's agreement row has no figure. ``make test`` passed.

30. **Icarus was too slow for the model's record.** The first model ran the 4096-sample record in
    Icarus in 5 minutes 20 s, about 150 us of CPU for each 10 ps step of fifteen comparators and the
    ladder. Verilator runs the same record in 2 s after an 11 s build, and its codes matched
    Icarus's on 256 samples. Verilator 5 drops the delay of a continuous assignment and waits on an
    intra-assignment delay as if it were a blocking one, so the model keeps no delays of that kind:
    the decision times and the slice clock are events that its own step loop fires.
31. **The delay slice did not flip under mismatch.** The first dynamics deck fitted the latch's
    delay from overdrives of 5, 1 and 0.2 mV about the tap, and under a mismatch sample at tt the
    slice kept its decision at -1 mV. The overdrives now run from 40 down to 1.2 mV, cycles whose
    decision repeats are skipped, and the overdrive of each cycle is the slice's own preamplifier
    output at the sampling instant over its gain, which includes its offset.
32. **The record was two samples late.** The record bench released reset in the same initial block
    as its sampling loop, so the loop began two edges late. The ramp would have read every
    transition 5 mV high. sine_taps found it: the model's codes matched the transistors' shifted by
    two samples. The reset now has its own initial block.
33. **The model lagged the transistors by about 0.2 ns.** With the preamplifier alone sampled when
    conn falls, the model's codes over the 88.9 MHz sine matched an ideal quantiser of 0.9 of the
    input delayed by 1.35 to 1.4 ns behind the slice clock, against 1.55 ns for the transistors, and
    7 of 15 samples read one code off. The latch nodes follow a2 - a1 through the switches with a
    time constant of 0.42 to 0.63 ns from zero after equalising, and that is what the latch keeps.
    With the latch stage the model's codes matched at 11 of 15 samples and its delay read 1.6 to
    1.65 ns.
34. **The trip search.** The trip-point deck first searched -16 to +16 mV, as the offset bench does,
    and failed on a planted bias fault that cut the tails' current to a fifth (one slice outside the
    range, note 35). It would also fail on a sample beyond 4.5 sigma, so it now searches -24 to +24
    mV in 6 mV steps, and each slice must decide low at -24 mV and high at +24 mV, which checks its
    polarity. The comparator's hysteresis depends on the step that it comes from: on one mismatch
    sample at ss_m40 a slice read low at +6 mV on the 6 mV staircase and high at +5.1 mV on the 1 mV
    one, so its second pass never switched. A slice whose second pass does not switch now has its
    window moved by 6 mV, and the second pass runs once more. The second pass runs at a 100 ps step,
    because the model only needs the trip points within a small part of an LSB (at tt all fifteen
    read within 2 uV of a 50 ps pass, in 67 s against 92 s). Both passes read their first decision
    at the second clock edge, 6.5 ns, rather than the third. On a mismatch sample at ss_m40 every
    level and decision of the fifteen slices was the same, and the deck ran in 81 s against 89 s.
    The offset bench keeps its own search, because its 30-sample sigma is a row.
35. **A planted bias fault that broke the comparator.** The first circuit fault copied the tail's
    width into the bias diode, so every tail ran at 10 uA. The comparators then decided against
    their input (the trip search read falling decisions on a rising input), so the model could not
    be fitted and the row failed without a figure. The fault is now the diode at twice its width, 25
    uA a tail. With half the tail current several comparators toggle from one cycle to the next over
    a few millivolts about their trip points. The first trip search refused such a record, so in
    signoff's fault run of 2026-12-25 on commit ac98ff7 three of the six runs stopped and the fault
    was not counted as caught (no run went from pass to fail). The search now takes the trip point
    by code density and checks the polarity at the ends of its first pass (note 34). In the CI run
    on commit 05f08df every run was measured and the model's ENOB fell to 3.42 and 3.39 bits at tt,
    3.30 and 3.24 at ss_m40, and 3.51 and 3.52 at ff_125.
36. **The flow's setup slack with the pin's clock.** With the thermometer lines' input delay of half
    a period, the clock chain and the SR latch (3.783 ns) counted against the encoder's own clock,
    the flow read -0.41 ns of setup slack. The encoder's clk is the clock chain's output, so it lags
    the CLK pin by the same chain. The SDC now times the lines from a virtual clock at the pin and
    gives the encoder's clock the chain as source latency, and setup reads +0.27 ns. Without input
    port buffers the slack had already risen by 0.22 ns; the flow's other repairs (footprint
    matching off, a sparser floorplan) gained nothing.
37. **Yosys's write_spice does not give the encoder's subcircuit.** We tried it after the same
    synthesis, on the same mapped netlist, against scripts/encoder_spice.py's output. The cells,
    their order and the nets matched one for one, but write_spice writes no subcircuit wrapper with
    ``-top`` (and Verilog port order without the supplies otherwise), gives the kit cells no power
    pins, because cells read from Liberty have none, and orders their pins as Liberty does (dfrtp as
    CLK D Q RESET_B against the kit's CLK D RESET_B VGND VNB VPB VPWR Q). Reading the kit's Verilog
    models with power pins instead leaves those pins unconnected. The hand-written converter
    therefore stays.
38. **The code steps back once at every transition.** In the ramp of the CI run of 2026-12-25 on
    commit 05f08df at tt, each of the fifteen transitions reads k, k - 1, k before the code stays at
    k, and the trip-point deck shows the same memory under mismatch: within a few millivolts of its
    trip point a slice decides against its previous decision from one cycle to the next (note 35).
    The transition levels and the DNL count the samples below each code, so they are not moved, and
    the model, which has no such memory, still agrees with the levels. With a 90 MHz input
    successive samples lie far apart, so a comparator seldom decides near its trip point twice in a
    row, but no figure shows yet what the memory costs there. It is a residue of the previous
    decision in the latch or the preamplifier, which the slice's next revision should look at, and
    no row catches it yet. On the slice drawn side by side (CI run on commit 8ff658b) the ramp
    shows no step back at tt and ss_m40, and one at each transition at ff_125.
39. **The top level counted the slices' wiring twice.** The converter netlist put 90 fF on VIN,
    vbn and each of the six clock phases for the metal that runs along the stack, an estimate from
    before the slice was drawn. The drawn slices abut, and each one's port columns run its whole
    height, so the extracted slices already carry that metal. The top level now adds only each
    net's lead from its block or pin to the first slice, about 100 um of metal 2 or 12 fF. This
    takes about 0.47 pF off the clock phases and 78 fF off VIN. The model's block runs take the
    same leads. In the CI runs on commits 05f08df and 01edbc8 the ramp's power at tt fell from
    6.65 to 6.34 mW, the model's input capacitance from 1.52 to 1.44 pF, and its ENOB rose by 0.01
    to 0.02 bits; every other row read the same to three digits.
40. **Clock phases decoded in each slice, not landed.** We tried the revision in which only the
    early clock crosses the slices and each slice decodes conn, connb, the header and footer
    (``latch``, ``latchb``) and both equaliser phases from it, with a reconnect delay of its own
    (a long NMOS that slowly discharges a node once the header is off). The order holds by
    construction: conn falls first, connb follows from conn, the header's NAND waits for connb,
    the footer follows the header, and on the falling edge the equaliser's gates wait for the
    footer. It was built on a trial branch of this repository, which is not landed (commits
    afbdf54 and 5c62cb3), with a bench of the whole converter that reads the phases inside the
    nearest and the farthest slice. All figures below are from ``signoff sim`` runs of 2026-12-25
    on the extracted slice of that branch.

    - Gates placed beside the SR latch, where the layout script puts devices that it has no row
      for: each local phase carried 24 to 35 fF of wiring. The converter at tt drew 3.68 mW from
      VDDD and 2.55 mW from VDDA, and with the first gate sizes the switches closed only 30 ps
      before the next sample.
    - Gates in two rows of their own above the loads: 18 to 30 fF a phase. With the first sizes
      the converter drew 3.09 mW from VDDD (5.53 mW in all), but the equaliser started 395 ps
      after the footer and the latch was powered 465 ps after clk. Sized for that wiring, the
      equaliser started 206 ps after the footer at ss_m40 (row clock_release, at most 200 ps) and
      the delay bench read 1.61 ns at ss_m40 (row delay, at most 1.6 ns) with the header and
      footer at half width. At full width the converter drew 4.06 mW from VDDD and 2.12 mW from
      VDDA at tt (6.52 mW in all, against 6.57 mW for the same ten cycles of the landed circuit,
      note 26), and the equaliser still started 215 ps after the footer at ss_m40.
    - Gates in the middle of the switch rows, between M7's halves: the rows grew to 95 um, the
      latch nodes' wiring doubled to 54 fF, and the phases still carried 22 to 37 fF. Gates in two
      rows between the switches and the loads: 17 to 28 fF a phase, and a1/a2 grew to 60 fF.
      Neither was simulated.

    Each local phase still reaches across the core to both halves of its switch pair and up or
    down a column to its gate, so the wiring is what six crossing phases had, and the gates that
    drive it in every slice cost what the one shared driver saved. The plan's budget of 25 fF a
    slice for the local gates needs them beside the devices that they drive, with a few
    femtofarads of wiring a phase, which the row-based layout script cannot place. The four
    decode stages before the latch is powered also cost 0.25 to 0.33 ns of the delay row's margin.
    So the landed circuit keeps its six crossing phases, and power stays listed (power budget
    below).
41. **Standard-threshold PMOS in the clock block.** The block's drivers use pfet_01v8_hvt, whose
    drive needs wide devices. With pfet_01v8 at 0.7 of each hvt width, and connb's and equaliseb's
    pull-downs at 0.9 and 0.85 of theirs so that those falls stay no faster at ff_125 (294 and
    60 ps, against 276 and 56 ps), the clock bench drew 3.84 mW from VDDD at tt instead of
    4.07 mW. But the other edges and their order moved by a few tens of picoseconds, and the
    kickback bench read 2.94 mV at ff_125 on the highest tap (2.85 mV before), 2.88 mV at ff_125
    with the tap at 1.2375 V (2.79 mV) and 2.88 mV at ss_m40 with the tap at 1.1625 V (2.82 mV),
    while the delay at ss_m40 read 1.18 ns. Slower pre-drivers that kept the phases' order put
    the equaliser's start 19 ps after the header at ss_m40, near the row's minimum of 0 ps. For
    0.23 mW of a 2.6 mW shortfall this spends most of the input kick's margin, so it was not
    kept (``signoff sim`` runs of 2026-12-25, not committed).

42. **The slice drawn side by side.** The first two layouts stacked the slices along the ladder, so
    every port ran up the slice as a met3 column and each phase carried 25 to 33 fF a slice. The
    third layout (layout/habcom_slice.py) places the slices side by side at a pitch of 44.4 um.
    Every port except q and the ladder's two ends is a track that runs the whole width of the
    slice, so that neighbours join by abutment. The rows are, from the bottom: the tap capacitors
    (now 21.6/4.5, the same area as 18/5.4 in a row that fits the pitch) with the ladder unit
    beside them, the input group in its guard ring with the tail's halves outside it, R1/R2 with
    MC1/MC2, the NMOS switch row, the PMOS switch row upside down, and the loads. Each row shares
    the channel on its lower side with the row beneath, so the input pair's drains meet R1/R2 and
    MC1/MC2, and both switch rows' gates meet in one band. The six phases cross that band on metal
    4, 0.5 um wide (4.3 Ohm a slice), in the order equalise, clk, connb, conn, clkb, equaliseb,
    with vss between equalise and clk, between connb and conn and between clkb and equaliseb.
    VIN runs on metal 4 (1.2 um) in the channel between the tap capacitors and the input group,
    where the ladder's ends share one level, and q leaves at the top edge. The layout script also draws the row of
    fifteen slices (build/layout/habcom_slice_row.gds), which the slice's configuration lists, so
    that DRC and LVS see the seams. Both pass.

    The redraw took each phase from 25 to 33 fF of wiring a slice to 8.6 to 15.0 fF, but it misses
    the wiring limits of the plan (extraction of 2026-12-25):

    .. list-table::
       :header-rows: 1

       * - Net
         - Limit (fF)
         - Second layout (fF)
         - Third layout (fF)
       * - clk, equalise, equaliseb
         - 8
         - 26.8, 25.1, 28.9
         - 8.6, 8.6, 9.3
       * - connb, conn, clkb
         - 8
         - 28.1, 28.7, 32.9
         - 12.2, 12.9, 15.0
       * - a1, a2
         - 20
         - 55.7, 55.4
         - 36.3, 38.2
       * - outn, outp
         - 15
         - 29.9, 28.9
         - 31.4, 32.1
       * - VIN
         - none
         - 22.7
         - 10.9

    A full-width phase track alone carries about 3.5 fF, mostly its fringe, and each gate stub
    that reaches it from a switch row adds 0.5 to 1 fF. conn, connb and clkb have gates in both
    rows, so their stubs cross the band, and clkb also reaches the SR latch's input stage at both
    sides. a1 and a2 spread across the core with the common-centroid input pair and the
    interdigitated loads, whose drain straps alone are about 54 um of met1 each, and they reach
    both switch rows across the band. Each latch node joins its drains in both rows, the
    cross-coupled gates of the other side, and the SR latch's input at one side, on three tracks
    and a column. The attempts, each read from ``signoff extract`` of 2026-12-25:

    - Phases on metal 4 0.5 to 0.8 um wide and 0.6 to 5 um apart: at 5 um clk read 8.2 fF but conn
      17.1 fF, because the stubs grow with the band; at 0.6 um the phases couple to each other
      instead. None put every phase under 8 fF.
    - Phases on metal 2: 0.3 um wide read about 0.4 fF lower a phase but 18.5 Ohm a slice; 1 um
      wide read 11 to 19 fF.
    - vss on metal 4 between complementary phases: conn to connb fell from 2.6 to 1.1 fF, but the
      switched capacitance by phase stayed at 125 fF a slice.
    - Latch nodes with a track on each side of the band, joined by their column, and the same for
      every net with gates in both rows: outp 32 to 34 fF, and the phases 1 to 2 fF higher.
    - Track levels ordered by the side their pins come from: outp 30.8 fF, but a1 and a2 37.7 and
      40.0 fF.
    - The SR latch's input stage in the core beside M3 to M6: no gain on any limit.

    The power row that these limits budget is met (note 46), so the limits stay listed in
    signoff/pending (slice-wiring) with these figures.
43. **The far slice.** The converter's netlist now carries VIN, the six phases and vbn through one
    series resistor a slice, the kit's metal resistor models at the drawn track's width and the
    slice pitch (metal 4: 4.3 Ohm a phase and 1.74 Ohm for VIN, metal 2: 9.8 Ohm for vbn, at tt).
    The clock bench runs the whole converter for one cycle and reads the phases at the first and
    the last slice, and each clock row takes the worse end. At tt the far slice's clk lags by
    6.0 ps and conn by 9.6 ps (``signoff sim`` of the clock bench, 2026-12-25). With conn's track
    doubled on a copy of the netlist, conn's lag went from 6.9 to 13.8 ps and the far slice's
    lead fell by 4 ps, which shows that the bench sees the far end.
44. **The clock block for the lighter loads.** Every stage was resized for the new loads, with
    pfet_01v8 at 0.7 of the hvt widths: at the same edges it drew about 80 uW less and started the
    equaliser 10 to 14 ps sooner at the slow corners. The equaliser is now decoded from the driven
    clk and clkb lines, equalise two stages after clkb and equaliseb two stages after clk, so it
    cannot be fully on before the header and footer are off at any corner. Its end comes about
    60 ps (equalise) and 140 ps (equaliseb) after conn closes: ended together with conn, the input
    kick at ff_125 read 3.29 mV on the earlier slice, because at ff_125 the PMOS half must hold the
    latch nodes while the switches close. connb's and equaliseb's falls at ff_125 are 295 and
    76 ps (276 and 56 ps before), and conn's rise at ss_m40 151 ps (159 ps before). clk and clkb
    now cross within 35 ps at both edges (92 to 168 ps before). The release, budgeted over the
    corners, the crossings, loads 30% above the estimate, the far slice and the drivers' flavour,
    runs from 63 to 182 ps against the row's 0 to 200 ps. It reads 75 ps at ff, 1.89 V, -40 C in
    make crossings (-7 ps on the old block) and 154 ps at ss_m40 on the clock bench. At tt the block draws 1.47 mW on
    lumped loads, of which its final drivers' own capacitance and crossing current with their
    pre-drivers take 0.36 mW (36% of the loads' switched power, against 35% in the plan) and the
    fixed chain 0.12 mW (0.1 mW in the plan).
45. **Ladder units of 400 Ohm, not 800.** With 800 Ohm units the overrange bench made one wrong
    decision at the highest tap at both ss_m40 and ff_125. The end tap then sees 750 Ohm, so the
    4.4 pF that holds it at 90 MHz recovers with a 3.3 ns time constant. 3.5 ns after VIN came
    back from 1.8 V the tap still sat 1.0 mV off at ss_m40, and the comparator, itself still
    recovering from the saturated swing, kept its decision with a2 - a1 at -6.6 mV.
    At the counted event the end tap's impedance decided it: 750 and 560 Ohm failed at ff_125,
    470 and 375 Ohm passed (``signoff sim`` of a copy of the overrange bench that also wrote the
    tap and a1/a2, 2026-12-25). The units are 400 Ohm, which takes 0.17 mW against 0.085 mW, and
    the tap movement row at 89 MHz read 2.98, 2.87 and 3.15 mV at tt, ss_m40 and ff_125 in the CI
    run on commit 8ff658b (3.75 mV limit). The benches' ladder impedances follow: 1.6 kOhm in the
    middle, 375 Ohm at an end tap.
46. **Power against the delay and the model's ENOB.** With the new slice and clock block and
    800 Ohm units, the first 60 ns of the ramp at tt drew 3.90 mW (VDDA 2.11, VDDD 1.71, ladder
    0.08 mW). The 400 Ohm ladder adds 0.085 mW. a1 now carries about 112 fF of wiring, MC1 and
    latch wiring against 131 fF, so the plan's next lever, a tail in step with a1's capacitance,
    allowed 42.5 uA. That read 3.81 mW over the whole ramp at tt, but the model's ENOB at ss_m40
    fell to 3.61 bits on its second mismatch sample (3.6 bits limit), the offset sigma at ff_125
    rose to 4.0 mV and the input kick at ff_125 to 2.89 mV. The tail is 46 uA: the model's ENOB at
    ss_m40 reads 3.64 bits, the kick at ff_125 2.76 mV and the offset sigma at ff_125 4.42 mV. The
    header and footer went from 9 to 4 um, with the header standard-threshold, which costs delay;
    at ss_m40 the delay read 1.39 ns with the new clock block. ML3 and ML7, which start the SR
    latch's slower path, at 1.68 um and its buffer's pull-down at 2.52 um took it to 1.31 ns,
    within the 1.35 ns that the plan keeps for the 90 MHz work.
47. **The latch's resolution fitted against its own trip point.** On the new slice the model bench
    failed at ss_m40 on its first mismatch sample: the latch fit gave a negative time constant
    (-41 ps). The fit took each cycle's overdrive as the preamplifier's output over its gain, which
    leaves out the latch's own offset. That sample's delay slice did not fall with a2 - a1 at
    -13 mV, and its falls were slow at every overdrive. The overdrive sweep now runs as a third
    pass of the trip-point deck on slice 8, about its own trip point from the second pass, from
    40 mV down to 0.3 mV on both sides. The dynamics deck no longer carries a delay slice. At
    ss_m40 the two samples then read tau 43.6 and 55.5 ps with 11 cycles fitted each (42.5 uA
    tail, ``signoff sim`` of the model bench, 2026-12-25), where the old fit had given 7.6 and
    95.5 ps on the previous circuit.
48. **M17/M18 back at M1's width.** The shorter VIN track left room for the neutralisation at full
    width: the input capacitance reads 106.7 fF at ss_m40 (110 fF row), and the input kick at
    ff_125 fell from 2.81 to 2.78 mV against 23 um.
49. **The latch's fit against the nominal one.** The model bench now also fits the latch with
    nominal devices at its corner, from the same trip-point deck on signoff's header with the kit's
    mismatch switched off, and fails with the reason where a sample's tau lies outside a factor of
    1.5 of it. Two findings came on the way (``signoff sim`` of the model bench at ss_m40 and tt,
    2026-12-25). First, in the resolve pass the other fourteen slices had stayed at the start of
    their own fine staircases, next to their trip points, so they too decided slowly at every
    edge. They are now held 64 mV from their taps, on the side that VIN near tap 8 puts them in the
    converter. At ss_m40 the second sample's tau moved from 55.2 to 50.3 ps and the first stayed at
    43.7 ps; the model's ENOB read the same 3.644 and 3.733 bits. Second, a cheaper reference, a
    trip deck with slice 8 alone and the other slices' phase and bias loads lumped, read 61.7 to
    63.9 ps with nominal devices at ss_m40 against 49.2 to 50.0 ps from the whole deck, and its t0
    was 46 ps longer. Separating vbn from the other slices in the whole deck (48.7 ps), giving the
    lone slice's tap a neighbouring unit (63.9 ps) or the ladder's own units on both sides
    (63.5 ps) did not close the gap, and the phases at slice 8 differed between the two decks by
    under 45 ps at every edge. We have not found the cause, so the reference runs the whole deck,
    about a minute of CPU in each model run and in each run under the bias fault. The tau ratios
    read 1.053 and 1.064 at tt (nominal 30.9 ps) and 0.888 and 1.024 at ss_m40 (nominal 49.2 ps),
    and under the bias fault at ss_m40 0.891 and 1.084, where the model's ENOB still fell to 2.45
    and 2.87 bits. The trip point that the overdrives are referred to is the midpoint of a 1 mV
    bracket, so the 0.3 and 0.5 mV points carry up to 0.5 mV of error; that is what is left of
    the spread between samples.
50. **The 89 MHz record could not run alone.** When the ramp bench took over the 89 MHz record,
    sine_taps.py kept importing the converter deck's helper from ramp.py, which now imported
    sine_taps.py: the ramp bench ran, but sine_taps alone and the new sine_record study stopped
    at the import (found on the first ``signoff sim`` of sine_record on a copy). The helper moved
    to benches/model_blocks.py, which every converter bench imports. ``make sine_taps``,
    ``make crossings`` and ``make sine-record`` ran after the fix; the last read every figure of
    its table below as before.

Attempts on the extracted slice's kickback
------------------------------------------

On the first drawn slice the 3 mV row was missed at ff_125. Each attempt below ran the kickback
bench on the extracted slice at ff_125, the worst corner, with ``signoff sim`` on 2026-12-24; the
first four are on the first layout, the rest on the second.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Attempt
     - Worst input kick at ff_125 (mV)
     - Other effect
   * - Switches M9/M10 at 0.84, 1.68 and 2.52 um (ME1/ME2 at 0.84 um)
     - 2.5, 4.2 and 5.2
     - At 0.84 and 1.68 um the comparator holds its decision at ss_m40
   * - ME1/ME2 at 0.84, 1.68 and 3.36 um (switches at 2.52 um)
     - 5.2, 4.3 and 4.2
     - None seen
   * - A vss shield between the outn and outp tracks
     - 4.7
     - outn and outp differ by 3.8 fF, so it was dropped
   * - A 1 pF MOS capacitor on ``cm``
     - 3.9
     - The slice doubles in width and the loop probe finds a third device on ``cm``
   * - The second layout (note 23), switches at 2.52 um
     - 3.6
     - Overrange at ss_m40 and the highest tap met again
   * - Second layout, switches at 1.68 um
     - 3.55
     - None seen
   * - Second layout, switches at 1.68 um, conn and connb both slow (pull-up and pull-down at a sixth)
     - 2.54
     - 2 wrong decisions in the overrange bench at ss_m40
   * - As above at a third
     - 2.91
     - 2 wrong decisions in the overrange bench at ss_m40
   * - Switches at 2.52 um, conn and connb both slow at a third
     - 2.66
     - 1 wrong decision in the overrange bench at ss_m40
   * - Switches at 2.52 um, connb slow at a third, conn fast (kept)
     - 2.62
     - None: tt 2.34 mV, ss_m40 1.98 mV
   * - As kept, M17/M18 at three quarters of M1's width (kept, note 25)
     - 2.88
     - tt 2.49 mV, ss_m40 2.14 mV; input capacitance 8 fF lower
   * - As kept, with equaliseb's pull-down doubled (note 27), converter configuration in the CI run
       of 2026-12-24 on commit 613b4cf
     - 3.01 (missed)
     - The drawn slice's own configuration passed its kickback row in the same run
   * - As above, ME1P/ME2P at 1.26 um, then 1.05 um (note 28)
     - 2.76, then 2.64
     - ss_m40 rises to 2.89, then 3.04 mV; at 1.05 um one wrong decision after overrange at ss_m40
   * - As above, ME1P/ME2P at 1.4 um (kept, note 28)
     - 2.85
     - tt 2.10 mV, ss_m40 2.81 mV; overrange met at tt, ss_m40 and ff_125

On the first layout the kick came from the latch nodes' wiring: equalising 40 fF on each node to
``cm`` disturbed the loads' gates, and the a1/a2 common mode moved by 40 to 50 mV at ff_125. The
second layout cut that wiring by a third, and the rest of the kick came from the charge exchanged
at reconnection (note 24). With the slow connb fall the row was met at every corner on the extracted
slice, but after equaliseb's pull-down was doubled (note 27) the CI run read 3.01 mV at ff_125 and
the highest tap. Narrower PMOS halves of ME1/ME2 (note 28) bring the worst corner to 2.85 mV.
The stretch goal of 1 mV at tt is not met: 2.10 mV in the CI run of 2026-12-24 on commit 494544d.
At tt and the highest tap that kick has three parts of about the same size: +2.0 mV as conn falls
and the switches open, -1.8 mV as the equaliser draws the latch's lift from ``cm``, and -1.7 mV at
reconnection. One attempt aimed at the goal alone: the half-width dummies M15/M16 at 0.84 and
1.68 um instead of 1.26 um (and the NMOS dummies alone at 1.68 um), with the widths edited in the
extracted netlist of that CI run and the kickback deck rerun at tt and the highest tap
(2026-12-24): 2.05, 2.21 and 2.23 mV, so the switches' own charge is not the part that can be
trimmed away. Each of the three parts is about twice the goal; note 28 names the change that would
take the equaliser's and the reconnection's parts away.

Crossings
---------

``make crossings`` of 2026-12-25 ran each block's shortest benches once on the final circuit (the
slice drawn side by side, 400 Ohm ladder units, a 46 uA tail and the resized clock block) at the
five crossings of the specification's ranges. ss_125 is ss at 1.71 V and 125 C, ff_m40 is ff at
1.89 V and -40 C, ff_125_low is ff at 1.71 V and 125 C, and the two tt crossings have typical
transistors with the passives high or low. Each figure is the worst over the points that its row
names, and the clock rows are the worse of the first and the last slice.

.. list-table:: Crossings, ``make crossings`` of 2026-12-25
   :header-rows: 1

   * - Row (limit)
     - ss_125
     - ff_m40
     - ff_125_low
     - tt, passives high
     - tt, passives low
   * - kickback_input, mV (3)
     - 1.80
     - 2.19
     - 2.21
     - 2.15
     - 1.79
   * - kickback_tap, mV (3)
     - 0.070
     - 0.079
     - 0.052
     - 0.077
     - 0.072
   * - delay, ns (1.6)
     - 1.15
     - 0.68
     - 0.89
     - 0.88
     - 0.91
   * - load_cm_stability, degrees (at least 45)
     - 63.3
     - 64.9
     - 67.8
     - 62.4
     - 66.1
   * - overrange_recovery, wrong decisions (0)
     - 2 (missed)
     - 0
     - 0
     - 0
     - 0
   * - clock_conn_lead, ps (at least 20)
     - 298
     - 160
     - 200
     - 222
     - 223
   * - clock_equalise, ns (at least 0.2)
     - 0.78
     - 0.44
     - 0.55
     - 0.57
     - 0.57
   * - clock_release, ps (0 to 200)
     - 136
     - 75
     - 108
     - 110
     - 112
   * - tap_movement, mV (3.75)
     - 3.08
     - 2.93
     - 3.15
     - 3.00
     - 2.96
   * - model_codes (1)
     - 1
     - 1
     - 1
     - 1
     - 1

The same command, run again on the same circuit after the model's latch fit changed (note 49)
and the 89 MHz record moved into the ramp bench in CI (sine_taps runs alone here, from
benches/studies.toml), read every figure of this table the same, in 22.8 CPU-minutes and 4.3
minutes on 8 cores. The equaliser's start at ff_m40, -7 ps on the previous clock block, now reads
75 ps, because the
equaliser is decoded from the driven clk and clkb lines (note 44). The overrange miss at ss_125 is
the same as on the previous circuits and stays listed in signoff/pending (overrange-ss-125): at
the highest tap the preamplifier and the latch nodes are still recovering from the saturated swing
when the sample comes 3.55 ns after VIN returns. The same command on the intermediate circuit with
a 42.5 uA tail read the same rows within a few percent.

Long offset record
------------------

``make offset-study`` of 2026-12-25 on the final circuit (the slice drawn side by side, the circuit
of the CI run on commit 8ff658b): 200 mismatch samples at the lowest tap with the staircase up and
then down.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma (mV)
     - Mean (mV)
     - RMS (mV)
     - Hysteresis, mean and largest (mV)
   * - ff_125
     - 4.42
     - -2.91
     - 5.28
     - 0.17, 0.63
   * - ss, 1.71 V, 125 C
     - 3.70
     - -1.48
     - 3.97
     - 0.67, 1.73

Both sigmas are under the 5 mV row, which is a sigma; ff_125's 4.42 mV agrees with the 4.42 mV
of the 30 samples in the CI run on commit 8ff658b. On the circuit before note 28 the same command
had read sigmas of 4.13 and 3.53 mV with means of 0.03 and -0.46 mV. The mean is new: at ff_125
the lowest tap's comparator trips 2.9 mV low on average, so the RMS error there, 5.28 mV, is above
5 mV. No row holds the mean, and the ramp's levels at ff_125 still read a DNL of 0.067 LSB; we
have not traced it. Candidates are the two sides' differences at the bottom of the range: M17/M18
went back to M1's full width (note 48), and the tap and VIN see different source impedances
(1.6 kOhm and 200 Ohm) while the latch kicks them. On an intermediate circuit, before the complementary
equaliser, the same command had read hysteresis of 5.7 and 11.7 mV on average.

CI time
-------

CI's machine may have only two cores and stops a run at 120 minutes, while the whole run on commit
e3fbc80 took 310 CPU-minutes. Three kinds of change bring that down, and none of them weakens a
row: every sample, corner, point and cycle stays, every measuring window is the same length, and
no tolerance changed.

**Merged fingers.** Magic extracts every finger of the drawn slice as a transistor of its own, 133
in all. ``scripts/merge_fingers.py`` merges the fingers that share their terminals, model, width
and length into one instance with ``m=N mult=N``. A finger drawn with drain and source the other
way round is turned back first, so that its junction area and perimeter are added to the right
side, and the merged instance carries the average of each so that its N copies have the fingers'
total. The two dummies at the ends of the input row, with every terminal on vss, are dropped as
LVS drops them. That leaves 50 transistors, beside the three resistors and all 254 of Magic's
wiring capacitors (714.9 fF), which are copied unchanged. The kit scales its threshold mismatch by
1/sqrt(l w mult), so each merged device takes one draw with the spread of its whole area.
``make slice`` rebuilds the merged netlist from the current layout on every call, signoff
simulates it through the cell's ``extracted`` key, and its pex check refuses it unless it matches
the schematic (a copy with one device deleted was refused).

With nominal devices the merge moved these figures by less than they are reported to. The delay at
tt and the lowest tap read 0.815242 ns before and 0.815243 ns after, and the kickback at ff_125
and the highest tap 2.8469 and 2.8505 mV at the input and 0.07796 and 0.07816 mV at the tap. Over
the first 60 ns of the ramp at tt the codes were the same, VIN stayed within 85 uV, and the mean
supply currents moved from 1135.5 to 1130.1 uA (VDDA) and from 2319.9 to 2319.4 uA (VDDD). We have
not traced these small shifts. The likeliest cause is the junctions, since the model works out
each device's sidewall from its own perimeter, and a finger with a short perimeter and the merged
average need not give the same total. Mismatch figures move by more, since each merged device now draws once where its
fingers drew N times: the two offset samples at tt and the lowest tap read -2.47 and -1.46 mV on
Magic's netlist and -3.46 and +1.53 mV merged.

**Time steps.** A bench whose ``tran`` line caps the step finer than its figure needs spends most
of its time between edges. Each trial below ran one bench at its worst corner with ``signoff sim``
on the merged netlist (2026-12-24 and 25), against the old step at the same points.

.. list-table::
   :header-rows: 1
   :widths: 14 18 48 20

   * - Bench
     - Step
     - Figures at the new step against the old
     - Time a run
   * - kickback
     - 5 ps cap; now a 50 ps cap and a step guard from 200 ns (below)
     - At the four points, input kick within -0.0009 to +0.0018 mV and tap kick within -0.0003 to
       +0.0003 mV at ss_m40 and ff_125; the worst point of each corner did not fall. A uniform
       10 ps cap lost up to 0.0022 mV at ss_m40, and 20 ps lost 0.01 mV.
     - 32 to 35 s against 74 to 78 s (four to eight runs side by side)
   * - idle
     - 5 ps; now 100 ps
     - Clock stopped. At ff_125 the tap read 0.018834 mV against 0.018842 mV, the input 0.08 uV
       against 0.07 uV.
     - 5.9 s against 76 s
   * - overrange
     - 5 ps; now 10 ps
     - At ss_m40 no wrong decision at either tap, and the shortest lead 3.2966 and 3.9066 ns
       against 3.298 and 3.908 ns. At 20 ps the lead moved by 17 ps, so 10 ps was kept.
     - 25 s against 45 s
   * - hold
     - 5 ps, kept
     - At 10 ps the hold error at ss_m40 read 6.05 mV against 6.10 mV. It is a peak that a coarser
       step misses, so the step stays.
     - 28 s
   * - sine_taps
     - 20 ps; now 50 ps
     - At ff_125 the tap movement read 2.9450 mV against 2.9452 mV (2.9449 mV at 100 ps).
     - 99 s against 145 s
   * - ramp, slow_decisions
     - 100 ps, kept
     - The converter's steps are bound by its edges: the 60 ns piece took 1574, 1286, 1202 and 1182
       points at 50, 100, 200 and 400 ps, in 62, 57, 56 and 59 s.
     - 57 s at 100 ps

ngspice caps the step once for a whole run, and the kickback bench needs a fine step only in its
last 40 ns. A 20 GHz sine into a 1 pF capacitor on a node of its own, started at 200 ns, holds
every step of the measuring window at 10 ps or less (6.8 ps on average) through the
truncation-error control, while the 195 ns of settling before it run at the 50 ps cap. It loads
nothing in the circuit.

**Offset search.** The old offset bench swept 1 mV a cycle from -16 to +16 mV, 33 cycles over
180 ns at a 20 ps step. Its trip point depends on the decisions near the trip alone, each made
after a run of low decisions one millivolt apart. The new bench finds the same decisions in two
passes. The first steps 4 mV a cycle over the same range (nine cycles, 57 ns at 100 ps) to bracket
the trip point. After ``alterparam`` and ``reset``, which keep the sample's mismatch, the second
runs at the old 1 mV a cycle from 1 mV below the bracket to 1 mV above it (seven cycles, 48 ns at
50 ps), and only its record is measured, exactly as before. Reading both passes from the second
clock edge instead of the third, as the model's trip search does (note 34), ran 6.2 s against
7.4 s a run. At ff_125 and the highest tap 28 of 30 trip points read as before and two moved by
under 1 uV, but in the CI run on commit e9657be the sigma at ss_m40 and the lowest tap read
3.06 mV against 3.13 mV, because the earlier decisions follow a different history into the
comparator's hysteresis. That change was therefore taken back. A trip point outside -16 to +16 mV
leaves no record, so the run fails as the old one did (tried with the source moved 30 mV either
way). On eight samples at ff_125 and the highest tap the search read every trip point of the old
bench to within 1 uV with its second pass at 20 ps, and to within 3 uV at 50 ps. At 100 ps one
sample of the eight moved by a whole 1 mV step, as it did with the old sweep at 100 ps, so the
second pass runs at 50 ps.

**Each change, timed.** The three runs below ran one at a time on an otherwise idle machine
(2026-12-25), and each time is the user CPU of the whole ``signoff sim`` command, its post and
start-up included.

.. list-table::
   :header-rows: 1

   * - Change
     - First 60 ns of the ramp, tt (s)
     - Offset, two samples, tt, lowest tap (s)
     - Kickback, ff_125, highest tap (s)
     - Figures of these runs
   * - Commit e3fbc80, Magic's netlist
     - 110.7
     - 53.7
     - 107.7
     - offset -2.47 and -1.46 mV, input kick 2.8469 mV
   * - Fingers merged
     - 54.3
     - 36.1
     - 65.1
     - offset -3.46 and +1.53 mV (new draws), input kick 2.8505 mV
   * - Offset search
     - 54.3
     - 14.7
     - 65.1
     - offset -3.46 and +1.53 mV
   * - Kickback step guard
     - 54.3
     - 14.7
     - 26.9
     - input kick 2.8511 mV

**The whole run before and after.** The CI run of 2026-12-24 on commit 494544d ran the same
benches as commit e3fbc80 on Magic's netlist at the old steps; the CI run of 2026-12-25 on commit
a9898f8 runs them merged and at the new steps. Each figure is the worst over the row's points.

.. list-table::
   :header-rows: 1

   * - Row
     - 494544d: tt, ss_m40, ff_125
     - a9898f8: tt, ss_m40, ff_125
   * - kickback_input (mV)
     - 2.10, 2.81, 2.85
     - 2.10, 2.82, 2.85
   * - kickback_tap (mV)
     - 0.068, 0.073, 0.078
     - 0.068, 0.073, 0.078
   * - delay (ns)
     - 0.82, 1.17, 0.68
     - 0.82, 1.17, 0.68
   * - offset, sigma of 30 samples (mV)
     - 2.67, 2.94, 3.41
     - 3.02, 3.13, 3.91
   * - load_cm_stability (degrees)
     - 63.1, 59.8, 67.1
     - 63.1, 59.8, 67.1
   * - overrange_recovery, hold_flips, slow_decisions, ramp_missing
     - 0 at every corner
     - 0 at every corner
   * - hold_error (mV)
     - 6.2, 6.1, 6.3
     - 6.2, 6.1, 6.3
   * - input_capacitance (fF)
     - 108.5, 111.9, 105.8
     - 108.5, 111.9, 105.8
   * - tap_movement (mV)
     - 2.82, 2.74, 2.94
     - 2.82, 2.74, 2.95
   * - ramp_dnl (LSB)
     - 0.067, 0.133, 0.067
     - 0.067, 0.067, 0.067
   * - power (mW)
     - 6.65, 5.77, 7.92
     - 6.65, 5.77, 7.92
   * - kickback_input in the drawn slice's configuration (mV)
     - 2.81 at ff_125
     - 2.81 at ff_125

The pending list is the same, with the same rows, and the planted faults are caught as before
(clock_conn_lead -264 ps at ss_m40, LVS for the layout fault). Four figures moved by more than
they are printed to.

- The input kick at ss_m40 moved from 2.81 to 2.82 mV (2.8183 mV at vtap 1.1625). On the merged
  netlist at the old 5 ps step the same point read 2.8165 mV, already past the rounding boundary,
  and the step guard adds 0.0018 mV (the table of time steps above). At ff_125 the merge alone
  raised the input kick by 0.0036 mV.
- The offset sigmas are a new draw of the same 30 seeds. Each merged device draws its mismatch once
  where its fingers drew N times, with the same spread, so the samples change while their
  distribution does not. The moves, +0.35, +0.19 and +0.50 mV, are one standard error of a sigma
  from 30 samples (13%, 0.45 mV at ff_125) or less. The ff_125 figure is now closer to the
  4.13 mV of the 200-sample record.
- The tap movement at ff_125 read 2.9450 mV. The merged netlist read 2.9452 mV at the old 20 ps
  step, so the old figure sat near 2.945 mV and the last digit turned over.
- The ramp's DNL at ss_m40 fell from 0.133 to 0.067 LSB. At ss_m40 every comparator on the ramp
  trips close to 1.25 mV below its tap, where two ramp samples meet, so a shift of tens of
  microvolts moves a level by a whole 2.5 mV step. The old ramp rerun on Magic's netlist at
  ss_m40 (``signoff sim`` on commit e3fbc80, 2026-12-25) put levels 6 and 9 one step above the
  other thirteen, which gives 0.133 LSB; merged, all fifteen lie on the same side. Power at
  ss_m40 read 5.7707 mW in both runs.

**What stays.** The three converter benches now take 98 of the 144.5 CPU-minutes. Their steps are
bound by the converter's edges. Over the first 60 ns of the ramp at tt, with a 200 ps cap,
ngspice accepted 1202 points and rejected 346 by its truncation-error test, with 4.7 Newton
iterations a point, and 80% of its time went into evaluating the roughly 1,200 transistors of the fifteen slices, the
encoder and the clock block. Three attempts at that run did not shorten it without moving a
figure: a coarser step cap (50 to 400 ps, 56 to 62 s against 57 s), a higher Newton iteration
limit a point (``itl4`` 20 and 40, the same 7254 iterations), and ngspice's device bypass, which
ran the piece in 55 s against 68 s but moved VIN by up to 0.18 mV and the mean VDDA current by
0.2%, so it is not used. What CI ran on commit e3fbc80 therefore takes 144.5 CPU-minutes, against
the 110 that were aimed at.

**The model, the flow and the faults.** The model bench, the flow, the encoder's bench and the two
new faults came in with this step, and the ramp and sine_taps each gained a nominal fit. In the CI
run of 2026-12-25 on commit 05f08df they took about 21 CPU-minutes: the model bench 6.9 (six
runs), its fault's rerun 5.1, the nominal fits inside ramp and sine_taps about 7 (a little over
a minute each, as a model run takes), the flow 1.4, and the encoder's bench with its fault 0.7.
In the CI run on commit 01edbc8, on a machine that ran the unchanged slice benches 1.4 times as
long, the model bench took 11.4 and its fault's rerun 10.4 (README, CPU time). A model run is the trip-point deck (about 60 s), the
dynamics deck (15 s), the fits and the 4096-sample record (about 4 s together). Four changes
kept that down: the record bench is verilated once by ``make model-binary`` instead of in every
run (11.5 s each), the fits solve their first-order responses in closed form (1.5 s a run
against 10 s, every parameter the same to 5 parts in a million), the trip search reads from the
second clock edge and runs its second pass at 100 ps (note 34). The whole ``.ci/run`` took 129.7
CPU-minutes and 23.9 minutes of wall time, with the machine to itself, against the 170 that a
two-core machine allows and the aim of 140. The two whole runs before it, on commits ac98ff7 and
e9657be, took 172.1 and 142.2 CPU-minutes while other simulations shared the machine. The ramp
alone read 64.2, 51.9 and 46.9 CPU-minutes in the three runs, so a whole run's CPU time on this
machine depends on its load by a third.

**In ramp pieces.** Since a CPU-minute differs by machine and by day, ``.ci/run`` now times
``make ramp-piece`` (the first 60 ns of the ramp at tt) before the sign-off, with nothing else of
ours running, and prints the whole run's CPU time over it. The CI run of 2026-12-25 on commit
8ff658b, on the redrawn slice, took 109.2 CPU-minutes with a ramp piece of 32.1 s: 204 ramp pieces,
against about 165 on commit 21b042c by the design review's runs and the plan's 140. The unit itself
did not move with the redraw: the ramp piece of commit 21b042c took 28.0 s and that of commit
e30c47e 29.6 s of CPU, one after the other on the idle machine (2026-12-25).

A ramp piece is the converter itself, so the converter's records cost a fixed number of pieces
whatever the machine or the simulator's speed: their rows set their length (the ramp's 256 cycles
with its start, 1306 ns; six dwells of 16 counted cycles; 15 samples of the 89 MHz sine after
45 ns), and the three corners cost about 95 pieces in all. What is left for 140 is about 45 pieces,
against about 100 for everything else: the offset bench's 180 runs, the model bench and its rerun
under the bias fault, the kickback bench in both configurations and the nominal fits. Three
attempts, none of which moves a figure or drops a sample, point or corner:

.. list-table::
   :header-rows: 1

   * - Attempt
     - What it saves
     - Check
   * - The offset search's first pass stops at its first high decision (``stop when`` in ngspice)
       instead of running all nine cycles; the second pass, the only one measured, is unchanged
     - 10.3 s against 13.2 s for two runs at tt; the offset bench took 13.1 CPU-minutes in the CI
       run on commit 7038ceb against 19.0 on commit 8ff658b
     - 16 runs at ss_m40 (8 samples, both taps) read every trip point to the last printed digit
       as the old deck did
   * - One nominal fit a corner: the ramp bench also runs the 89 MHz record (benches/sine_taps.py)
       and compares the model, fitted once, with the transistors on both records; sine_taps runs
       alone only for the crossings
     - The ramp bench took 38.1 CPU-minutes with the record, against 34.2 for the ramp and 6.4 for
       sine_taps on commit 8ff658b
     - The ramp at tt read DNL 0.067 LSB, power 3.892 mW, agreement 0.0998 LSB, tap movement
       2.98 mV and model codes 1, as before; the crossings read every sine_taps figure as before
   * - The slow decisions' dwells settle two cycles instead of four after each change of level
       (566 ns against 626 ns of converter)
     - 14.7 CPU-minutes against 16.5
     - No wrong code at any corner; the overrange row shows the preamplifier recovering from a
       larger step within 3.55 ns, and two cycles are 10 ns
   * - Added in the same step: the model bench's latch fit with nominal devices beside each
       sample's (note 49), in every model run and every rerun under the bias fault
     - It costs: the model bench took 10.3 CPU-minutes and its rerun 11.4, against 7.0 and 6.2
     - Tau ratios 0.888 to 1.064; the bias fault is still caught (2.45 to 3.10 bits)

The CI run of 2026-12-25 on commit 7038ceb took 106.8 CPU-minutes with a ramp piece of 33.1 s:
194 ramp pieces. The last whole run, on commit 51134b9, read every figure the same and took 115.6
CPU-minutes with a ramp piece of 39.9 s: 174 ramp pieces; a run on commit 1deea34, documents
only after it, read the same figures in 111.0 CPU-minutes with a piece of 34.4 s, 194 pieces. The piece is timed once, so the ratio
moves by about a tenth between runs of the same work. The ratio stays listed in signoff/pending
(ci-cpu-time) with these attempts.
Reaching 140 would take fewer runs than the rows name or converter records shorter than their
rows. Even the bias fault's rerun on one corner (about 14 pieces) and the nominal latch reference
left out (about 15) would leave the run near 165, and neither is done.

Power budget
------------

Power is kept by switched capacitance, because every picofarad switched once a cycle costs
0.648 mW at 1.8 V and 200 MHz. ``make switched-capacitance`` prints the clock phases' load in one
slice: each device's gate charge for a full swing from ngspice on the kit's typical models, and
each phase's extracted wiring, with every coupling counted by how its two nets switch. A coupling
to a quiet net, or to a phase that switches at another instant, costs its own value once for each
net; a coupling between the two halves of a complementary pair, which switch oppositely at the
same edge (clk and clkb, conn and connb, equalise and equaliseb), costs it twice for each net.

.. list-table:: Clock phases' switched capacitance a slice, ``make switched-capacitance`` of 2026-12-25 on the slice drawn side by side
   :header-rows: 1

   * - Phase
     - Gates (fF)
     - Other nets (fF)
     - Opposite phase (fF)
     - Other phases (fF)
     - Lead (fF)
     - Total (fF)
     - mW, 15 slices
   * - clk
     - 3.1
     - 4.0
     - 0.1
     - 4.5
     - 0.8
     - 12.5
     - 0.121
   * - clkb
     - 8.3
     - 10.2
     - 0.1
     - 4.7
     - 0.8
     - 24.1
     - 0.234
   * - conn
     - 9.4
     - 7.4
     - 5.3
     - 2.8
     - 0.8
     - 25.7
     - 0.250
   * - connb
     - 13.4
     - 6.3
     - 5.3
     - 3.3
     - 0.8
     - 29.0
     - 0.282
   * - equalise
     - 4.6
     - 6.4
     - 0.0
     - 2.1
     - 0.8
     - 13.9
     - 0.135
   * - equaliseb
     - 9.8
     - 7.1
     - 0.0
     - 2.2
     - 0.8
     - 19.9
     - 0.194
   * - Total
     -
     -
     -
     -
     -
     - 125.1
     - 1.216

The gates are held by these rows: the switches and dummies (22.7 fF a slice) by switch_conductance
and kickback, M7 (5.6 fF) by overrange_recovery and hold, the equaliser ME1/ME2 (8.8 fF) by the
kickback at ff_125 and ss_m40, the SR latch's input stage (4.5 fF) and the header and footer
(6.9 fF, 27.5 fF before note 46) by the delay. On the slice before, the same phases switched
245.6 fF a slice counted this way.

The clock block draws the rest of VDDD. At tt on lumped loads of fifteen slices' gates and 8 fF
of wiring a phase (a scratch copy of the clock bench with a current probe on every stage,
2026-12-25) it took 1.47 mW. The final drivers with the stages that charge their gates take
0.36 mW beside their loads' 0.99 mW (36%, against 35% in the plan), and the fixed chain 0.12 mW
(0.1 mW in the plan):

.. list-table::
   :header-rows: 1

   * - Stage
     - uW at tt
   * - Input buffer
     - 15.0
   * - Chain c1 to c6
     - 2.3, 2.3, 2.4, 5.4, 3.6, 8.3
   * - clkb's first stage
     - 10.7
   * - Delay cells d1 to d5
     - 7.9, 8.0, 11.7, 8.6, 3.3
   * - Equaliser's end, two inverter pairs
     - 4.7, 19.3, 8.3, 42.4
   * - clk and clkb pre-drivers
     - 24.7, 31.9
   * - conn, connb and equalise decoders
     - 29.9, 26.7, 50.7
   * - equaliseb's inverter from clk
     - 13.5
   * - Final drivers with their loads: clk, clkb, conn, connb, equalise, equaliseb
     - 139.2, 191.1, 194.1, 228.8, 148.0, 224.1 (loads alone 115.7, 166.2, 176.9, 215.8, 130.2,
       181.8)

VDDA, from the schematic slice in the slice fixture at tt (``make switched-capacitance``, VIN
18.75 mV over a 1.2 V tap, two cycles):

.. list-table::
   :header-rows: 1

   * - Item
     - uA a slice
     - mW, 15 slices
   * - Tail (M8)
     - 48.1
     - 1.298
   * - Latch regeneration, through the header (M20)
     - 11.4
     - 0.308
   * - SR latch
     - 3.9
     - 0.104
   * - Equaliser's draw from cm (ME1, ME2)
     - 2.8
     - 0.076
   * - Slice from its vdd pin
     - 66.6
     - 1.799

Over the ramp of the CI run of 2026-12-25 on commit 8ff658b the converter drew 3.89 mW at tt, the
power row's figure: VDDA 2.04 mW, VDDD 1.69 mW (the clock block and the encoder) and the ladder
0.17 mW, against 6.34 mW before the redraw. At ss_m40 and ff_125, where the row does not judge
it, it drew 3.35 and 4.78 mW. The plan's budget was 3.85 mW at tt: VDDD came in under its 1.71 mW,
while VDDA is the tail at 46 uA and not the 42.5 uA that a1's capacitance allowed (note 46), and
the ladder is 400 Ohm a unit (note 45).

The preamplifier as one equation
--------------------------------

``make preamp`` of 2026-12-25 (benches/preamp.py, outside CI) holds the extracted slice in its
tracking phase at tap 8 with nominal devices: clk low, conn high, the equaliser off. VIN's small
signal gives the gain and its pole, a differential test current into a1 and out of a2 gives one
side's resistance R and capacitance C = 1 / (2 pi f_p R), with the switches closed and open, and
a DC sweep of VIN over the full scale gives the saturated swing. While tracking,

  a2 - a1 = A0 (VIN - tap) / (1 + s R C),   A0 = gm R,

with tanh-like limiting at the swing below. a1's capacitance is itemised: its wiring is every
capacitor of the merged extraction on the net, MC1 is its gate capacitance at the operating point,
the latch is what the closed switches add (the latch nodes' wiring and devices), and the devices
are the rest (M1's drain, M11's drain and gate overlap, R1, the switches and dummies).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_m40
     - ff_125
   * - Gain A0
     - 2.53
     - 3.11
     - 1.87
   * - gm (uS) and R (kOhm)
     - 430, 5.88
     - 490, 6.34
     - 356, 5.26
   * - Pole while tracking (MHz)
     - 124
     - 112
     - 136
   * - a1 while tracking (fF)
     - 219
     - 225
     - 225
   * - of which wiring, MC1, latch, devices (fF)
     - 36, 46, 70, 67
     - 36, 45, 75, 70
     - 36, 46, 77, 66
   * - a1 with the switches open (fF)
     - 149
     - 150
     - 148
   * - Saturated swing of a2 - a1, above and below the tap (mV)
     - +274, -266
     - +295, -286
     - +244, -239

The model's fitted gain (1.67 to 1.93 at tap 8, datasheet) is lower than A0, because it is fitted
over the 89 MHz record through the tanh limit and weighted towards the zero crossings, not taken
at DC.

The plan's reckoning of 131 fF at a1 (56 of wiring, 45 of MC1, 30 of the latch's wiring) left out
the devices and the latch's own devices; measured, a1 carries 219 to 225 fF while tracking. A
pole at three times 89 MHz with a gain near 3 would need about 100 fF at this tail, so the wiring
alone (36 fF, the slice-wiring row's 20 fF target) cannot reach it: MC1 and the latch's load
while tracking are the larger terms, and both were sized for the input kick (note 24 and the
kickback attempts). The saturated swing is the same on both sides within 3% at every corner, so
the 60 to 150 ps between the rising and falling lags of the 89 MHz record (below) does not come
from the DC swing; we have not traced it. The gain at ff_125, 1.87, is already under the plan's
2.2, which is why the offset at ff_125 (4.42 mV in the CI run on commit 8ff658b) has the least
margin.

One attempt at the pole, on a copy: MC1 and MC2 at half their width (1.5/2), in the schematic and
in the merged extraction alike, so that signoff took the netlist (2026-12-25, not drawn). The 89 MHz
record (``signoff sim`` of sine_record) then read lags of 529 to 577 ps rising and 612 to 637 ps
falling, 60 to 80 ps shorter, and ENOB 3.88 and 3.86 bits at tt and ss_m40 (3.81 and 3.82 as
drawn). The kickback bench read 3.29 mV at ff_125 and the highest tap against the 3 mV row (2.76
as drawn), so the change was not made: MC1/MC2 hold the reconnection kick, as the plan expected.
The preamplifier stays as drawn, and its lag is listed in signoff/pending (preamp-lag): the
converter's ENOB near 89 MHz meets its 3.75 bits at every corner as it stands.

The converter's ENOB near 89 MHz
--------------------------------

``make sine-record`` of 2026-12-25 on the slice drawn side by side (the circuit of the CI run on
commit 8ff658b), outside CI: the extracted converter with a coherent full-scale sine of 89.0625 MHz
(57 periods in 128 samples, every sample on its own phase) through 200 Ohm, nominal devices, one
run a corner. ENOB is read from the 128 codes by a sine fit at the known frequency. The ideal
quantiser takes the source at the same slice clock edges. The gain and delay are the converter's
sine fit against the ideal quantiser's; the follower is an ideal quantiser of the source so scaled
and delayed, and its misses are the samples whose code differs from the converter's. The lag runs
from VIN at the slice crossing its tap to a2 - a1 crossing zero the same way, over the 57
crossings each way.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_m40
     - ff_125
   * - Converter ENOB (bits)
     - 3.81
     - 3.82
     - 3.87
   * - Ideal quantiser on the same samples (bits)
     - 3.95
     - 3.94
     - 3.95
   * - Fitted gain and delay
     - 0.957, 1.50 ns
     - 0.956, 1.71 ns
     - 0.953, 1.38 ns
   * - Misses against the follower, of 128 (its ENOB)
     - 25 (4.05)
     - 25 (4.04)
     - 28 (4.04)
   * - Lag at tap 4, rising and falling (ps)
     - 596, 720
     - 599, 697
     - 584, 736
   * - Lag at tap 8 (ps)
     - 600, 701
     - 597, 697
     - 595, 691
   * - Lag at tap 12 (ps)
     - 658, 699
     - 653, 714
     - 655, 669

The plan's figure of at least 3.75 bits at every corner is met on this circuit, with nominal
devices; the aim of 3.85 is met at ff_125 only. The review's run on the slice before the redraw
had read 3.67, 3.65 and 3.70 bits on another record (issue 14's figures, not rerun here). The
preamplifier still lags by 0.58 to 0.74 ns, about 100 ps longer when a2 - a1 falls than when it
rises, against the plan's 0.55 ns, so the revision of the preamplifier that the plan asks for
still has something to gain. The three runs took 17.3 CPU-minutes side by side. ``make
sine-record`` on commit 51134b9 (after note 50) read every figure of this table the same, in 23.0
CPU-minutes.

Open items
----------

The rows that are not met yet are listed in signoff/pending with their reasons and figures.

The clock block's clk to clkb skew is 14 to 52 ps at the slices, against the plan's budget of
20 ps (92 to 168 ps on the previous block). The largest is at ss_m40, where clkb rises late at the
falling edge, as the header turns off after the decision, so it costs nothing that a bench can
see. The clock bench prints it at both ends of the row (``skew_first_ps``, ``skew_last_ps``).

The kit's standard-cell netlists give their transistors no junction areas. The encoder, the clock
block's three delay cells and its three small inverters are therefore simulated without drain and
source junctions. Every transistor of our own has them.
