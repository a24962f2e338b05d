* Railsc reference soft-start

.subckt railsc_softstart vref ref ss_release ss_bypass vin vss

* release inverter
XMRP rel_b ss_release vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives one small gate
XMRN rel_b ss_release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* series switch, opens vref in shutdown
XMS vref_sw ss_release vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2 kohm at 0.5 V, 2% of R

* ramp resistor, 100 kohm in four 0.35 um res_high_po segments
XR1 vref_sw r_a vss sky130_fd_pr__res_high_po w=0.35 l=26.1 $ 25 kohm each, narrowest width keeps the area small
XR2 r_a r_b vss sky130_fd_pr__res_high_po w=0.35 l=26.1
XR3 r_b r_c vss sky130_fd_pr__res_high_po w=0.35 l=26.1
XR4 r_c ref vss sky130_fd_pr__res_high_po w=0.35 l=26.1

* bypass switch across R after the ramp
XMB vref_sw ss_bypass ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 kohm, fast enough against 3 pF

* ramp capacitor
XC ref vss sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5 $ 3 pF, tau 0.33 us with R and the 10 kohm source

* discharge switch, holds ref at 0 V in shutdown
XMD ref rel_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears 3 pF in well under 1 us

.ends railsc_softstart
