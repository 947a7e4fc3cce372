gigbuf_lv headroom, Vds - Vdsat of every stacked device at one output level
.include $ROOT/spice/gbl_bias.spice
.include $ROOT/spice/gbl_tmctl.spice
.include $ROOT/spice/gbl_core.spice
.include $ROOT/spice/gbl_fold.spice
.include $ROOT/spice/gbl_abctl.spice
.include $ROOT/spice/gbl_out.spice
.include $ROOT/spice/gbl_amp.spice

* level -1, 0 and 1 put the output at 0.25 V, vdd/2 and vdd - 0.25 V
.param edge={level} vout={vdd/2 + edge*(vdd/2 - 0.25)}
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vsrc src 0 {vout}
rsrc src in 1k
vswap swapsrc 0 0
rswap swapsrc swap 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

* follower
xdut vdd vss in out out ibias swap en gbl_amp

rload out load 10k
cload out 0 20p
vload load 0 {vdd/2}

.options reltol=1e-5 gshunt=1e-10
.control
set num_threads=1
op

* input core
let margin_tail_p = abs(@n.xdut.xcore.xmptail.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xmptail.nsg13_lv_pmos[vdss])
let margin_pair_pa = abs(@n.xdut.xcore.xmpa.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xmpa.nsg13_lv_pmos[vdss])
let margin_pair_pb = abs(@n.xdut.xcore.xmpb.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xmpb.nsg13_lv_pmos[vdss])
let margin_tail_n = abs(@n.xdut.xcore.xmntail.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xmntail.nsg13_lv_nmos[vdss])
let margin_pair_na = abs(@n.xdut.xcore.xmna.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xmna.nsg13_lv_nmos[vdss])
let margin_pair_nb = abs(@n.xdut.xcore.xmnb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xmnb.nsg13_lv_nmos[vdss])
let margin_mirror_a = abs(@n.xdut.xcore.xmma.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xmma.nsg13_lv_pmos[vdss])
let margin_mirror_b = abs(@n.xdut.xcore.xmmb.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xmmb.nsg13_lv_pmos[vdss])
let margin_pcas_diode = abs(@n.xdut.xcore.xmcd.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xmcd.nsg13_lv_pmos[vdss])
let margin_pcas_out = abs(@n.xdut.xcore.xmco.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xmco.nsg13_lv_pmos[vdss])

* summing sinks and cascodes
let margin_sink_a = abs(@n.xdut.xfold.xmsa.nsg13_lv_nmos[vds]) - abs(@n.xdut.xfold.xmsa.nsg13_lv_nmos[vdss])
let margin_sink_b = abs(@n.xdut.xfold.xmsb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xfold.xmsb.nsg13_lv_nmos[vdss])
let margin_ncas_diode = abs(@n.xdut.xfold.xmcd.nsg13_lv_nmos[vds]) - abs(@n.xdut.xfold.xmcd.nsg13_lv_nmos[vdss])
let margin_ncas_out = abs(@n.xdut.xfold.xmco.nsg13_lv_nmos[vds]) - abs(@n.xdut.xfold.xmco.nsg13_lv_nmos[vdss])

* class-AB control and its stacks
let margin_float_p = abs(@n.xdut.xabctl.xmabp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xabctl.xmabp.nsg13_lv_pmos[vdss])
let margin_float_n = abs(@n.xdut.xabctl.xmabn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xabctl.xmabn.nsg13_lv_nmos[vdss])
let margin_iabp_source = abs(@n.xdut.xbias.xmiabp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmiabp.nsg13_lv_nmos[vdss])
let margin_iabn_source = abs(@n.xdut.xbias.xmiabn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmiabn.nsg13_lv_pmos[vdss])
let margin_stack_p_out = abs(@n.xdut.xabctl.xmsp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xabctl.xmsp1.nsg13_lv_pmos[vdss])
let margin_stack_p_float = abs(@n.xdut.xabctl.xmsp2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xabctl.xmsp2.nsg13_lv_pmos[vdss])
let margin_stack_n_out = abs(@n.xdut.xabctl.xmsn1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xabctl.xmsn1.nsg13_lv_nmos[vdss])
let margin_stack_n_float = abs(@n.xdut.xabctl.xmsn2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xabctl.xmsn2.nsg13_lv_nmos[vdss])

* output devices
let margin_out_pmos = abs(@n.xdut.xout.xmop.nsg13_lv_pmos[vds]) - abs(@n.xdut.xout.xmop.nsg13_lv_pmos[vdss])
let margin_out_nmos = abs(@n.xdut.xout.xmon.nsg13_lv_nmos[vds]) - abs(@n.xdut.xout.xmon.nsg13_lv_nmos[vdss])

* swap switches in the summing stacks, on at rest, so their drop rather than a margin
let drop_pswitch_mv = abs(@n.xdut.xcore.xmsbo.nsg13_lv_pmos[vds])*1e3
let drop_nswitch_mv = abs(@n.xdut.xfold.xmsao.nsg13_lv_nmos[vds])*1e3
let out_pmos_ua = abs(@n.xdut.xout.xmop.nsg13_lv_pmos[ids])*1e6
let out_nmos_ua = abs(@n.xdut.xout.xmon.nsg13_lv_nmos[ids])*1e6

* the output-branch cascodes' summed gm over that of both pairs, at least 4 where both conduct
let gm_cascodes = @n.xdut.xcore.xmco.nsg13_lv_pmos[gm] + @n.xdut.xfold.xmco.nsg13_lv_nmos[gm]
let gm_pairs = @n.xdut.xcore.xmpa.nsg13_lv_pmos[gm] + @n.xdut.xcore.xmna.nsg13_lv_nmos[gm]
let gm_ratio = gm_cascodes/gm_pairs

print margin_tail_p margin_pair_pa margin_pair_pb margin_tail_n margin_pair_na
print margin_pair_nb margin_mirror_a margin_mirror_b margin_pcas_diode margin_pcas_out
print margin_sink_a margin_sink_b margin_ncas_diode margin_ncas_out margin_float_p
print margin_float_n margin_iabp_source margin_iabn_source margin_stack_p_out margin_stack_p_float
print margin_stack_n_out margin_stack_n_float margin_out_pmos margin_out_nmos
print drop_pswitch_mv drop_nswitch_mv out_pmos_ua out_nmos_ua gm_ratio
.endc
.end
