* Railsc Dickson power stage
.subckt railsc_stage p1 p2 vout vin vss

* Switch fingers of 6.5 to 8 um, as drawn, keep the gate rows and poly contacts
* on g1..g7 short. Drain and source areas are the drawn device's, shared evenly
* between the instances.

* S1 vin to t1, phase 1
* 62 um for about 54 ohm at tt. L can be minimum because the off NMOS S3, in
* series on the path to vout, holds the shutdown leakage of that path to a few nA.
XS1a t1 g1 vin vin sky130_fd_pr__pfet_01v8 w=31 l=0.15 nf=4 ad=4.495 as=5.619 pd=32.16 ps=40.2
XS1b t1 g1 vin vin sky130_fd_pr__pfet_01v8 w=31 l=0.15 nf=4 ad=4.495 as=5.619 pd=32.16 ps=40.2

* S2 t1 to t2, phase 2
* 184 um for about 50 ohm at tt. Both ends sit near 1.1 V with the body at vin,
* so this is the weakest switch per um and gets the largest share of gate charge.
XS2a t1 g2 t2 vin sky130_fd_pr__pfet_01v8 w=46 l=0.15 nf=6 ad=6.67 as=7.226 pd=47.74 ps=51.72
XS2b t1 g2 t2 vin sky130_fd_pr__pfet_01v8 w=46 l=0.15 nf=6 ad=6.67 as=7.226 pd=47.74 ps=51.72
XS2c t1 g2 t2 vin sky130_fd_pr__pfet_01v8 w=46 l=0.15 nf=6 ad=6.67 as=7.226 pd=47.74 ps=51.72
XS2d t1 g2 t2 vin sky130_fd_pr__pfet_01v8 w=46 l=0.15 nf=6 ad=6.67 as=7.226 pd=47.74 ps=51.72

* S3 t2 to vout, phase 1, deep n-well
* 32 um for about 41 ohm at tt. The p-well is tied to vout and the deep n-well
* to vin, and both well junctions are left out because they join static nodes.
XS3a t2 g3 vout vout sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=3.48 pd=16.58 ps=24.87
XS3b t2 g3 vout vout sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=3.48 pd=16.58 ps=24.87

* S4 b1 to vout, phase 1
* 42 um for about 38 ohm at tt, drains on b1 to keep its junction small
XS4a b1 g4 vout vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=3 ad=3.045 as=4.06 pd=21.87 ps=29.16
XS4b b1 g4 vout vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=3 ad=3.045 as=4.06 pd=21.87 ps=29.16

* S5 b1 to vss, phase 2
* 26 um for about 29 ohm at tt, full gate drive
XS5a b1 g5 vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=2 ad=1.885 as=2.827 pd=13.58 ps=20.37
XS5b b1 g5 vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=2 ad=1.885 as=2.827 pd=13.58 ps=20.37

* S6 b2 to vss, phase 1
* 26 um, as S5
XS6a b2 g6 vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=2 ad=1.885 as=2.827 pd=13.58 ps=20.37
XS6b b2 g6 vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=2 ad=1.885 as=2.827 pd=13.58 ps=20.37

* S7 b2 to vout, phase 2
* 42 um, as S4
XS7a b2 g7 vout vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=3 ad=3.045 as=4.06 pd=21.87 ps=29.16
XS7b b2 g7 vout vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=3 ad=3.045 as=4.06 pd=21.87 ps=29.16

* Drivers. Every chain starts with the same 1.2/2 um inverter (about 5 fF on p1
* or p2), and its last stage drives 5 (PMOS switches) or 6.5 (NMOS switches)
* times its own input to save gate energy. Driver PMOS use L = 0.18 um, which
* leaks about 300 times less than 0.15 um at ff and 85 C in shutdown.

* S1 driver, three stages, inverting
XD1_1n g1_1 p1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XD1_1p g1_1 p1 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1_2n g1_2 g1_1 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XD1_2p g1_2 g1_1 vin vin sky130_fd_pr__pfet_01v8 w=3.65 l=0.18 ad=1.058 as=1.058 pd=7.88 ps=7.88
* wide pull-up to speed the turn-off of S1
XD1_3n g1 g1_2 vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78
XD1_3p g1 g1_2 vin vin sky130_fd_pr__pfet_01v8 w=7.75 l=0.18 nf=2 ad=1.124 as=2.248 pd=8.33 ps=16.66

* S2 driver, three stages, inverting
XD2_1n g2_1 p2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XD2_1p g2_1 p2 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2_2n g2_2 g2_1 vss vss sky130_fd_pr__nfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
XD2_2p g2_2 g2_1 vin vin sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
* wide pull-up to speed the turn-off of S2
XD2_3n g2 g2_2 vss vss sky130_fd_pr__nfet_01v8 w=5.95 l=0.15 nf=2 ad=0.8628 as=1.726 pd=6.53 ps=13.06
XD2_3p g2 g2_2 vin vin sky130_fd_pr__pfet_01v8 w=14.85 l=0.18 nf=2 ad=2.153 as=4.306 pd=15.43 ps=30.86

* S3 driver, two stages
XD3_1n g3_1 p1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XD3_1p g3_1 p1 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3_2n g3 g3_1 vss vss sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.5365 as=0.5365 pd=4.28 ps=4.28
XD3_2p g3 g3_1 vin vin sky130_fd_pr__pfet_01v8 w=2.95 l=0.18 ad=0.8555 as=0.8555 pd=6.48 ps=6.48

* S4 driver, two stages
XD4_1n g4_1 p1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XD4_1p g4_1 p1 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4_2n g4 g4_1 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XD4_2p g4 g4_1 vin vin sky130_fd_pr__pfet_01v8 w=3.55 l=0.18 ad=1.029 as=1.029 pd=7.68 ps=7.68

* S5 driver, two stages
XD5_1n g5_1 p2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XD5_1p g5_1 p2 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD5_2n g5 g5_1 vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
XD5_2p g5 g5_1 vin vin sky130_fd_pr__pfet_01v8 w=2.8 l=0.18 ad=0.812 as=0.812 pd=6.18 ps=6.18

* S6 driver, two stages
XD6_1n g6_1 p1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XD6_1p g6_1 p1 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD6_2n g6 g6_1 vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
XD6_2p g6 g6_1 vin vin sky130_fd_pr__pfet_01v8 w=2.8 l=0.18 ad=0.812 as=0.812 pd=6.18 ps=6.18

* S7 driver, two stages
XD7_1n g7_1 p2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XD7_1p g7_1 p2 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD7_2n g7 g7_1 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XD7_2p g7 g7_1 vin vin sky130_fd_pr__pfet_01v8 w=3.55 l=0.18 ad=1.029 as=1.029 pd=7.68 ps=7.68

* C1, 55 units of 30 um x 30 um (1.82 pF each, 100 pF), bottom plates on b1
XC1_01 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_02 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_03 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_04 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_05 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_06 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_07 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_08 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_09 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_10 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_11 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_12 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_13 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_14 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_15 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_16 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_17 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_18 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_19 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_20 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_21 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_22 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_23 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_24 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_25 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_26 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_27 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_28 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_29 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_30 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_31 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_32 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_33 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_34 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_35 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_36 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_37 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_38 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_39 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_40 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_41 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_42 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_43 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_44 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_45 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_46 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_47 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_48 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_49 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_50 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_51 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_52 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_53 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_54 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_55 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* C2, 55 units of 30 um x 30 um (100 pF), bottom plates on b2
XC2_01 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_02 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_03 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_04 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_05 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_06 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_07 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_08 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_09 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_10 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_11 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_12 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_13 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_14 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_15 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_16 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_17 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_18 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_19 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_20 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_21 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_22 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_23 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_24 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_25 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_26 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_27 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_28 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_29 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_30 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_31 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_32 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_33 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_34 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_35 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_36 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_37 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_38 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_39 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_40 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_41 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_42 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_43 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_44 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_45 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_46 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_47 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_48 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_49 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_50 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_51 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_52 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_53 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_54 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2_55 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Output decoupling, PMOS gates from vout to vin
* 8 x 6400 um2 of inverted channel, about 450 pF. Two fingers of 320 um each,
* as drawn, because the extracted netlist carries one device per finger.
XMD1 vin vout vin vin sky130_fd_pr__pfet_01v8 w=640 l=10 nf=2 ad=92.8 as=185.6 pd=640.6 ps=1281.2
XMD2 vin vout vin vin sky130_fd_pr__pfet_01v8 w=640 l=10 nf=2 ad=92.8 as=185.6 pd=640.6 ps=1281.2
XMD3 vin vout vin vin sky130_fd_pr__pfet_01v8 w=640 l=10 nf=2 ad=92.8 as=185.6 pd=640.6 ps=1281.2
XMD4 vin vout vin vin sky130_fd_pr__pfet_01v8 w=640 l=10 nf=2 ad=92.8 as=185.6 pd=640.6 ps=1281.2
XMD5 vin vout vin vin sky130_fd_pr__pfet_01v8 w=640 l=10 nf=2 ad=92.8 as=185.6 pd=640.6 ps=1281.2
XMD6 vin vout vin vin sky130_fd_pr__pfet_01v8 w=640 l=10 nf=2 ad=92.8 as=185.6 pd=640.6 ps=1281.2
XMD7 vin vout vin vin sky130_fd_pr__pfet_01v8 w=640 l=10 nf=2 ad=92.8 as=185.6 pd=640.6 ps=1281.2
XMD8 vin vout vin vin sky130_fd_pr__pfet_01v8 w=640 l=10 nf=2 ad=92.8 as=185.6 pd=640.6 ps=1281.2

* Output decoupling, MIM layer above the PMOS gates
* 72 units of 30 um x 30 um, about 130 pF, so that the total clears 500 pF at every corner
XCD01 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD02 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD03 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD04 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD05 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD06 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD07 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD08 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD09 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD10 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD11 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD12 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD13 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD14 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD15 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD16 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD17 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD18 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD19 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD20 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD21 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD22 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD23 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD24 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD25 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD26 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD27 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD28 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD29 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD30 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD31 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD32 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD33 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD34 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD35 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD36 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD37 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD38 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD39 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD40 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD41 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD42 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD43 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD44 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD45 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD46 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD47 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD48 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD49 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD50 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD51 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD52 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD53 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD54 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD55 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD56 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD57 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD58 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD59 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD60 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD61 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD62 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD63 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD64 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD65 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD66 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD67 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD68 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD69 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD70 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD71 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD72 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends railsc_stage
