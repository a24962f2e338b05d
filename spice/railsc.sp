* Railsc top level

* The core brings out one supply pin for each of the stage, the clock
* generator, the comparator and the light-load block, so that a bench can
* sense each block's input current. The macro joins them all at vin.
.subckt railsc vin vss vout vref clk en pgood
Xcore vin vin vin vin vin vss vout vref clk en pgood railsc_core
.ends railsc

.subckt railsc_core vin vin_stage vin_clkgen vin_comparator vin_mode vss vout vref clk en pgood

* sequencer, as d_cosim or as kit gates, chosen by the deck
Xseq clk en above run_q ss_release_q ss_bypass_q check_q pgood_q vin vss railsc_seq

* sequencer output buffers
Xbuf_run run_q vss vss vin vin run sky130_fd_sc_hd__buf_2
Xbuf_release ss_release_q vss vss vin vin ss_release sky130_fd_sc_hd__buf_2
Xbuf_bypass ss_bypass_q vss vss vin vin ss_bypass sky130_fd_sc_hd__buf_2
Xbuf_check check_q vss vss vin vin check sky130_fd_sc_hd__buf_2
Xbuf_pgood pgood_q vss vss vin vin pgood sky130_fd_sc_hd__buf_2

* analog blocks
Xsoftstart vref ref ss_release ss_bypass vin vss railsc_softstart
Xcomparator clk run decide check vout ref req above vin_comparator vin_comparator vin_comparator vss railsc_comparator
Xlightload clk run pgood req decide light vin_mode vss railsc_lightload
Xclkgen req run p1 p2 vin_clkgen vss railsc_clkgen
Xstage p1 p2 vout vin_stage vss railsc_stage

* estimated wire loads between blocks
Cw_ref ref vss 15f $ estimated, 150 um from the soft-start to the comparator
Cw_req req vss 10f $ estimated, 100 um to the clock generator and the light-load block
Cw_above above vss 10f $ estimated, 100 um to the sequencer
Cw_run run vss 20f $ estimated, 200 um to comparator, clock generator and light-load block
Cw_release ss_release vss 10f $ estimated, 100 um
Cw_bypass ss_bypass vss 10f $ estimated, 100 um
Cw_check check vss 10f $ estimated, 100 um to the comparator
Cw_decide decide vss 3f $ estimated, 30 um: the light-load block sits beside the comparator's clock gate
Cw_pgood pgood vss 10f $ estimated, 100 um from the buffer to the light-load block
Cw_p1 p1 vss 10f $ estimated, 100 um from the clock generator to the stage's port
Cw_p2 p2 vss 10f $ estimated, 100 um from the clock generator to the stage's port
Cw_clk clk vss 20f $ estimated, 200 um from the pad to sequencer, comparator and light-load block
Cw_vout_sense vout vss 20f $ estimated, sense line from the stage output to the comparator

.ends railsc_core
