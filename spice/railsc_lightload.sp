* Railsc light-load mode
.subckt railsc_lightload clk run pgood req decide light vin vss

* A PMOS that is off in shutdown with the supply across it is drawn at l=0.25, because
* pfet_01v8 at l=0.15 leaks about 30 nA/um at ff_hot. The others are at l=0.15 to cut
* the gate load on the count nodes. The three such PMOS whose gates are second0, slot and
* decide_b are at l=0.15 too, because those nodes switch in light mode, where each saves
* about 0.3 fJ a cycle for about 12 nA of shutdown leakage at ff_hot. A diffusion between
* two gates of a stack has no contact and is 0.21 um long, and two devices that share a
* contacted diffusion take half of it each.

* Invert pgood for the clear
XMPN pgood_b pgood vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static input
XMPP pgood_b pgood vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static input

* Clear the count on req or while pgood is low
* pgood_b sits at the rail end of the stack, so the inner node stays at vin while req pulses.
XMQ1N clear_b req vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 ; minimum, parallel
XMQ2N clear_b pgood_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 ; minimum, parallel
XMQ1P clear_stack pgood_b vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 ; minimum, releases within the clock-low phase
XMQ2P clear_b req clear_stack vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0441 pd=1.42 ps=0.63 ; minimum, releases within the clock-low phase

* Count the falling clk edges, bit 0
* A falling-edge true single-phase toggle stage, the only one on the 50 MHz clock.
* first0 can rise only while second0 is low. Otherwise the toggle reaches back through
* first0 and cuts the charge of the second stage short, and at ff_hot slot stops near
* 1.2 V with current through the gates it drives. The clear holds second0 high, so
* count0 stays low and no node follows clk.
XM0AP first0_stack count0 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 ; minimum, on in shutdown so short for less load on count0
XM0BP first0 second0 first0_stack vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63 ; minimum, no supply across it in shutdown so short
XM0AN first0 clk first0_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63 ; minimum, clock next to first0 to avoid charge sharing
XM0BN first0_foot count0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 ; minimum
XM0CP second0_stack clk vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 ; minimum, clock at the rail to avoid charge sharing
XM0DP second0 first0 second0_stack vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0441 pd=0.71 ps=0.63 ; minimum, no supply across it in shutdown so short
XM0CN second0 clk second0_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63 ; minimum, discharges second0 while clk is high
XM0DN second0_foot clear_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 ; minimum, opened by the clear
XM0EP second0 clear_b vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 ; minimum, holds second0 high in the clear
XM0FP count0_stack clk vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 ; minimum
XM0GP count0 second0 count0_stack vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63 ; minimum, short for less load on second0
XM0FN count0 second0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* Count bit 1 on the falling edge of count0
* slot, the second stage, is high only while count0 and count1 are both low, and it
* rises only after count0 falls, so it is free of the ripple's glitches.
XM1AP first1_stack count1 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 ; minimum, on in shutdown so short
XM1BP first1 slot first1_stack vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63 ; minimum, no supply across it in shutdown so short
XM1AN first1 count0 first1_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63 ; minimum
XM1BN first1_foot count1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 ; minimum
XM1CP slot_stack count0 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 ; minimum, on in shutdown so short for less load on count0
XM1DP slot first1 slot_stack vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0441 pd=0.71 ps=0.63 ; minimum, short for less load on first1
XM1CN slot count0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, count0 is low through the clear
XM1EP slot clear_b vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 ; minimum, holds slot high in the clear
XM1FP count1_stack count0 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 ; minimum, on in shutdown so short for less load on count0
XM1GP count1 slot count1_stack vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63 ; minimum, short for less load on slot
XM1FN count1 slot vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* Pass count1, first1 and slot to the latch inputs until light is set
* The latches ignore their inputs once set, so the pass devices cut them off in light
* mode and the count nodes stop charging their gates. light takes slot directly,
* because through a pass device it rose 10 ns after slot at ss_cold.
XMI1N count1_set light_b count1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light_b is static in light mode
XMI2N first1_set light_b first1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light_b is static in light mode
XMI3N slot_set light_b slot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light_b is static in light mode

* Count two wraps of bit 1 with set-only latches
* started is set at count 2 (count1 high), armed at count 4 (slot), primed at count 5
* (first1 high) and light at count 8 (slot). primed takes first1 rather than count1,
* because count1 is still falling when armed rises at count 4, while first1 stays low
* through count 4. Each latch node floats high from the set of the latch before it, or
* from the clear for started, to its own set, at most 60 ns with clk running.

* Set started at count 2
XMS1P started_b clear_b vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, clears the latch
XMS1N started_b clear_b started_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63 ; minimum, switches once a clear
XMS2N started_foot count1_set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 ; minimum
XMS3N started_foot started vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 ; minimum, holds the set
XMS4N started started_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMS4P started started_b vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, off in shutdown

* Set armed at count 4
XMA1P armed_b clear_b vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 ; minimum, clears the latch
XMA2P armed_top started vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 ; minimum, on in shutdown so short
XMA3P armed_b armed armed_top vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0441 pd=0.71 ps=0.63 ; minimum, no supply across it in shutdown so short
XMA1N armed_b clear_b armed_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63 ; minimum, switches once a clear
XMA2N armed_foot started armed_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.0441 pd=0.63 ps=0.63 ; minimum
XMA3N armed_stack slot_set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 ; minimum
XMA4N armed_foot armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 ; minimum, holds the set
XMA5N armed armed_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMA5P armed armed_b vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, off in shutdown

* Set primed at count 5
XMR1P primed_b clear_b vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 ; minimum, clears the latch
XMR2P primed_top armed vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 ; minimum, on in shutdown so short
XMR3P primed_b primed primed_top vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0441 pd=0.71 ps=0.63 ; minimum, no supply across it in shutdown so short
XMR1N primed_b clear_b primed_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63 ; minimum, switches once a clear
XMR2N primed_foot armed primed_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.0441 pd=0.63 ps=0.63 ; minimum
XMR3N primed_stack first1_set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 ; minimum
XMR4N primed_foot primed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 ; minimum, holds the set
XMR5N primed primed_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMR5P primed primed_b vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, off in shutdown

* Set light at count 8
XML1P light_b clear_b vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 ; minimum, clears light at once
XML2P light_top primed vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 ; minimum, on in shutdown so short
XML3P light_b light light_top vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0441 pd=0.71 ps=0.63 ; minimum, no supply across it in shutdown so short
XML1N light_b clear_b light_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63 ; minimum, switches once a clear
XML2N light_foot primed light_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.0441 pd=0.63 ps=0.63 ; minimum
XML3N light_stack slot vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 ; minimum
XML4N light_foot light vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 ; minimum, holds the set
XML5N light light_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XML5P light light_b vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, off in shutdown

* Gate decide with run and, in light mode, with slot
XMD1N decide_b light_b decide_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 ; minimum, parallel
XMD2N decide_b slot decide_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 ; minimum, parallel
XMD3N decide_foot run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, run at the rail keeps decide_foot still
XMD1P decide_b run vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 ; minimum
XMD2P decide_stack light_b vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 ; minimum
XMD3P decide_b slot decide_stack vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0441 pd=0.71 ps=0.63 ; minimum, no supply across it in shutdown so short for less load on slot
XMD4N decide decide_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, about 9 fF has the clock-low phase to settle
XMD4P decide decide_b vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, short for less load on decide_b

.ends railsc_lightload
