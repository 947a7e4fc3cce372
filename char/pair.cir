* sg13_${flavour} matched pairs, mismatch seed ${seed}
.lib ${models}/${library} ${section}
.option seed=${seed}
.temp 27

vtop top 0 ${vtop}
vdn dn 0 ${vds}
vdp dp 0 ${vdp}
${instances}

.control
set num_threads=1
save ${vectors}
op
set wr_vecnames
set wr_singlescale
wrdata pair.txt ${vectors}
.endc
.end
