* Railsc clocked comparator
.subckt railsc_comparator clk run decide check inp inn req above vin vin_clock vin_tail vss

* The clock gate and reset pull-ups draw from vin_clock and the tail recharge from vin_tail,
* which the macro joins to vin, so that a bench can sense each share of a decision apart.

* Gate the clock with decide, which is run in every cycle but the skipped ones of light-load mode
XMG1 reset clk gate1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the clk pin light, reset carries a 1.4 um tail gate
XMG2 gate1 decide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as G1
XMG3 reset clk vin_clock vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the rising edge only ends a decision
XMG4 reset decide vin_clock vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Derive the evaluate phase and the delayed latch reset
* The latch reset rises through a weak pull-up, so the latch is cleared only after the tail
* switch has opened and req has been held a little past the falling clock edge. It falls
* through a stack of two, so the pair integrates for a while before the latch is released.
* Note that a latch released together with the tail switch decides on its own imbalance,
* which put the ff_hot trip point 10 mV low.
XME1 eval reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XME2 eval reset vin_clock vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, eval carries only the recharge switch and the reset inverter
XME3 latchreset eval lrstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of two with E5, delays the latch release
XME5 lrstack vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, halves the pull-down of E3
XME4 latchreset eval vin_clock vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak on purpose, sets the reset delay

* Charge-limited tail
XC1 ctail vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ about 120 fF, sets the charge of a decision, smallest that keeps ss_cold timing
XMT1 ctail eval vin_tail vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ recharges ctail within the low phase at ss_cold
XMT2 common reset ctail vin sky130_fd_pr__pfet_01v8 w=1.4 l=0.6 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ tail switch, 1.2 um moves the ff_hot trip point 1 mV low

* Extra tail charge for check decisions
* The check fingers and their switches share the tail charge in a check decision, so common
* sits 40 to 70 mV lower and the pair, in weak inversion at ss_cold, gives a fraction of its
* current. A second capacitor joins ctail only while check is high and is held at vin otherwise,
* so regulation decisions draw nothing from it.
XC2 ctailcheck vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ about 410 fF, a check decision at ss_cold finishes within clk high
XMT3 ctail checkb ctailcheck vin sky130_fd_pr__pfet_01v8 w=1.0 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the tail current with little drop
XMT4 ctailcheck check vin_tail vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, three clock periods to recharge

* Input pair
* The inp side carries 5 x 3.2 + 1.1 um against 4 x 3.2 um on the inn side (ratio 1.34), so it
* needs about 15 mV more gate voltage for the same current. Because the pair runs in weak to
* moderate inversion, the trip point scales with n Ut ln(1.34) and moves with temperature.
* Dummy fingers, held off with gate at source, give xn the same drain capacitance as xp.
XMA1 xp inp common common sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ with the inn side, W x L of 7.68 um2 or more per side
XMA2 xp inp common common sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ with the inn side, W x L of 7.68 um2 or more per side
XMA3 xp inp common common sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ with the inn side, W x L of 7.68 um2 or more per side
XMA4 xp inp common common sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ with the inn side, W x L of 7.68 um2 or more per side
XMA5 xp inp common common sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ with the inn side, W x L of 7.68 um2 or more per side
XMA6 xp inp common common sky130_fd_pr__pfet_01v8 w=1.1 l=0.6 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ extra width that sets the 15 mV trip point
XMB1 xn inn common common sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ W x L of 7.68 um2, 3.0 mV pair sigma
XMB2 xn inn common common sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ W x L of 7.68 um2, 3.0 mV pair sigma
XMB3 xn inn common common sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ W x L of 7.68 um2, 3.0 mV pair sigma
XMB4 xn inn common common sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ W x L of 7.68 um2, 3.0 mV pair sigma
XMD1 xn common common common sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ dummy, matches the drain of A5
XMD2 xn common common common sky130_fd_pr__pfet_01v8 w=1.1 l=0.6 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ dummy, matches the drain of A6

* Check fingers
* While check is high the C fingers join the inn side (35.2 um against 17.1 um), so the
* trip point falls 28 to 35 mV. While check is low both switches are open and the fingers
* are parked at vin, so they load neither xn nor common. Note that the park kicks inn low
* by about 13 mV at tt (8 at ss_cold, 20 at ff_hot) when a check decision starts, because
* the fingers' channel falls from vin to common through their gate capacitance.
XMC1 xcheck inn xsource xsource sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ well at its own source to avoid body effect
XMC2 xcheck inn xsource xsource sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ as C1
XMC3 xcheck inn xsource xsource sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ as C1
XMC4 xcheck inn xsource xsource sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ as C1
XMC5 xcheck inn xsource xsource sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ as C1
XMC6 xcheck inn xsource xsource sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ as C1
XMC7 xcheck inn xsource xsource sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ seven fingers set the check trip point
XMS1 xn checkb xcheck xcheck sky130_fd_pr__pfet_01v8 w=1.0 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain switch, its width sets the check trip point with S3
XMS3 common checkb xsource xsource sky130_fd_pr__pfet_01v8 w=6.0 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ source switch, must follow the step of common at the clock edge
XMS4 xsource check vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parks the fingers at vin

* Dummy switch and drains on xp, parked as the check fingers
XMS2 xp checkb xdummy xdummy sky130_fd_pr__pfet_01v8 w=1.0 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches S1 on xp
XMS5 xdummy check vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches S4
XMF1 xdummy vin vin vin sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ dummy, matches the drain of C1
XMF2 xdummy vin vin vin sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ dummy, matches the drain of C2
XMF3 xdummy vin vin vin sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ dummy, matches the drain of C3
XMF4 xdummy vin vin vin sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ dummy, matches the drain of C4
XMF5 xdummy vin vin vin sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ dummy, matches the drain of C5
XMF6 xdummy vin vin vin sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ dummy, matches the drain of C6
XMF7 xdummy vin vin vin sky130_fd_pr__pfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ dummy, matches the drain of C7

* Invert check for the switches
XMK1 checkb check vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, check is steady through the clock-low phase
XMK2 checkb check vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Latch
* The latch PMOS wells sit on vin. The body effect keeps xp and xn about 0.15 V higher
* through the reset, so the tail lifts them less in the next decision.
XML1 dp dn xp vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its gate is most of the load on dn
XML2 dn dp xn vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as L1
XML3 dp dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on dp and dn
XML4 dn dp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on dp and dn

* Reset the latch and equalize the integration nodes
* xp and xn are not pulled to vss. They discharge through the latch PMOS to about one PMOS
* threshold, so the next decision starts there and the tail does not recharge them from 0 V.
XMR1 dp latchreset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears dp within the low phase
XMR2 dn latchreset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears dn within the low phase
XMR3 xp latchreset xn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, removes the memory of the last decision

* Buffer the decision
* The high side of dp and dn stops near the tail cut-off (1.35 to 1.6 V), which is within one
* PMOS threshold of vin, so these gates draw no static current.
XMQ1 belowb dp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on dp
XMQ2 belowb dp vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on dp
XMQ5 req belowb reqn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the falling edge of req is not timed
XMQ7 reqn forceb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMQ6 req belowb vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the 10 fF clock generator input
XMQ8 req forceb vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Q6

* Request a packet in every check cycle
* A check decision above the check threshold requests nothing, and at full load the rail
* then misses a packet that it needs. req is therefore also raised while check and eval
* are high, so a check cycle always toggles the stage, from the rising clock edge. eval
* reaches the force gate through a pass gate that is open only while check is high, so in
* regulation decisions eval sees two junctions instead of two gates.
XMP1 force check eval vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMP2 force checkb eval vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XMP3 force checkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds force low while check is low
XMP4 forceb force vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMP5 forceb force vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Hold the last decision, clear it while run is low
* dn sets aboveb low directly, so a run of decisions above leaves aboveb and above still and
* only dn switches. H1 and H5 give dn the same load as Q1 and Q2 give dp, with H5's source on
* vin as Q2's, because any difference in that load moves the trip point.
XMH1 aboveb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, matches Q1 on dp
XMH5 hold3 dn vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, matches Q2 on dp
XMH6 aboveb above hold3 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMH2 aboveb above hold1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of three, outweighs H7 while belowb is still high
XMH3 hold1 belowb hold2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of three
XMH4 hold2 run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of three
XMH7 aboveb belowb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears on a decision below
XMH8 aboveb run vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears while run is low
XMQ3 above aboveb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMQ4 above aboveb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Estimated wire loads
* These stay while the whole circuit simulates this schematic. LVS of the drawn
* comparator runs against a copy without them, which make writes.
CWcommon common vss 3f
CWxp xp vss 1f
CWxn xn vss 1f
CWdp dp vss 1f
CWdn dn vss 1f
CWreset reset vss 2f
CWeval eval vss 1f
CWlatchreset latchreset vss 1f
CWctail ctail vss 1f
CWctailcheck ctailcheck vss 1f
CWxcheck xcheck vss 1f
CWxdummy xdummy vss 1f
.ends railsc_comparator
