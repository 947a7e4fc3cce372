gigbuf headroom, Vds - Vdsat of every stacked device at {vout}
* every leaf, so that a configuration listing only some of them still has the rest
.include $ROOT/spice/gb_bias.spice
.include $ROOT/spice/gb_tmctl.spice
.include $ROOT/spice/gb_core.spice
.include $ROOT/spice/gb_fold.spice
.include $ROOT/spice/gb_abctl.spice
.include $ROOT/spice/gb_out.spice
.include $ROOT/spice/gb_amp.spice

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
xdut vdd vss in out out ibias swap en gb_amp

rload out load 10k
cload out 0 20p
vload load 0 1.65

.options reltol=1e-5 gshunt=1e-10
.control
set num_threads=1
op

* input core
let margin_tail = @n.xdut.xcore.xmtail.nsg13_hv_pmos[vds] - @n.xdut.xcore.xmtail.nsg13_hv_pmos[vdss]
let margin_pair_a = @n.xdut.xcore.xmpa.nsg13_hv_pmos[vds] - @n.xdut.xcore.xmpa.nsg13_hv_pmos[vdss]
let margin_pair_b = @n.xdut.xcore.xmpb.nsg13_hv_pmos[vds] - @n.xdut.xcore.xmpb.nsg13_hv_pmos[vdss]
let margin_mirror_a = @n.xdut.xcore.xmma.nsg13_hv_pmos[vds] - @n.xdut.xcore.xmma.nsg13_hv_pmos[vdss]
let margin_mirror_b = @n.xdut.xcore.xmmb.nsg13_hv_pmos[vds] - @n.xdut.xcore.xmmb.nsg13_hv_pmos[vdss]
let margin_pcas_diode = @n.xdut.xcore.xmcd.nsg13_hv_pmos[vds] - @n.xdut.xcore.xmcd.nsg13_hv_pmos[vdss]
let margin_pcas_out = @n.xdut.xcore.xmco.nsg13_hv_pmos[vds] - @n.xdut.xcore.xmco.nsg13_hv_pmos[vdss]

* folding sinks and cascodes
let margin_sink_a = @n.xdut.xfold.xmsa.nsg13_hv_nmos[vds] - @n.xdut.xfold.xmsa.nsg13_hv_nmos[vdss]
let margin_sink_b = @n.xdut.xfold.xmsb.nsg13_hv_nmos[vds] - @n.xdut.xfold.xmsb.nsg13_hv_nmos[vdss]
let margin_ncas_diode = @n.xdut.xfold.xmcd.nsg13_hv_nmos[vds] - @n.xdut.xfold.xmcd.nsg13_hv_nmos[vdss]
let margin_ncas_out = @n.xdut.xfold.xmco.nsg13_hv_nmos[vds] - @n.xdut.xfold.xmco.nsg13_hv_nmos[vdss]

* output devices
let margin_out_pmos = @n.xdut.xout.xmop.nsg13_hv_pmos[vds] - @n.xdut.xout.xmop.nsg13_hv_pmos[vdss]
let margin_out_nmos = @n.xdut.xout.xmon.nsg13_hv_nmos[vds] - @n.xdut.xout.xmon.nsg13_hv_nmos[vdss]
let out_nmos_ua = @n.xdut.xout.xmon.nsg13_hv_nmos[ids]*1e6
let out_pmos_ua = @n.xdut.xout.xmop.nsg13_hv_pmos[ids]*1e6

* sink replica and its cascode in the bias
let margin_bias_sink = @n.xdut.xbias.xmsink.nsg13_hv_nmos[vds] - @n.xdut.xbias.xmsink.nsg13_hv_nmos[vdss]
let margin_bias_ncas = @n.xdut.xbias.xmsink_c.nsg13_hv_nmos[vds] - @n.xdut.xbias.xmsink_c.nsg13_hv_nmos[vdss]

print margin_tail margin_pair_a margin_pair_b margin_mirror_a margin_mirror_b
print margin_pcas_diode margin_pcas_out margin_sink_a margin_sink_b
print margin_ncas_diode margin_ncas_out margin_out_pmos margin_out_nmos
print margin_bias_sink margin_bias_ncas
print out_nmos_ua out_pmos_ua
.endc
.end
