* Railsc clock generator
.subckt railsc_clkgen req run p1 p2 vin vss

* Every PMOS is drawn at l=0.25 because pfet_01v8 at l=0.15 leaks about 48 nA/um
* at ff_hot, which would put the shutdown current in the hundreds of nA.

* Invert run for the phase gates
XMRN run_b run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static input
XMRP run_b run vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for even edges

* Buffer req into both clock polarities
XMC1N clock_b req vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, keeps req light
XMC1P clock_b req vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for even edges
XMC2N clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives four pass gates
XMC2P clock clock_b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for even edges

* Sample the next state while req is low
XMT1N master_in clock_b slave_hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum pass gate
XMT1P master_in clock slave_hold vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum pass gate
XMA1N master_out master_in master_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 ; two in series, doubled
XMA2N master_stack run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 ; two in series, doubled
XMA1P master_out master_in vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, parallel pair
XMA2P master_out run vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, parallel pair
XMH1N master_hold master_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum keeper
XMH1P master_hold master_out vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum keeper
XMT2N master_in clock master_hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum pass gate
XMT2P master_in clock_b master_hold vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum pass gate

* Pass the state on the rising req edge
* run low forces select2 high, so phase 2 is the state after reset.
XMT3N slave_in clock master_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum pass gate
XMT3P slave_in clock_b master_out vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum pass gate
XMS1N select2 slave_in slave_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 ; two in series, doubled
XMS2N slave_stack run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 ; two in series, doubled
XMS1P select2 slave_in vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, parallel pair
XMS2P select2 run vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, parallel pair
XMH2N slave_hold select2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, keeper and next-state input
XMH2P slave_hold select2 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, keeper and next-state input
XMT4N slave_in clock_b slave_hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum pass gate
XMT4P slave_in clock slave_hold vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum pass gate

* Decode the phase 1 select
XMD1N select1 select2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives one gate
XMD1P select1 select2 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for even edges

* Gate phase 1 with select2, late2 and run_b
XMG1AN on1 select2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, parallel
XMG1BN on1 late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, parallel
XMG1CN on1 run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, parallel
XMG1AP gate1_a run_b vin vin sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 ; three in series, tripled
XMG1BP gate1_b select2 gate1_a vin sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.1827 as=0.1827 pd=1.55 ps=1.55 ; three in series, tripled
XMG1CP on1 late2 gate1_b vin sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 ; three in series, tripled

* Gate phase 2 with select1, late1 and run_b
XMG2AN on2 select1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, parallel
XMG2BN on2 late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, parallel
XMG2CN on2 run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, parallel
XMG2AP gate2_a run_b vin vin sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 ; three in series, tripled
XMG2BP gate2_b select1 gate2_a vin sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.1827 as=0.1827 pd=1.55 ps=1.55 ; three in series, tripled
XMG2CP on2 late1 gate2_b vin sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 ; three in series, tripled

* Buffer the phases toward the driver chains
XMB1AN drive1 on1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fanout about 3 from the gate, 3 into the last stage
XMB1AP drive1 on1 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS for even edges
XMB1BN p1 drive1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; about 130 fF of chain inputs and the stage's extracted phase rail
XMB1BP p1 drive1 vin vin sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; twice the NMOS for even edges
XMB2AN drive2 on2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fanout about 3 from the gate, 3 into the last stage
XMB2AP drive2 on2 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS for even edges
XMB2BN p2 drive2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; about 130 fF of chain inputs and the stage's extracted phase rail
XMB2BP p2 drive2 vin vin sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; twice the NMOS for even edges

* Delay p1 back into the phase 2 gate
* The dead time is this delay plus the gate and buffer, since the loop closes at p1.
* The channel is 0.3 um because the drawn loop carries about 1 fF of wiring on
* each of its nodes, which a 0.4 um chain would turn into 1.6 ns at ss_cold.
XMF1AN delay1_a p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the dead time
XMF1AP delay1_a p1 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for even edges
XMF1BN delay1_b delay1_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the dead time
XMF1BP delay1_b delay1_a vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for even edges
XMF1CN delay1_c delay1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the dead time
XMF1CP delay1_c delay1_b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for even edges
XMF1DN late1 delay1_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the dead time
XMF1DP late1 delay1_c vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for even edges

* Delay p2 back into the phase 1 gate
XMF2AN delay2_a p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the dead time
XMF2AP delay2_a p2 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for even edges
XMF2BN delay2_b delay2_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the dead time
XMF2BP delay2_b delay2_a vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for even edges
XMF2CN delay2_c delay2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the dead time
XMF2CP delay2_c delay2_b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for even edges
XMF2DN late2 delay2_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets the dead time
XMF2DP late2 delay2_c vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for even edges

.ends railsc_clkgen
