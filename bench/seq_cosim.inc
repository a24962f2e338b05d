* Sequencer through d_cosim, for the whole-circuit benches

* The deck defines the model seq_model (d_cosim) with the library's path
* under $ROOT, which signoff expands in the deck alone.
.subckt railsc_seq clk en above run ss_release ss_bypass check pgood vin vss
Ain [clk en above] [dclk den dabove] seq_adc
Aseq [dabove den dclk] [dpgood dcheck dbypass drelease drun] seq_model
Aout [drun drelease dbypass dcheck dpgood] [run ss_release ss_bypass check pgood] seq_dac
.model seq_adc adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p
.model seq_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.ends railsc_seq
