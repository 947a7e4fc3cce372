* gb_amp as its Verilog-A model, fitted parameters from the deck's .param lines

.subckt gb_amp vdd vss inp inm out ibias swap en
Namp vdd vss inp inm out ibias swap en gigbuf_amp_fit
.model gigbuf_amp_fit gigbuf_amp a0={model_a0} fp1={model_fp1} rout={model_rout}
+ slew_rise={model_slew_rise} slew_fall={model_slew_fall}
+ sharp_rise={model_sharp_rise} sharp_fall={model_sharp_fall}
+ vout_high={model_vout_high} vout_low={model_vout_low}
+ vos={model_vos} vos_fixed={model_vos_fixed} iq={model_iq} rbias={model_rbias}
.ends gb_amp
