* sg13_${flavour} gate capacitance from the AC gate current, tt at 27 C
.lib ${models}/${library} ${section}
.temp 27

vtop top 0 ${vtop}
vdn dn 0 ${vds}
vdp dp 0 ${vdp}
vgn gn 0 dc ${vgn} ac 1
vgp gp 0 dc ${vgp} ac 1
xn dn gn 0 0 ${nmos} w=${width}u l=${length}u ng=1
xp dp gp top top ${pmos} w=${width}u l=${length}u ng=1

.control
set num_threads=1
op
set wr_vecnames
set wr_singlescale
wrdata gate_op.txt ${vectors}
ac lin 1 ${frequency} ${frequency}
let cin_nmos = imag(-i(vgn))/(2*pi*${frequency})
let cin_pmos = imag(-i(vgp))/(2*pi*${frequency})
wrdata gate_ac.txt cin_nmos cin_pmos
.endc
.end
