# LEF abstract of the gigbuf macro, every wire under one obstruction
gds readonly true
gds read build/gds/gigbuf.gds
load gigbuf
lef write build/lef/gigbuf.lef -hide
quit -noprompt
