* gigbuf unity-gain buffer

.subckt gigbuf vdd vss in out ibias swap
xamp vdd vss in out out ibias swap gb_amp
.ends gigbuf
