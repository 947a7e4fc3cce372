* sg13_${flavour} ${device} gate sweep, ${corner} at ${temp} C
.lib ${models}/${library} ${section}
.temp ${temp}
.option reltol=1e-6 abstol=${abstol}

vtop top 0 ${vtop}
vd d 0 ${vd}
vg g 0 ${vg_start}
${instances}

.control
set num_threads=1
save ${vectors}
dc vg ${vg_start} ${vg_stop} ${vg_step} vd ${vd_start} ${vd_stop} ${vd_step}
set wr_vecnames
set wr_singlescale
wrdata sweep.txt ${vectors}
.endc
.end
