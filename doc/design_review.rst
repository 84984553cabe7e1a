Habcom design review
====================

The plan was reviewed before design work by reviewers who worked concrete cases through it at the
worst corners. Eleven faults were found (R1 to R11), and a second reading of the plan added three
cases (C1 to C3). The table gives each failing case, its severity, the fix, and the test or run
that covers it. Figures are on the schematic, from the CI run of 2026-12-23 (``.ci/run`` on a clean
clone, verdict SIGNOFF OPEN) unless another run is named.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - R1
     - serious
     - The SR latch reads the comparator during reset, while the preamplifier tracks. A fast
       input then flips q before the next decision.
     - The SR latch's clocked input stage sets or resets only while clk is high and holds through
       reset.
     - ``hold`` bench: VIN 0.5 V on one side of the tap at the sampling edge, slewed to the other
       side during reset and back before the next edge. At tt and both end taps, q moved by at
       most 3.1 mV and never crossed mid-supply (rows hold_error, hold_flips).
   * - R2
     - serious
     - A slow decision at ss_m40 reaches the encoder's register late and can load a wrong code.
     - T moves only while clk is high (R1). The encoder's T to D path is budgeted at 1.8 ns at the
       slow Liberty corner.
     - Locked row flow_setup: the encoder through the stock OpenROAD flow with the thermometer
       lines arriving half a period, the clock chain and the SR latch (3.783 ns) after the CLK
       pin, at the slow and fast Liberty corners with a 5% derate: setup slack 0.267 ns,
       hold slack 0.246 ns (CI run of 2026-12-25 on commit 01edbc8). The converter with VIN just
       above taps 4 and 8 is the own row slow_decisions (below).
   * - R3
     - serious
     - Small input devices and a diode-loaded preamplifier give an offset sigma of 6 to 11 mV.
     - Areas are set from offset, the preamplifier gain is raised to about 3 without switching the
       loads, and the input capacitance budget is 110 fF.
     - ``offset`` bench, 30 samples at both end taps: sigma 4.26 and 4.18 mV at tt (3.99 and 3.93 mV
       at ss_m40, 4.49 and 4.48 mV at ff_125). Input capacitance 69 and 65 fF at tt
       (``input_cap``). Headroom from ``make tables`` below. The offset is over the plan's budget of
       3.5 mV, though under the limit of 5 mV.
   * - R4
     - serious
     - A single switch polarity cannot pass the reset level, which moves from 0.9 V to 1.5 V over
       the corners.
     - M9/M10 are complementary with split dummies. The latch is unpowered during tracking, so the
       reset condition reduces to the switches charging the latch nodes within the tracking window.
     - ``switch`` bench: conductance into the latch node at the reset level (0.92 to 1.53 V), 62 uS
       at tt, 34 uS at ss_m40 and 75 uS at ff_125 (row switch_conductance, at least 30 uS).
       ``delay`` at ss_m40 and ff_125 checks q against the sign of the overdrive. The ramp at
       ss_m40 has no missing code.
   * - R5
     - serious
     - Reconnecting the latch at the moment M7 closes drags a1/a2 together and kicks both inputs
       the same way.
     - The latch is equalised to ``cm`` first, and conn closes M9/M10 after the equaliser.
     - ``kickback`` prints the a1/a2 common-mode swing over the track phase after a falling edge:
       33 mV at tt and 43 mV at ff_125. ``make ablation`` ties conn and equalise to the reset
       phase: the swing grows to 88 and 132 mV and the input kick rises 1.8 to 5.3 times.
   * - R6
     - serious
     - A configuration of kind models runs no DRC, LVS or extraction, so a drawn slice could pass
       with a layout fault.
     - The drawn slice gets a configuration of kind analog with its own locked row.
     - signoff/habcom_slice.toml: DRC, LVS and extraction pass, its kickback row reads 2.81 mV,
       and LVS catches the planted layout fault (CI run of 2026-12-25 on commit 01edbc8, SIGNOFF
       PASS).
   * - R7
     - moderate
     - Feeding both ends of the ladder unit makes the tap read kickback low and adds a false DC
       kick.
     - Only the tap end is fed, through one 8 kOhm, and the far end stays open.
     - Measurement test: 1 uA into 8 kOhm reads 8.0 mV. ``idle`` bench, the kickback bench with the
       clock stopped: the tap deviates by at most 0.035 mV at every corner (row idle_tap).
   * - R8
     - moderate
     - With a1 wired to outp, q is 1 below the tap and the code inverts.
     - a1 joins outn and a2 joins outp, so q = 1 when VIN is above the tap.
     - The ``delay`` measurement fails the run whenever q differs from the sign of the overdrive.
       The typical ramp's codes rise with VIN.
   * - R9
     - moderate
     - Ramp steps that land on the taps let the DNL and agreement figures read low.
     - The ramp starts half a step off the taps, DNL adds the bracket, and agreement takes the far
       edge of the bracket.
     - Measurement tests on synthetic records: a true gap of 0.139 LSB reads at least 0.139, and a
       gap of 0.195 LSB fails the 0.15 LSB bound.
   * - R10
     - moderate
     - The CI time estimate left out several long runs.
     - The longest runs are shortened first. The first whole run records each bench's CPU time.
     - The README lists the CPU time of each bench from the CI run.
   * - R11
     - moderate
     - A MOS capacitor at M1's geometry couples 1.37 times M1's Cgs, so neutralisation
       overcompensates.
     - M17/M18 keep M1's length and their width is set on the kickback bench.
     - ``make ablation`` at tt and ss_m40, ratios 0.6, 0.73, 0.85 and 1.0. The full width gave the
       lowest kick at both corners (1.36 mV at tt), so M17/M18 are 10/0.5 (see the design notes).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - C1
     - serious
     - A 90 MHz sine moves the middle of the ladder through the inputs' coupling to their taps, and
       the comparator's delay grows with the input slope. A model with static trip points, DC taps
       and a slow-ramp agreement check would not see either.
     - The model must take its ladder coupling and its delay against input slope from block runs
       with a 90 MHz input, and it must be compared with a short 90 MHz record of the converter on
       transistors.
     - The model's dynamics deck drives three slices with a full-scale 88.9 MHz sine, and its taps'
       coupling, the preamplifier's pole and limit and the latch nodes' lag are fitted from it.
       Own row model_codes: over the same 15 samples of that sine, the model's codes and the
       converter's on transistors differ by at most 1 code at every corner
       (CI run of 2026-12-25 on commit 01edbc8); locked rows model_enob and model_agreement (datasheet).
   * - C2
     - serious
     - The latch's equalised level cannot match a1/a2 at both ss_m40 and ff_125, so each
       reconnection steps a1/a2 together.
     - The latch is unpowered while it is equalised, and ME1/ME2 set both latch nodes to ``cm``,
       the load's own level.
     - ``kickback`` at ss_m40 and ff_125: at most 2.13 mV at the input and 1.63 mV at the tap.
   * - C3
     - serious
     - If conn falls well before clk rises while M7 still shorts the latch, the sample is erased
       and the latch offset is no longer divided by the gain.
     - M7 has its own pulse, which ends about 1.6 ns before conn falls. The slice benches are
       clocked by habcom_clock with the whole converter's clock load.
     - ``clock`` bench at every corner: conn and connb both open 185 to 236 ps before the latch is
       powered (row clock_conn_lead), and the equaliser is fully on within 114 ps of the falling
       edge (row clock_release). The fault tests/faults/conn_from_late_clock.patch fails
       clock_conn_lead.

Review of the first circuit
---------------------------

The first converter was reviewed as a whole, on the schematic at all three corners. Seven more
findings came out (R12 to R17, and R2 carried over). Figures marked extracted are from the second
drawn slice (design notes, note 23) through ``signoff sim`` on 2026-12-24, each row's bench at
tt, ss_m40 and ff_125; figures marked schematic are from the same kind of run before the slice was
drawn. The README's table gives the figures of the last whole CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - R12
     - serious
     - Tap 1.1625 V with VIN stepping to 1.4625 V: 8.44 mV of input kick at ss_m40, because the
       conducting M1 runs in triode with the whole tail in one side.
     - R1/R2 down to about 6.1 kOhm, so a1 falls only 0.16 V under ``cm``, and the input devices
       short and wide (24/0.25) to keep the gain (design notes, note 14).
     - Kickback at the four locked points: at most 1.28 mV at ss_m40 on the schematic. Extracted,
       on the first layout, 2.6 mV at ss_m40 and 4.3 mV at ff_125; on the second layout, with the
       slow connb fall (note 24), 2.49, 2.14 and 2.88 mV at tt, ss_m40 and ff_125. After
       equaliseb's pull-down was doubled, the CI run of 2026-12-24 on commit 613b4cf read 3.01 mV
       at ff_125 in the converter configuration. With ME1P/ME2P at 1.4 um (design notes, note 28)
       ``signoff sim`` of the kickback bench on the extracted slice read 2.10, 2.81 and 2.85 mV at
       tt, ss_m40 and ff_125 (2026-12-24), and 1.89 to 2.39 mV at the five crossings. The sizing
       script prints M1's margin with the whole tail in one side at VIN 1.5 V.
   * - R13
     - serious
     - A full-scale 89 MHz sine moves tap 8 by 24 mV.
     - About 4.4 pF of lvt MOS capacitance on each tap (note 16).
     - ``sine_taps`` (own row tap_movement, at most 3.75 mV at every corner): 3.05 mV at tt on the
       schematic, against 24.9 mV before. Extracted, second layout, at the five crossings
       (``make crossings``): 2.75 to 2.95 mV.
   * - R14
     - serious
     - Offset sigma 4.49 mV at ff_125 from one draw of 30 samples.
     - Loads 60/1.6, latch 1.5 times wider, more gain per volt of swing (note 15).
     - Schematic: 2.95, 2.70 and 3.40 mV at tt, ss_m40 and ff_125. Extracted, second layout:
       3.95 mV at ff_125 (30 samples, before M17/M18 were narrowed); in the CI run of 2026-12-24
       on commit 494544d, 2.67, 2.94 and 3.41 mV at tt, ss_m40 and ff_125 (30 samples).
       ``make offset-study`` runs 200 samples with the staircase up and down at ff_125 and at ss,
       1.71 V, 125 C; on the circuit before design note 28 (run of 2026-12-24, lowest tap) it read
       offset sigma 4.13 and 3.53 mV, mean 0.03 and -0.46 mV, RMS 4.12 and 3.55 mV, and
       hysteresis 0.44 and 0.68 mV on average (at most 0.68 and 1.73 mV). The limit is 5 mV; the
       plan's budget of 3.5 mV is not reached at ff_125.
   * - R15
     - serious
     - Hold ran at tt only, and nothing recovered from overrange.
     - Hold rows at every corner. The equaliser is complementary with its own equaliseb driver
       (note 17).
     - Extracted: hold error at most 6.4 mV and no flips at every corner. Own row
       overrange_recovery: 0 wrong decisions at tt, ss_m40 and ff_125 (2 at ss_m40 on the first
       layout). At the crossing ss, 1.71 V, 125 C two returns of four are wrong (one before
       design note 28; listed in signoff/pending as overrange-ss-125).
   * - R16
     - moderate
     - The delay deck loaded q with one maj3.
     - q drives the five encoder inputs of t7, the busiest line, in every slice bench. The delay
       bench also prints CLK pin to q (``pin_valid_ns``).
     - Extracted, CI run of 2026-12-24 on commit 494544d: delay 0.82, 1.17 and 0.68 ns at tt,
       ss_m40 and ff_125 (CLK pin to q 1.37, 1.90 and 1.26 ns).
   * - R17
     - serious
     - The loads' common-mode loop had no stability shown.
     - A loop probe (Tian's method) breaks the loop at the loads' gates in a copy of the slice's
       netlist.
     - Extracted, locked row load_cm_stability, CI run of 2026-12-24 on commit 494544d: 63.1, 59.8
       and 67.1 degrees at tt, ss_m40 and ff_125 (at least 45).
   * - R2
     - serious
     - A slow decision at ss_m40 reaches the encoder late.
     - As before, and the converter bench below is a row of its own.
     - ``slow_decisions`` (own row, every corner): VIN 0.05, 0.3 and 1 mV above taps 4 and 8 for 16
       cycles each. On the schematic every code was one of the two adjacent codes at ss_m40 and tt.

Review of the drawn slice and of CI time
----------------------------------------

The drawn slice and the CI run were reviewed again (R18 to R28). The findings below are answered
here; R21 to R23 and R27 are answered on the redrawn slice (last section), and R18,
R24 to R26 are answered only in part. Figures are from the CI run of 2026-12-25 on commit a9898f8
unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - R18
     - serious
     - Power 6.65 mW at tt against 4 mW. VDDD is nearly all six clock phases crossing every
       slice, about 285 fF a slice and cycle, driven from one block.
     - A budget of switched capacitance by device (design notes, power budget). The top level no
       longer counts the slices' own wiring a second time (design notes, note 39). The phases
       decoded in each slice were tried and not landed (note 40).
     - ``make switched-capacitance``: 69 fF of gates and 171 fF of wiring a slice, 2.38 mW in
       all; the clock block's drivers add about 1.3 mW (clock bench, ``vddd_mw`` 4.06 mW at tt).
       Power 6.34 mW at tt in the CI run of 2026-12-25 on commit 01edbc8; the row stays listed.
   * - R19
     - serious
     - CI took 310 CPU-minutes (51 minutes on 8 cores). On a machine with two cores, stopped at 120
       minutes, it would not finish.
     - The extracted slice's parallel fingers merged (133 transistors become 50), the kickback
       bench's step coarse before its measuring window, the idle, overrange and sine_taps
       benches' steps relaxed where their figures held, and the offset search in two passes. No
       row was weakened.
     - README's CPU table from that run: 144.5 CPU-minutes and 26.9 minutes on 8 cores, about 75
       minutes on two cores by estimate. The aim of 110 CPU-minutes is not met; the three
       converter benches take 98 of them (design notes, CI time).
   * - R20
     - serious
     - In a fresh clone ``make ramp`` and every slice bench target stopped at once, because only
       ``.ci/run`` drew the slice.
     - ``make slice`` draws, extracts and merges the slice on every call, and every target that
       simulates the slice or the converter depends on it (design notes, note 29).
     - A fresh clone with an empty HOME (2026-12-25): ``make ramp`` printed its rows at tt in 19.4
       CPU-minutes on one core, and ``make test`` passed (226 tests).
   * - R24
     - serious
     - With only clk crossing, M19's gate is the crossing line, and a conn made in the slice from
       clk falls a gate later: the lead is negative in every slice.
     - The decode of note 40 (design notes) orders the phases by construction: conn, then connb,
       then the header's NAND, then the footer, and on the falling edge the equaliser after the
       footer. Not landed, because it saved no power with the wiring that the layout script gives.
     - On the trial branch of note 40, the whole converter's clock bench read leads of 105 and
       107 ps in the nearest and farthest slice at tt. The landed circuit keeps six crossing
       phases, whose clock rows hold (clock_conn_lead 228.9 ps at the worst corner in the CI run
       of 2026-12-25 on commit 01edbc8).
   * - R25
     - serious
     - The input kick at ff_125 rests on a slow connb fall: 3.6 mV with every edge fast.
     - The clock bench prints connb's and equaliseb's falls and conn's rise (80% to 20%), so that
       any revision of the gates that make them is held to today's edges.
     - Clock bench at ff_125: connb falls in 276 ps, equaliseb in 56 ps and conn rises in 120 ps
       (288, 60 and 159 ps at ss_m40). clock_release gains its minimum of 0 ps.
   * - R26
     - serious
     - The plan's VDDD budget is below what the clocked gates alone cost once their wiring is
       counted.
     - The design notes keep the switched capacitance device by device, with the row that pins
       each device. The rows pin 0.67 mW of gates; the phases' wiring costs 1.66 mW and must come
       down to a few femtofarads a phase, with gates beside their loads.
     - ``make switched-capacitance`` (design notes, power budget); power listed in
       signoff/pending with its attempts.
   * - R28
     - serious
     - The plan's CI estimate used stale rates; the model's runs, a longer 90 MHz record and the
       model fault's reruns would take CI far past two cores in 120 minutes.
     - The merged fingers and leaner steps above. The lock now takes the model's agreement from
       the ramp bench (ramp.model_error_lsb), so that the converter's ramp runs once a corner. The
       model's record bench is verilated once, and its fits are solved in closed form.
     - The 60 ns piece of the ramp (``make ramp-piece``), one offset run and one kickback run,
       timed before and after each change (design notes, CI time): 110.7 to 54.3 s, 53.7 to
       14.7 s and 107.7 to 26.9 s of CPU. With the model, its fault, the flow and the encoder's
       bench the whole CI run of 2026-12-25 on commit 05f08df took 129.7 CPU-minutes and 23.9
       minutes (the model's part about 21), and model_agreement read 0.033, 0.100 and 0.033 LSB.
       Runs that shared the machine took up to 172.1 CPU-minutes. The CI run on commit 01edbc8
       took 209.0 CPU-minutes and 39.6 minutes, on a day when the machine ran the unchanged slice
       benches 1.4 times as long (README, CPU time).

Review of the redraw's plan
---------------------------

The power attempts and the plan for a slice drawn around its clocked band were reviewed (R29 to
R35). R29 to R33 are answered by the redrawn slice, its clock block and the converter's row; R34
and the gate of R35 come with the next change, and R35's fit is answered here. Figures are from
the CI run of 2026-12-25 on commit 8ff658b unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - R29
     - serious
     - Power 6.34 mW at tt, of which 170.5 fF a slice is the six phases' wiring: each ran a 91 um
       met3 column and a met2 track across the core.
     - The slice is redrawn to abut side by side at a pitch of 44.4 um. The phases cross the
       switch rows' shared gate channel on metal 4, M20 is standard-threshold at the shortest
       length, the header and footer are 4 um, the ladder units 400 Ohm (note 45) and the tail
       46 uA (note 46).
     - Locked power row: 3.89 mW at tt. The phases' wiring is 8.6 to 15.0 fF a slice and the
       switched capacitance 125.1 fF a slice (design notes, power budget). The wiring limits of 8,
       20 and 15 fF are missed and listed (slice-wiring, note 42).
   * - R30
     - serious
     - The redraw's budget was 0.15 to 0.25 mW short on the drivers and the fixed chain, and
       counted every coupling as a capacitor to ground.
     - The clock block is sized stage by stage for the new loads, and the switched-capacitance
       script counts each coupling by how its two nets switch; complementary phases have vss
       between them.
     - Clock block at tt on its lumped loads: 1.47 mW, its drivers' own power 36% of their loads'
       (note 44). VDDD over the ramp at tt: 1.69 mW.
   * - R31
     - serious
     - VIN's wiring is nearly all to vss, so a shorter VIN alone raises the input kick.
     - VIN gets no wiring target; the freed input capacitance went to M17/M18 at M1's full width.
     - VIN carries 10.9 fF. Input capacitance 106.7 fF at ss_m40 (110 fF row, 3 fF margin kept);
       input kick 2.76 mV at ff_125 and 2.18 mV at ss_m40.
   * - R32
     - serious
     - clock_release read -7 ps at ff, 1.89 V, -40 C, not listed.
     - Listed, then mended: the equaliser is decoded from the driven clk and clkb lines.
     - make crossings of 2026-12-25: 75 ps at ff, 1.89 V, -40 C, 136 ps at ss, 1.71 V, 125 C, at
       the worse of the first and the last slice.
   * - R33
     - serious
     - No bench saw the far slice: the converter tied every slice's phases to one node.
     - One metal resistor a slice on VIN, each phase and vbn, from the drawn track; the clock
       bench runs the converter's row and reads the first and the last slice.
     - Clock bench at tt: the far slice's clk lags 6.0 ps and conn 9.6 ps. With conn's track
       doubled on a copy, conn's lag went from 6.9 to 13.8 ps (note 43).
   * - R35
     - serious
     - The latch fit was ill-conditioned under a sample's offset.
     - The overdrive sweep runs about slice 8's own trip point, in the trip deck's run, from 40 to
       0.3 mV on both sides (note 47). The 1.5 factor against the nominal fit is not a check yet.
     - Model bench: tau 43.7 and 55.2 ps at ss_m40 on the two samples (7.6 and 95.5 ps before).

Review findings answered on the redrawn slice
---------------------------------------------

R21 to R23 and R27 (the drawn slice's review) and R34 and R35 (the redraw's plan) on the slice
drawn side by side. Figures are from the CI run of 2026-12-25 on commit 7038ceb unless another run
is named; the circuit is the same as in the CI run on commit 8ff658b.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - R21
     - moderate
     - At ss, 1.71 V, 125 C two of four returns from overrange keep the old decision.
     - Not mended: the redrawn slice recovers no faster there. Kept listed with its figure
       (overrange-ss-125).
     - ``make crossings`` of 2026-12-25 on the final circuit: 2 wrong decisions at ss_125 and the
       highest tap, 0 at the other four crossings and at the three corners.
   * - R22
     - moderate
     - The 200-sample offset record ran on an earlier circuit.
     - Run again on the final circuit.
     - ``make offset-study`` of 2026-12-25: sigma 4.42 mV at ff_125 and 3.70 mV at ss_125 (5 mV
       row), with a mean of -2.91 and -1.48 mV that the earlier record did not show; RMS 5.28 mV
       at ff_125 (design notes, long offset record).
   * - R23
     - serious
     - The converter's ENOB near 89 MHz on transistors read 3.65 to 3.70 bits on the slice before
       the redraw.
     - The redrawn slice, with a1's wiring at 36 fF (56 before), and a study that measures it:
       ``make sine-record``, outside CI as R34 asks, with the ideal quantiser's ENOB and the lag
       beside it.
     - ``make sine-record`` of 2026-12-25, 128 samples at 89.06 MHz, nominal devices: 3.81, 3.82
       and 3.87 bits at tt, ss_m40 and ff_125 (at least 3.75), against 3.95, 3.94 and 3.95 for
       the ideal quantiser on the same samples.
   * - R27
     - serious
     - The pole at a1/a2 lags a 90 MHz input by 0.67 to 0.84 ns; a1 carries at least 131 fF.
     - The preamplifier written as one equation with a1 itemised (``make preamp``). One attempt
       at the pole: MC1/MC2 at half width, rejected by the kickback bench. The lag stays listed
       (preamp-lag).
     - ``make preamp`` of 2026-12-25: A0 3.11 and 1.87, pole 112 and 136 MHz at ss_m40 and
       ff_125, a1 225 fF while tracking (36 wiring, 45 MC1, 75 and 77 latch, 70 and 66 devices),
       saturated swing +295/-286 and +244/-239 mV. Lag 584 to 658 ps rising and 669 to 736 ps
       falling in the 89 MHz record. With MC1/MC2 halved on a copy: lag 529 to 637 ps, ENOB 3.88
       and 3.86 bits at tt and ss_m40, input kick 3.29 mV at ff_125 against 3 mV.
   * - R34
     - serious
     - CI's time is not comparable across machines in CPU-minutes.
     - ``.ci/run`` times ``make ramp-piece`` before the sign-off and prints the whole run's CPU
       time over it. The offset search's first pass stops at its first high decision, the ramp
       bench runs the 89 MHz record with one nominal fit, and the slow decisions settle two
       cycles; ``make sine-record`` runs outside CI.
     - 194 ramp pieces (106.8 CPU-minutes, ramp piece 33.1 s), against 204 on commit 8ff658b, and
       174 in the run on commit 51134b9 (ramp piece 39.9 s); the
       aim of 140 is not met and stays listed with its attempts (ci-cpu-time; design notes, CI
       time). No row lost a sample, point, corner or resolution.
   * - R35
     - serious
     - The latch fit was ill-conditioned under a sample's offset.
     - The overdrive sweep about slice 8's own trip point (note 47), the other slices held away
       from theirs, and the same deck with nominal devices in every model run; the bench fails
       where a sample's tau lies outside a factor of 1.5 of the nominal one (note 49).
     - Model bench: tau over the nominal fit's 1.064 and 1.053 at tt, 0.888 and 1.023 at ss_m40,
       0.988 and 0.988 at ff_125; 0.891 to 1.084 under the bias fault, which model_enob still
       caught (2.45 to 3.10 bits). model_enob 3.69, 3.64 and 3.70 bits and model_agreement 0.100,
       0.100 and 0.033 LSB.

Headroom
--------

The sizing script (``make tables``) prints the headroom of the netlist from a DC operating point
in tracking. Both margins must stay positive.

.. list-table:: Headroom (V), sizing script, 2026-12-23
   :header-rows: 1

   * - Corner
     - a1 - s1 - vdsat1 at the highest tap
     - tail - vdsat8 at the lowest tap
   * - tt
     - 0.459
     - 0.026
   * - ss_m40
     - 0.249
     - 0.015
   * - ff_125
     - 0.698
     - 0.032
