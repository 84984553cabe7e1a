* habcom_comparator: low-kickback Class-AB latched comparator
* Device names follow Fig. 1 (c) of Zhang et al., "A low-kickback-noise and low-voltage latched
* comparator for high-speed folding and interpolating ADC". Junctions: ad = as = 0.29 w, pd = ps = 2 w + 0.58.
.subckt habcom_comparator inp inn clk clkb conn connb equalise equaliseb vbn outp outn vdd vss

* tail
* 46 uA, 4.6 times the bias diode at equal density. On the slice drawn side by side a1 carries about
* 112 fF of wiring, MC1 and latch wiring (131 fF before), so the tail could keep its ratio to a1's
* capacitance at 42.5 uA, but the model's ENOB at ss_m40 then read 3.61 bits. 18.4 um keeps vdsat
* near 0.15 V, close to what the lowest tap leaves under the M13/M1 stack.
XM8 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=18.4 l=1 ad=5.336 as=5.336 pd=37.38 ps=37.38

* source-coupled pair under the input pair
* same gate as M1/M2, so the pair holds s1/s2 still against a1/a2; its area also adds to M1's for matching
* Short and wide (W/L 96 each) so that the pair runs near weak inversion: the preamplifier's gain per volt
* of a1/a2 swing is gm/I, and the swing is what the top of the input range can afford.
XM13 s1 inp tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM14 s2 inn tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58

* input pair
* 6 um2 each; regular threshold keeps the source low, so M1 stays saturated with VIN at 1.5 V at ss_m40
XM1 a1 inp s1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2 a2 inn s2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58

* neutralisation
* MOS capacitors at M1's length, from each input to the opposite source. At M1's full width the
* kickback bench read lowest at tt and at ss_m40 (widths of 0.6 to 1.0 of M1's were swept). The
* slice drawn side by side leaves the input capacitance 4 fF under its row at ss_m40 at this width.
XM17 s2 inp s2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM18 s1 inn s1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58

* loads, never switched
* lvt to keep the common mode of a1/a2 up at ss_m40; 96 um2 each because the loads are the largest offset
* term; w/l = 37.5 holds the overdrive near 0.13 V
* The gates take the common mode of a1/a2 through R1/R2, so the loads are diodes for the common mode
* while R1/R2 set the differential gain and bound the swing when one side is cut off.
XM11 a1 cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1.6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM12 a2 cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1.6 ad=17.4 as=17.4 pd=120.58 ps=120.58
* about 6.1 kOhm each. With the whole tail in one side, a1 then falls about 0.16 V under the common
* mode, which keeps M1 saturated with VIN at 1.5 V at ss_m40 (10.6 kOhm put it in triode there).
XR1 a1 cm vss sky130_fd_pr__res_high_po w=0.69 l=11.8
XR2 a2 cm vss sky130_fd_pr__res_high_po w=0.69 l=11.8

* a1/a2 capacitors
* about 45 fF each, in step with the latch, so the latch's charge at reconnection moves a1/a2 less
XMC1 vss a1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMC2 vss a2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* connect switches
* complementary because the reset level runs from about 0.9 V (ss_m40) to 1.5 V (ff_125);
* 2.52 um: the drawn latch node carries about 29 fF of wiring, and at ss_m40 a smaller switch leaves
* it short of a1/a2 at the end of tracking (0.84 um by 10 mV in the first layout; 1.68 um with the
* slow connb edge cost the overrange bench two decisions at the highest tap)
XM9N a1 conn outn vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XM9P a1 connb outn vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XM10N a2 conn outp vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XM10P a2 connb outp vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* dummies
* half of each switch's width at its length, on the opposite phase, equation (4) of the paper
XM15N a1 connb a1 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM15P a1 conn a1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM16N a2 connb a2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM16P a2 conn a2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* latch equalisation
* M7 shorts the latch after regeneration; ME1/ME2 then set both nodes to cm, the load's own level at
* balance, so that closing M9/M10 moves a1/a2 only by the signal (the reset level follows the corner).
* M7 is complementary because at ss, 125 C an NMOS alone left 0.1 V of the last decision on the latch,
* which outweighed a 5 mV input after overrange. Its PMOS half is kept small so that the latch still
* ends near cm rather than mid-supply at ff_125. ME1/ME2 move the drawn latch nodes' wiring to cm.
XM7N outp equalise outn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM7P outp equaliseb outn vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
* The charge that lifts the latch from mid-supply to cm comes from cm, at once through ME1/ME2 or
* later through M9/M10 at reconnection. ME1P/ME2P at 1.4 um share it between the two: at 1.68 um the
* fast draw kicked VIN by 3.01 mV at ff_125; at 1.26 um the latch, left short of cm, kicked it by
* 2.89 mV at ss_m40, and at 1.05 um by 3.04 mV with a wrong decision after overrange at ss_m40.
XME1N outp equalise cm vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XME1P outp equaliseb cm vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
XME2N outn equalise cm vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XME2P outn equaliseb cm vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38

* Class-AB latch
* powered only while clk is high, so that during tracking the latch nodes follow a1/a2 and load them
* with nothing but their own capacitance
* 1.5 times the first cut's widths: the latch was the largest offset term once the preamplifier's
* gain came down with R1/R2, and a larger latch adds to the charge that reconnection puts on a1/a2
XM5 outp outn platch vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18
XM6 outn outp platch vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 ad=1.392 as=1.392 pd=10.18 ps=10.18
XM3 outp outn nlat vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.3 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM4 outn outp nlat vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.3 ad=1.305 as=1.305 pd=9.58 ps=9.58
* header and footer
* 4 um each, trimmed to the delay margin: at ss_m40 the delay rose from 1.16 to 1.20 ns when they
* went from 9 to 4 um on the first drawn slice. The header is standard-threshold at the shortest
* length, which drove the latch as well as the lvt 9/0.35 did with less than half its gate area.
XM19 nlat clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM20 platch clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends habcom_comparator
