* gigbuf_lv unity-gain buffer

.subckt gigbuf_lv vdd vss in out ibias swap en
xamp vdd vss in out out ibias swap en gbl_amp
.ends gigbuf_lv
