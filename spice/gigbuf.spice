* gigbuf unity-gain buffer

.subckt gigbuf vdd vss in out ibias swap en
xamp vdd vss in out out ibias swap en gb_amp
.ends gigbuf
