# Design notes

Failures met while bringing up the first cut, each with its cause and fix. Figures come from `signoff sim signoff/gigbuf.toml BENCH --corner CORNER` on the schematic unless a note says otherwise.

## Folding sinks in triode at the first operating point

The first operating point at tt had both sinks at Vds = 0.20 V against a Vdsat of 0.28 V, so they carried 75 uA instead of 80 uA and the branches ran at 44 uA. The NMOS cascode gate diode gave too low a voltage for sinks of that Vdsat. The sinks were doubled in width (192 um / 6 um, Vdsat about 0.22 V) and the cascode-gate diode was made weaker, which leaves about 0.15 V across each sink at tt and 0.13 V at ss_cold.

## Quiescent current 47% over its target

The first cut idled at 221 uA in each output device instead of 150 uA. The translinear stacks were scaled copies of the output devices, but the stack diodes sit at Vds = 0.75 V while the output devices sit at 1.65 V, and at L = 0.5 um the NMOS gm/gds is only about 50. The extra Vds alone raised the current by a fifth, and the loop moved Vgs the rest of the way. The stack diodes were widened by 1.5 (15 um PMOS, 6 um NMOS) to take the bias back to 150 uA at tt. The ratio is systematic and tracks over corners (iq bench, 0.86 to 1.16 of typical).

## Fingers wider than the model allows

The sg13_hv models are characterized for fingers up to 10 um, and the first cut had 16 um fingers in the pair and 15 um in one stack diode. Every device was re-fingered to 10 um or less.

## Output-side PMOS cascode near triode at ss_hot

At ss_hot and 0.3 V out the output PMOS runs at 66 uA with a small Vsg, gp rises, and the output-side PMOS cascode had only 0.03 V of Vds - Vdsat (gain bench). The mirror had a Vdsat of 0.27 V and took 0.39 V of the headroom above gp. It was widened to 160 um / 4 um (Vdsat about 0.21 V, same length, so the same offset share) and the PMOS cascode gate was raised, which gives 0.10 V at ss_hot.

## Floating source of the diode branch

The mirror's Vsg is larger than the output PMOS's, so dio sits about 0.2 V below gp and the PMOS half of the floating source in the diode branch is nearly off. Its NMOS half then carried the whole 50 uA, dion fell well below gn, and the diode-side NMOS cascode kept only 0.06 V at ss_hot. The NMOS half was made twice as wide as the class-AB pair's NMOS, which puts dion close to gn (0.14 V margin at ss_hot).

## Operating point not found at the cold corners

Every bench logged failed gmin stepping, and at ss_cold and ff_cold source stepping failed too. ngspice then fell back to a transient operating point. In the follower benches that still reached the right state, but a 30-sample offset run at ff_cold lost 7 samples to 'timestep too small', and the first gain bench, which opened the loop with a 1 TH inductor, settled into an open-loop state at ss_cold and read -127 dB. The PSP devices do not take part in ngspice's gmin stepping, so every node is now shunted by 1e-10 S (`gshunt`, 10 GOhm to ground). With 1e-11 S the ss_cold runs at reltol = 1e-5 still fell back. With 1e-10 S no operating point fell back to the transient in 153 runs of the offset, gain, function, settle, stability, noise and supply benches at the four corners, and the sign-off run reports no fallback. Its effect is far below the figures: about 240 pA into gp, under 1 uV at the input, and 0.004 dB of gain.

The gain bench no longer opens the loop with an inductor. It drives a 1 V AC source in series with the inm gate, so the loop stays closed at DC and the operating point is the follower's own, and at 1 Hz the gate draws no current, so -v(out)/v(inm) is the open-loop gain.

## Stacks short of 100 mV at ff, 105 C

The headroom deck (`signoff sim crossings/crossings.toml headroom --corner C --schematic --at vout=0.2,0.3,1.0,1.6`, schematic) found the first cut short of the 100 mV of Vds - Vdsat we budget for every stacked device. At ff, 105 C and 3.0 V the output-side PMOS cascode had -6 mV at 0.3 V out, the NMOS cascodes 22 mV (diode side) and 10 mV (output side, 1.6 V out), and the output NMOS 95 mV at 0.3 V out. At ss_hot the output NMOS had -12 mV at 0.2 V out, and the mirror sat at 88 to 105 mV at every corner.

There were two causes. First, the stacks had too little room in all, whatever the cascode gates did. Above gp, the Vsg of the output PMOS at its smallest current (73 uA at 0.3 V out, 0.55 V at ff, 105 C) has to hold the mirror's Vdsat (0.26 V), the swap switch (0.02 V), the cascode's Vdsat (0.18 V) and 0.2 V of margin, and it was 108 mV short. Below gn, the output NMOS at rest (Vgs 0.63 V) was 8 mV short, and widening it for the 0.3 V point made that worse. Second, the NMOS cascode gate came from a 1/1.8 um diode in strong inversion. Its Vgs barely falls with heat while the cascodes' Vgs does, so the sinks gained margin from 131 mV at ss_cold to 184 mV at ff, 105 C and the cascodes lost it.

We made room first. The output PMOS went from 150 um to 40 um, which raises its Vsg at 0.3 V out from 0.55 V to 0.75 V at ff, 105 C. The output NMOS went from 60 um to 100 um, for 100 mV at 0.3 V out and 250 uA. The stack diodes were trimmed to 3.5 um and 7 um to bring the quiescent current back to 152 uA at tt. In gb_fold the sinks were doubled in width (Vdsat from 0.25 V to 0.21 V at ff, 105 C), the NMOS cascodes went to 80 um (0.17 V to 0.16 V) and the NMOS swap switches to 20 um.

The cascode gates now come from a cascode replica at the cascodes' own current density, stacked on a long device held in triode by the same gate (XMncas on XMncas_b and XMpcas on XMpcas_t in gb_bias). The replica's Vgs follows the cascodes' over process and heat, so the triode drop alone sets the Vds of the sinks (0.29 to 0.34 V) and of the mirror with its switch (0.37 to 0.44 V), and both drops follow the Vdsat of sinks and mirror. A lone 2/0.5 um diode tracked just as flatly but left the sinks 75 mV into triode. The sink gate now comes from an eighth of a sink under a fifth of a cascode, so the replica sits at the sinks' Vds. Its two devices have margins of their own in the deck.

Worst margin of each stacked device over 0.3, 1.0 and 1.6 V out, in mV, with the sink sizes of the next note (headroom deck, schematic, ff_hot being ff, 105 C, 3.0 V):

| Device | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tail | 715 | 409 | 347 | 1057 | 518 |
| pair | 623 | 533 | 726 | 611 | 425 |
| mirror | 141 | 138 | 129 | 148 | 152 |
| PMOS cascode, diode side | 414 | 340 | 513 | 397 | 229 |
| PMOS cascode, output side | 335 | 258 | 432 | 320 | 138 |
| sinks | 112 | 109 | 104 | 118 | 119 |
| NMOS cascode, diode side | 336 | 301 | 423 | 304 | 171 |
| NMOS cascode, output side | 284 | 238 | 377 | 254 | 112 |
| output PMOS | 1445 | 1119 | 1161 | 1749 | 1118 |
| output NMOS | 136 | 106 | 146 | 146 | 109 |
| bias sink replica | 118 | 117 | 111 | 123 | 126 |
| bias cascode replica | 299 | 229 | 389 | 282 | 127 |
| output NMOS at 0.2 V out | 34 | 3 | 43 | 43 | 6 |

The output NMOS keeps only 3 to 43 mV at 0.2 V out, and 50 mV there is out of reach with this stack. At 105 C the model's Vdsat does not fall below about 0.145 V even in weak inversion, so 50 mV at 0.2 V out and 235 uA takes an output NMOS of about 550 um. Its Vgs at rest would then be about 0.11 V lower at ff, 105 C, where the stack under gn has only about 30 mV to spare.

A lone sg13_hv NMOS (L = 0.5 um) at 235 uA, Vds = 0.2 V and 105 C shows the floor (ngspice operating point, Vds - Vdsat from the model's own vdss, mos_ss and mos_ff):

| Width | 100 um | 200 um | 400 um | 800 um | 1600 um |
|---|---|---|---|---|---|
| Vds - Vdsat, ss | 3 mV | 29 mV | 46 mV | 56 mV | 61 mV |
| Vds - Vdsat, ff | 7 mV | 32 mV | 47 mV | 56 mV | 62 mV |

So 50 mV asks for five times today's width and the margin can never pass about 65 mV at 0.2 V out. We keep the 100 um device. The case stays open in the pending list, because the two budgets (50 mV at 0.2 V out, and 100 mV for the NMOS cascode under gn at 1.6 V out and ff, 105 C) cannot both be met by sizing this stack. The rows are not affected: the staircase from 0.2 V settles within 0.012 mV (function bench) and the gain row is stated at 0.3 V out and above.

The gain bench no longer probes any device, because the extracted core renumbers its devices. It keeps the AC gain and the output device currents, and every margin is printed by the headroom deck, which runs only with `--schematic`.

## Longer sinks for the stretch rows

After the headroom repair the input noise at 10 kHz and ss_hot was 35.0 nV/rtHz (`signoff sim signoff/gigbuf.toml noise --corner ss_hot --schematic`), with 17.7 nV/rtHz from each sink, 13.1 from each pair device and 10.9 from each mirror device. The offset 3-sigma at ss_hot was 2.47 mV (`signoff sim signoff/gigbuf.toml offset --corner ss_hot --schematic`), down from 3.14 mV with the first-cut sinks. At 10 kHz and 105 C about half of a sink's noise power is flicker, and at a fixed W/L that part falls with gate area while Vdsat and the thermal part stay.

We made one attempt. The sinks went from 384/6 um to 768/12 um, the same W/L and so the same Vdsat and headroom, at four times the area. The sink replica and the two mirrors of nsink in gb_bias went to L = 12 um with them.

| Figure at ss_hot (schematic) | Before | After |
|---|---|---|
| Input noise at 10 kHz | 35.0 nV/rtHz | 31.3 nV/rtHz |
| of which each sink | 17.7 nV/rtHz | 13.8 nV/rtHz |
| Offset 3-sigma, 30 samples | 2.47 mV | 2.13 mV |

The change was kept, since both figures improved and every row and headroom target still held. The offset stretch row is met and the noise stretch row is still missed. The sinks' thermal noise alone would give about 12.2 nV/rtHz each at their present gm, and the row needs about 12.3 or less from each with the pair and mirror as they are. Less sink gm means a higher Vdsat, which costs headroom that the stack under gn does not have at ff, 105 C. By hand, source degeneration with rppd fares no better, because the 30 mV left would allow about 400 Ohm and that lowers a sink's noise by about a tenth. It was not simulated then, and the simulation that followed agrees (note after next).

Worst figure of each row over tt, ss_hot, ss_cold and ff_cold with both changes (`signoff sim signoff/gigbuf.toml BENCH --corner C --schematic`):

| Row | Limit | Worst | Where |
|---|---|---|---|
| offset_3sigma, offset_3sigma_stretch | 6 mV, 3 mV | 2.13 mV | ss_hot |
| testmode_readback | 0.5 mV | 0.045 mV | ff_cold |
| dc_gain | at least 75 dB | 96.0 dB | ss_hot, 0.3 V out |
| phase_margin | at least 55 deg | 72.4 deg | ff_cold, 30 pF |
| gain_margin | at least 10 dB | 16.9 dB | ff_cold, 5 pF |
| settling | 1.5 us | 0.346 us | ss_hot |
| supply_current | 500 uA | 387.5 uA | tt |
| iq_spread | 0.5 to 2 | 0.91 to 1.12 | ss_cold, ff_cold |
| function, function_tt | 1 mV | 0.012 mV | ss_hot |
| startup | 1 mV | 0.0054 mV | ss_hot |
| noise_10k (stretch) | 30 nV/rtHz | 31.3 nV/rtHz, missed | ss_hot |

The summed cascode gm in the output branch is 4.25 to 4.4 times that of one pair device at every corner. The rising edge slews at 4.98 V/us at ss_hot, as it did before both changes, against a budget of 5 V/us.

The sinks were later shortened to 640/10 um at the same W/L, to cut the gate charge on nsink for the wake from power-down. The margins in the table above move by 2 mV or less, the offset 3-sigma at ss_hot reads 2.19 mV and the noise 31.8 nV/rtHz. The record "Input noise at 10 kHz: three attempts" (section "Size of the sinks") gives the figures. They went back to 768/12 um with the larger pair (see "Larger pair and mirror"), once the ready signal no longer waited on the sinks' gate charge.

## Degenerated sinks out of replica headroom

Source degeneration of the sinks with rppd (eight 2.4 kOhm units in parallel under each 1536/12 um sink, so 300 Ohm, and one unit under each leg on nsink) brought the noise at ss_hot only to 30.8 nV/rtHz, and it took the headroom of the sink replica in gb_bias. The cascode above the replica (XMsink_c) fell from 127 mV to 90 mV at ff, 105 C (headroom deck, schematic).

The cause is the replica stack. XMsink_c sits between nsink and the replica's drain, and that drain is held at the sinks' Vds by the cascode gate. The wider sink lowers its own Vgs by about 60 mV, which the resistor's 24 mV does not make up, so nsink falls and XMsink_c loses its room. Narrowing XMsink_c only moves the room between the two replica devices (at 12 um they keep 104 and 99 mV), and more resistance runs the sinks themselves short (72 mV at 700 Ohm, for 29.4 nV/rtHz). We dropped the degeneration. The sweep is in the record "Input noise at 10 kHz: three attempts" (section "Attempt 2").

## Tail raised through the reference: NMOS cascode short at ff, 105 C

Narrowing the PMOS reference XMpref from 16 um to 13 um raised the tail from 61 uA to 75 uA, and every other leg on ptail with it. The NMOS cascode gate leg then ran at 12.3 uA, its triode device dropped more, and the NMOS cascode sources moved up. The output-side NMOS cascode kept only 90 mV at ff, 105 C and 1.6 V out, and the supply current rose to 465 uA at tt, while the noise at ss_hot fell only to 30.5 nV/rtHz because the pair's own noise is mostly flicker. We did not keep the change. Holding the cascode would need the cascode gate leg (XMncas_p) and the NMOS stack feed (XMiabn) re-sized against the new reference, outside the folding stage.

## Offset groups that did not add up

A run of the offset bench at ss_hot with mismatch on one group at a time (mm_ok=0 on every other MOS device) read pair 0.40 mV, sinks 0.43 mV, mirror 0.23 mV and the rest 0.03 mV of sigma on 30 samples, while the whole first-cut buffer read 1.01 mV. The root sum of the parts is 0.63 mV. The script `crossings/offset_groups.py` reruns this (`make review`) and writes `doc/offset_groups.md`.

The cause is the draws themselves, not a missing group or an interaction. A kit device with mm_ok=0 takes no random numbers, so in every group run the devices of the group take the first draws of each sample. The pair, the sinks and the mirror are then driven by the same numbers, and their offsets are correlated from -1.00 to +0.93 over the samples. Their three sigmas are one estimate, with one sampling error, and on seeds 1 to 30 it happened to read low. To give each device its own draws we put beside every device that loses its mismatch a copy with all four terminals on vss, which takes the draws in its place. Every device that keeps its mismatch then sees exactly the numbers it sees in the whole run. On the first-cut circuit at ss_hot (schematic, `offset_groups.py --samples 150`, run on that commit):

| Mismatch on | Plain mm_ok=0 | Draws kept in place |
|---|---|---|
| pair | 0.469 mV | 0.584 mV |
| sinks | 0.496 mV | 0.644 mV |
| mirror | 0.265 mV | 0.314 mV |
| rest | 0.026 mV | 0.022 mV |
| root sum | 0.733 mV | 0.925 mV |
| whole buffer | 0.897 mV | 0.897 mV |

With the draws kept in place the four shares add up to the whole buffer sample by sample within 4.6 uV rms, so the offset is linear in the mismatch and no group is left out. The group correlations fall to 0.15 or less.

The rest is sampling. With 30 samples a sigma is known to about 13% (one standard error), so whole-buffer figures of 0.82 to 1.01 mV from different sets of 30 seeds lie within that spread. A lone pair of the pair's size at tt (two diode-connected 160/1.5 um PMOS at 30 uA, not the buffer) gives a Vgs sigma of 0.44 to 0.56 mV in blocks of 150 seeds and 0.48 to 0.52 mV over 600 seeds, whichever draws it takes. That is above the 0.41 mV that the threshold term alone gives (4.5 mV um over the square root of 240 um2, times the square root of 2). The kit draws a length error of 3 nm for each instance whatever its area, and at L = 1.5 um it adds a current-factor term that area does not shrink. Note that the extracted core has one instance per finger, so this term averages over 16 fingers there, and the extracted offset reads lower than the schematic (1.83 mV against 2.13 mV 3-sigma at ss_hot).

With the 320/3 um pair and the 171/4.275 um mirror (`make review`, ss_hot, 30 samples, schematic, draws kept in place) the shares read pair 0.27, sinks 0.31, mirror 0.28 and the rest 0.017 mV of sigma, 0.55 mV for the whole buffer, and they add up to it sample by sample within 2.2 uV rms (`doc/offset_groups.md`).

## Small-step ringing

The 10 mV step at 1.0 V into 5 pF alone (bench `smallstep` in `crossings/crossings.toml`, `make review`, extracted core) overshot by 0.85% at ff_cold and 0.02% at ss_hot with the 160/1.5 um pair, on both edges, and settled to 0.1 mV in 67 ns and 128 ns. With the 320/3 um pair and the larger mirror, whose phase margin is 60.8 deg at worst, it overshoots by 6.9% at ff_cold and 2.8% at ss_hot and settles to 0.1 mV in 100 and 145 ns. There is no ringing beyond the first overshoot, which agrees with a gain margin of 21 dB at 5 pF.

## Drawn core

The first core was drawn by `layout/gb_core.py` with the kit's PCells, 51.1 by 114.9 um (5871 um2), with the pair four 40 um units a side, ABBA over BAAB in its own well, and the mirror eight 20 um units a side over four rows, both with dummies at the row ends. The redraw for the larger pair is described under "Larger pair and mirror". Magic's extraction counts every gate's area as a capacitor from poly to the well as well, which the transistor model already holds, so the extracted netlist carries about 265 fF more than the wiring (160 fF from dio to vdd, 35 fF from each pair gate to tail). We keep it, because it errs on the slow side.

## Model leaving slew too gently

The first model limited its input stage with a tanh, as a bipolar pair would. It met model_settling at every corner, but at ff_cold it settled 11.1% faster than the transistors (0.251 against 0.283 us, `signoff sim signoff/gigbuf.toml model --corner ff_cold`, extracted core), and at tt 5.7% slower. The transistors overshoot by about 8 mV as the rising edge leaves slewing, which the tanh never does.

A limit of the form x / (1 + |x|^n)^(1/n) lets the sharpness n set how abruptly the loop leaves slewing. With one n for both edges, no value suited every corner. Refitting slew for each n and running the settle stimulus gave these errors of the worst edge (model minus transistors, from the run folders of the four corners, extracted core):

| n | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 1.0 | +4.6% | +14.2% | +11.9% | -0.0% |
| 1.5 | -1.5% | +8.7% | +5.9% | -6.4% |
| 2.0 | -4.4% | +5.8% | +3.3% | -9.3% |

At tt, ss_hot and ss_cold the model's falling edge was 9 to 20% slow whatever n was, while the rising edge wanted a different n at each corner, so the two edges needed their own n. The errors on the fitting step had the same sign as those on the settle stimulus and lay within 3 points of them, so we fit the sharpness of each edge on the fitting step, by bisection between 1 and 16, and keep the settle stimulus for the comparison alone. The model then meets model_settling within 0.9% at every corner. The falling edge at tt and ss_cold, and both edges at ss_hot, end at the bound of 16, which is a hard limit. There the transistors leave slewing faster than any such limit does, most likely because the output devices' transconductance rises with the slewing current while the model's rout stays fixed. The fitting step still settles within 1% of the transistors at those corners.

## Power-down

The enable pin `en` turns the buffer on. `gb_tmctl` buffers it into `off` and `offb`. While `en` is low, `gb_bias` shorts `ibias` to vss and pulls every bias line to the rail that turns its devices off (ptail, pcas and iabp to vdd, nsink, ncas and iabn to vss), and `gb_out` pulls gp to vdd and gn to vss. Every leg then has a device with no gate drive, so nothing is held elsewhere and no device needs its drain cut. The floating class-AB pair is off as well, because its gates sit on iabp and iabn. `swb` is a NAND of `swap` and `offb`, so the switches rest in the normal mode while off and a floating `swap` pin draws nothing through the gate.

### Keepers that did not hold an open pin

The first cut gave both pins a keeper, a pull-down gated by the pin's own inverter, so that neither drew current in any state. With both pins open and the supply switched on at once (`tran ... uic` on the off bench's netlist at tt, extracted core), `en` was lifted through the gate capacitance of its inverter's PMOS, settled at 1.70 V, and the buffer drew 386 uA. A keeper holds a pin low only if the pin starts low. Both pins now have plain weak pull-downs (0.5/20 um). With the pin high each draws 4.4 uA at ss_hot to 12.0 uA at ff_cold (operating point of the wake bench's circuit with both pins at vdd, the four corners, extracted core), and the one on `swap` is gated by `offb`, so it draws nothing while the buffer is off. The same open-pin run then gives 34 pA from vdd, with `en` at 0 V. With vdd ramped over 10 us instead, `en` peaks at 0.29 V and the buffer stays off. The pull-down on `en` draws its 4 to 12 uA from the pin's driver while the buffer is on, which is not counted in the supply current.

### Off-state current read as the convergence shunt

The first off bench read 57 nA into vdd at tt on the schematic and 164 nA with the extracted core. Every device then drew under 4 nA. The rest was the 1e-10 S shunt that the benches put on every node for convergence, which includes the inner nodes of each device. That is about 170 nodes at vdd on the schematic and 500 with the extracted core, which has a device a finger. The off-state benches now use 1e-12 S, with which the same operating point reads 0.6 nA (1e-14 S gives 28 pA). No off-state operating point needed the heavier shunt.

### Leakage read from a stepped output

A leakage bench that stepped `out` from 0 to 1.65 V and then to vdd in one transient read 53 nA at ss_hot and at ff, 105 C, 3.0 V, against 2.3 nA at the operating point. The Miller capacitors' plates (cp and cn) float while off, so a step of `out` carries them along, cp goes above vdd until its junction clamps it, and its slow recovery flows through the capacitor into `out`. At ff, 105 C, 3.0 V the current was 180 nA 1 us after the step and still 8.7 nA 50 us after it. This is a real current after another driver moves the bus, but it is not leakage. The bench now holds `out` at each level from the operating point on, one run a level, and reads the current after 10 us.

### Wake

The plan expected 70 to 100 pF on the nsink line and a plain restart of 5 to 9 us. With the 768/12 um sinks of the time, the line charged 0.66 V in 2 us from its 10 uA leg, about 30 pF over the swing, because below threshold the sinks' gates see only part of their oxide capacitance. A plain restart woke in 3.0 to 3.3 us (wake bench, extracted core, the four corners), so neither a held line nor a boost was needed. With the sinks at 640/10 um it wakes in 2.32 to 2.45 us at the four corners (`signoff run signoff/gigbuf.toml`) and in 2.30 to 2.42 us at the crossings and ss_cold (`make crossings`), all with the extracted core.

That plain restart did not go straight to its level. The output rose from the tester's 1.65 V to 2.34 to 2.42 V within 0.2 us of the edge, while only the part of the bias fed from ptail was up, fell to within 3 mV of vss about 2 us after the edge as nsink brought up the folding sinks and the PMOS cascode gate, and then slewed to 1.0 V. The wake sequence below replaced it.

## Wake sequence

`en` now enters through a Schmitt trigger (six sg13_hv devices of L = 2 um). `hold` is `off` or not `rdy`, and it keeps the output gates at their rails, the translinear lines at theirs, both Miller plates clamped, and both pair gates on `in`. The bias legs start with `en`. A 60 uA boost, a ptail mirror switched off by `rdy`, charges nsink. `rdy` comes from a copy of a sink, 7/6 of the replica under its own cascode, mirrored against one bench current, so it rises once the sinks carry 6/7 of their working current. The detector's node is reset by `off` and held low by two long diodes while `en` is high, so a bench current that is missing when `en` rises leaves the buffer held; one lost after `rdy` has risen is not detected. When `hold` falls, the output and translinear lines are released and the pair's feedback gate moves to `inm` at once.

Every figure in this section is from the wake bench with the internal nodes saved (a scratch copy of `bench/wake.spice` with `save all`), on the schematic with the 320/3 um pair, at tt unless stated.

### Enable thresholds and a late bench current

The trigger's six devices were sized on a scratch deck of the trigger alone, then checked in the buffer by `make crossings` (extracted core, every locked corner and crossing): `en` switches the buffer on at 1.84 to 2.19 V and off at 1.02 to 1.23 V, a hysteresis of 0.80 to 0.96 V against a budget of 0.3 V. Over a slow ramp up and down, the largest 100 ns mean of the supply current is 1.25 to 1.28 times the on-state current. Spikes of 2.1 to 3.4 mA and a few ns come with each switching and carry little charge. With a 20 us falling ramp ngspice stopped on 'timestep too small' at tt just as the trigger regenerated at its falling threshold, with any tolerance or iteration limit we tried, so that deck falls over 19 us. With `en` high and no bench current, `out` stays within 0.024 mV of the load's level, and once the current arrives the buffer wakes 0.77 to 0.87 us later with at most 8.7 mV of excursion.

### Tail held until ready

The plan held the tail device on a line of its own until `rdy`. When the tail then turned on, its source moved by about 0.85 V, and the pair's gate capacitance to the tail and to its well carried that step into `inm`, which is `out`, while nothing drove `out`. The kick was 15 mV with the 160/1.5 um pair and 76 mV with the 320/3 um pair, upward, at 0.2 V in. Holding the pair's feedback gate on `inp` while `hold` is high fixes it. The gate switches of each pair gate became a two-way selector (`sela`, `selb` and their complements from gb_tmctl), both gates take `in` while held, and the tail runs from the start of the wake, so its step goes into the input's own source. With the tail still held and released at `rdy`, the selectors alone left 65 to 110 mV, because the tail then came up together with the output. The tail's held line (`ptailh`) was dropped.

### Miller plates that followed the bus

After a power-down with 0.2 V in, the load pulled `out` to 1.65 V and carried both floating Miller plates up with it. On the next wake the NMOS cascode pulled cn back to the folding node, and `out` dipped by 167 mV through the capacitor. Both plates are now clamped while `hold` is high (cp to vdd, cn to vss), which also turns the Miller capacitors into plain capacitors for another driver on the bus.

### Floating pair released at once

Released in one step, the translinear lines turned the floating pair on hard while gp and gn were still at their rails. The floating NMOS pulled gp below its working level before gn came up, the output PMOS conducted alone, and `out` jumped up by 85 to 130 mV, with 1.6 mA from the supply. A MOS capacitor on each translinear line slows the lines down. Too slow, and the output stage stays off while the loop winds up, which gave 50 mV of undershoot at 1.6 V in with 40/20 um capacitors. The worst excursion over tt, ss_hot, ss_cold, ff_cold and ff, 105 C, 3.0 V, with the feedback closed at `rdy`, against the capacitors' gate width (L = 20 um), on the schematic of the final circuit:

| Width | 5 um | 7 um | 9 um | 10 um | 11 um | 12 um | 14 um |
|---|---|---|---|---|---|---|---|
| Worst excursion | 67.0 mV | 41.3 mV | 23.7 mV | 17.0 mV | 17.6 mV | 22.5 mV | 32.5 mV |

We keep 10 um. The optimum moved with the circuit: before the mirror grew and the Miller capacitors shrank, 6 to 8 um gave 9 mV and 10 um 19 mV. With the extracted core, 10 um gives 6 to 21 mV over the same five corners (ff, 105 C, 3.0 V the worst).

### Feedback closed after a delay

A timer that closed the loop some 190 ns after `rdy`, once the translinear lines had ramped, left the output stage running open loop in the meantime. The folding stage's own imbalance then moved `out` by up to 70 mV at ff, 105 C, 3.0 V. Closing the loop with `hold` was better at every corner, and the timer was dropped.

### Dip at power-down

With equal pulls on gp and gn, gp reached vdd first, the output NMOS conducted alone for a few ns, and `out` dipped by 13 mV at each power-down. The gn pull is now twice as wide, because gn carries the larger output device.

### Step at power-down

With the extracted core, the largest excursion left is at power-down rather than at wake. When `hold` clamps the Miller plates, cp rises by about 0.4 V and cn falls by about 0.3 V, and `out`, no longer driven, takes the difference through the two capacitors: it steps up by some 60 mV within 3 ns, from 1.6 V to 1.667 V at ss_cold, 16.8 mV past the load's level, and the load then pulls it back (wake bench, `signoff run signoff/gigbuf.toml`). At the crossing with slow devices and fast passives (ss, 105 C, 3.0 V) the same step reads 28.4 mV (`make crossings`), under the 30 mV budget and the 100 mV row. Clamping cn harder or cp softer would trade this against the floating plates that the clamps are there to stop.

### Swap step

Asserting `swap` with the buffer on reconfigures the whole first stage at once, so `out` at 1.6 V in steps by +28 and -13 mV for about 50 ns at ff_cold and by +14 and -5 mV at ss_hot before it settles (the function bench's swap at 16 us with `out` saved, schematic). The landed circuit before the wake sequence stepped by +35 and -22 mV in the same run. No row covers it, since the test mode is static and the tester reads after the swap has settled.

### Sinks past their working current when `rdy` rises

The detector trips at 6/7 of the working current on an operating point, but during a wake `rdy` rises 60 to 80 ns later, while the boost still charges nsink. The sinks then carry 1.2 to 1.3 times their working current, which the bench prints as `sink_ratio_at_rdy`, and nsink settles back over some 0.4 us. The loop is closed by then and the output does not show it.

### Start-up stopped by the time step

With the extracted core, the startup bench at tt stopped on 'timestep too small' 0.1 us after the sequence released the loop, with the supply at 1.2 V on its way up. 500 Newton iterations in the transient (`itl4`), a second-order integration limit and KLU all stopped at the same point. A largest step of 5 ns instead of 20 ns passes it at every corner, with the same final error.

### Off-state operating point at ff_cold

With the extracted 320/3 um core, the off bench's operating point at ff_cold failed gmin stepping, source stepping and the transient fallback ("trouble with node ibias"). Any small change of the netlist let it converge, so it is the Newton iteration and not a floating node. The off bench now allows 500 iterations (`itl1`), and the leakage bench also uses a shunt of 1e-11 S, which adds 17 pA to the current into `out` at 1.65 V. Every run then gives its figure at the four corners and the four crossings, but in the sign-off run the operating point of the 0 V level at ss_cold still converges only through ngspice's transient fallback, which signoff reports as a note. The bench then holds `out` there for 10 us before it reads the current (0.055 pA).

## Larger pair and mirror

For the noise stretch row the pair went from 160/1.5 um to 320/3 um, four times the gate area at the same W/L, and the mirror from 160/4 um to 171/4.275 um. The gate switches went from 10/12 um to 15/16 um, and the Miller capacitors from 59 um to 53 um a side. Every figure below was made in a copy of the tree on the extracted core unless it says schematic.

- A mirror of 224/5.6 or 192/4.8 um took the worst phase margin to 58.6 and 59.1 deg at ff_cold (schematic). The mirror is as large as 60 deg allows.
- With 55 um capacitors the falling edge slewed at 4.75 V/us at ss_cold, which the larger pair hurts most, so the capacitors went to 53 um.
- The 10/12 um gate switches put the gate pole at 18.8 to 18.9 times the unity-gain frequency at ss_hot and ss_cold. At 15/16 um it is 24 to 53 times (546 Ohm and 2.6 pF at 1.6 V in, ss_hot).
- 18 um PMOS gate switches made that row taller than the tail halves, the vdd tie ran over them and LVS found vdd shorted to the inputs. The tie is now placed above the taller of the two rows.
- The pair is drawn as two rows of eight units, ABBAABBA over BAABBAAB. Four rows of four would have left the planted layout fault with four floating dummies instead of two.

The core is now 127.4 by 93.2 um (11,876 um2), including the four selector lines of the gate switches.

Note that the larger pair's capacitance to its common source makes a fast falling input pull `out` down by 0.2 to 0.4 V in the first 10 ns of the settle bench's step, ahead of slewing, and the input node itself rings through its 1 kOhm source. This moves the edge toward its final value, so it is no excursion, and settling is 0.23 to 0.31 us.

## Model slew fitted on the time to 80 %

The head start of the falling edge left the model 13 to 31 % slow on the settle stimulus (`signoff run signoff/gigbuf.toml`, model_settling missed at ff_cold with 27.2 %), because its slew was fitted to the transistors' 20-80 % slope, which the jump hides. The fit now sets each edge's slew so that the model reaches 80 % of the fitting step when the transistors do, and still fits the sharpness on the settling time of the same step. The model's slew is then an effective one that includes the head start, and model_settling reads 0.5 to 0.7 % at tt, ss_hot and ss_cold and 12.1 % at ff_cold (`signoff sim signoff/gigbuf.toml model --corner C`, extracted core), where the rising edge leaves slewing faster than the model's sharpest limit.

## Planted faults after the wake sequence

The bias fault (`tests/faults/tail_reference_size.patch`, every ptail mirror at a sixth) used to slow both edges, which the model followed. Now the sinks never reach the ready detector's reference, which comes from the bench current, so the buffer stays held and `out` stays at the load's 1.65 V. It is caught by function_tt. The fault that moves the model is now `tests/faults/miller_cap_area.patch`, the Miller capacitors at half their area. The phase margin falls to 42 deg at ff_cold, and the model follows the transistors there (unity-gain frequency 12.0 MHz and phase margin 45.2 deg on both, model_settling 11.9 % at ff_cold and 3.2 % at tt, `signoff sim signoff/gigbuf.toml model --corner tt,ff_cold --schematic` in a copy of the tree with the patch applied).

## Drawing the other five leaves

Each leaf was drawn by its own script and checked with `signoff run signoff/NAME.toml` (drc, lvs, pex and its row) before it joined the buffer. These failures were met on the way, each found by the kit's DRC deck, LVS or the project's rule script.

- gb_out, M4.d: the Via4 landings under the first bottom plate were lone Metal4 squares of 0.084 um2, because the `out` strap started at the `out` stub. The strap now runs under the whole lower margin of both plates.
- gb_abctl, M2.d: the Via1 landings on the ties past the ends of the supply tracks were lone Metal2 squares. Each tie's track now spans all of its vias.
- gb_abctl, M1.a: a dummy's strip carried up to the NWell tie started 0.01 um left of the tie's Metal1 and left a sliver. The tie now starts 0.5 um further left.
- gb_bias, LU.b: the first floorplan tied the five rows of 12 um sink units only from below and above, which left the middle row 23.1 um from a tie. A full-width tie now runs between the first and second rows, with the ready pull-downs in an equal gap between the second and third, so the array stays symmetric.
- gb_bias, pSD.b: PMOS units 0.5 um apart leave 0.14 um between the PCells' own pSD, against 0.31 um. One pSD box is drawn over each PMOS row, as in gb_core.
- gb_bias, NW.e1 and LU.a: after the NWell tie moved into the band to save height, a well edge taken from the ramp device left 0.52 um above the tie, and the ramp and the boost switch were more than 20 um from it. The kit's deck checks LU.a, which the project's rule script does not. The well now follows the tie, which also runs over the small PMOS, with one more vertical tie beside the ramp.
- gb_fold, M2.b: with 0.3 um between the switch cells, the two fold tracks of the top row ended 0.20 um apart over the middle switches. The switch row keeps 0.5 um gaps.
- gb_fold, balance: in the first version fold_b ran next to the gate bar in both rows of a pair, and the extraction read 125 against 116 fF to nsink and 46.8 against 56.6 fF to vss. The same track order in both rows of a pair balances them (116.3 and 116.1 fF to nsink).

Two simulations of one bench started at the same second in one worktree share the run folder, and one of them reported the schematic leaves and lost its folder. Benches are started one at a time.

## Output devices found by their nets

The supply bench took the output stage's quiescent current from the two output devices by name (`@n.xdut.xamp.xout.xmop...`). The extracted gb_out has one device a finger under new names, so with gb_out drawn the probes read 0 and the gain bench, which printed the same currents, stopped on 'no such device'. The supply bench now measures only the supply, and the iq bench finds the output fingers in gb_out by their nets (gate on `gp` or `gn`, channel between `out` and a rail) in whatever netlist signoff hands it, and sums their currents. At tt it reads 151.86 uA with gb_out extracted against 151.88 uA on the schematic (`signoff sim signoff/gigbuf.toml iq --corner tt`).

## The macro and its area

The first floorplan put gb_fold, gb_bias and gb_tmctl below the channel and came to 418 by 249 um (0.104 mm2), because gb_bias was drawn 138.6 um wide and the lower row ran to 408 um while the upper row needed only 283 um. Any leaf can be mirrored top to bottom, which moves its port edge to the other side, so gb_tmctl went into the upper row, mirrored, and gb_bias was redrawn 94.4 um wide and 102.4 um tall. The macro is now 329.9 by 242.1 um (0.0799 mm2), against 0.08 mm2. The redraw met two failures of its own:

- The NMOS ramp's gate end cap, 0.18 um past its Activ, overlapped the end caps of the next row's gates. Overlapping poly merges, so DRC said nothing and LVS found vss, nsink and iabn shorted. The ramp moved down by 0.3 um.
- The two pSD boxes of the PMOS row were 0.14 um apart, and the small PMOS devices' own pSD 0.24 um apart (pSD.b). One pSD is drawn over the whole row and one over the small devices.

The macro places each leaf by its origin and checks only that the leaf meets the channel. Overlaps are left to the macro's DRC and LVS, because the planted bias fault draws XMpref 32 um wider than the leaf's outline, and `make layout` must still build the macro under that fault even though the buffer's runs never use it.

## Stability with gb_fold alone extracted

In gb_fold's own configuration (gb_fold extracted, the other five leaves as schematics) the stability bench found no operating point in 6 of its 8 runs: Newton, gmin stepping, source stepping and ngspice's transient operating point all failed, the last on 'timestep too small' at `ibias`. With all six leaves extracted, or with the core alone, the same bench converges at once. The extracted fold holds the point, since seeded with the schematic's voltages it converges to it. What breaks the search is the count of sink devices: the extraction gives one device a finger, 192 in all, and 192 hand-written single fingers fail the same way, while the same width as 48 or 96 devices converges. No solver option helped on its own (itl1, gminsteps, srcsteps, gmin, gshunt, vntol, abstol, gear, KLU, a nodeset of the logic lines alone). The bench now gives a first guess for the bias, folding, output and logic nodes, taken from the all-extracted operating point at tt with the rails' offsets written against vdd, and sets ngspice's transient operating point to a 10 ns step over 40 us (`optran`) for the cases where the guess is not enough. At ss_cold those cases still end in the transient operating point, which signoff notes. In the all-extracted runs the guess changes nothing that was found before.

## Off-state operating point under the swap fault

With the six leaves extracted, the planted swap pull-down fault left the off bench at ff_cold without an operating point: Newton, gmin stepping, source stepping and ngspice's transient operating point at its default 100 ns step all failed, so the row gave no value there and signoff did not count the fault as caught. A shunt of 1e-10 S on every node converges at once (12.3 uA), but it would add its own current to the nanoampere figures that the bench measures, so the bench keeps 1e-12 S and sets the transient operating point to a 10 ns step over 40 us, which reaches 12.0 uA in a copy of that run.

## Fault builds side by side

In the first full sign-off with every leaf drawn, two of the five planted faults of the buffer were not judged: their builds (`make layout` in signoff's copies, run side by side) stopped while importing the kit's PCell library, on a missing `/tmp/via_stack_code_pre.py`. The library writes its preprocessed modules under fixed names in the temporary folder and removes them after import, so two imports at once remove each other's files. `layout/shapes.py` now gives each run a temporary folder of its own before the import, and four drawings of gb_tmctl started together all finish.

## Hysteresis deck at ss_cold

`make crossings` with the six leaves extracted ran every row at the crossings, but the hysteresis deck stopped at ss_cold 43.5 us in, on 'timestep too small' at `ibias`, as `en` fell through the trigger and `off` began to short the bench diode. The same deck with trapezoidal integration in place of gear finished there in a scratch copy of the run (1.88 V rising, 1.02 V falling, 0.86 V of hysteresis), but it was not rerun at the other corners, so the committed deck and the record still use gear and the item stays open in `signoff/pending`.

## gigbuf_lv first cut

These notes come from operating points and `signoff sim signoff/gigbuf_lv.toml BENCH --corner tt` runs on the schematic while the first cut was sized, and from the full `signoff run signoff/gigbuf_lv.toml` afterwards.

### Tail and sink copies at another finger width

The first operating point at tt had the sinks at 46 uA where a seventh-size copy asked for 37.5 uA, and the output stage at 74 uA for 60 uA. The copies were single narrow fingers beside wide-fingered devices, and the sg13_lv threshold moves with finger width. The sink copies and the PMOS bias legs now use the finger width of the devices they copy (5 um fingers). The translinear copies of the output devices are still single narrow fingers (7 um against the output PMOS's 10 um, 0.8 um against the output NMOS's 2 um), and were trimmed by width instead. Together this brought the sinks to 40 uA and the output to 56 to 61 uA at tt. The NMOS tail's 2/2 um diode is also a single finger beside the tail's 4 um one, and the tail runs at 12 uA where its ratio asks for 11.

### PMOS tail in triode at vdd/2

The 10 uA PMOS tail at 8/2 um had 0.23 V of Vdsat and 0.20 V across it at vdd/2 in. At 20/1 um its Vdsat is 0.15 V and it keeps 51 mV at tt. It still leaves saturation near the top of the input range, where the PMOS pair turns off anyway.

### Open-loop gain held by the NMOS summing stack

The first cut read 60 to 67 dB of open-loop gain at tt. An AC probe of `gp` showed 54 dB in the first stage and 19 dB in the output stage, whose gain the 10 kOhm load fixes. The PMOS side of the summing node was near 8 MOhm, but the NMOS side only near 1 MOhm, because sg13_lv NMOS devices read a gm/gds of 16 to 27 at the 0.15 to 0.25 V that the stack under `gn` leaves them, even at L = 2 um (the `make char` tables give 24 at L = 1 um and gm/Id = 15 with 0.3 V of Vds). Longer sinks (35/1 to 70/4 um), cascodes at 160/2 um, a PMOS mirror at 80/2 um and PMOS cascodes at 120/1 um, and an output NMOS of 8/1 um, which lifts `gn` from 0.39 to 0.45 V, brought the gain to 74.6 dB at vdd/2. Giving the NMOS cascodes 60 mV more Vds by a lower sink voltage moved it by less than 0.5 dB, so that was taken back. The row stays open, with the gain at the range ends and at ff_hot, for the pass over the corners.

### Gain margin where both pairs conduct

With 2.5 pF Miller capacitors and the larger NMOS cascodes, the gain margin at vdd/2 with 30 pF fell to 9.99 dB at tt and the phase margin to 56 deg, the case R24 describes. Capacitors of 3.0 pF each (5.9 pF in all) bring them to 11.5 dB and 63.3 deg. The cascodes' summed gm is 4.7 to 5.0 times both pairs' at vdd/2 over the corners.

### Input moving between the modes at 105 C

In the first full run one offset sample at ff_hot gave no figure, because `in` differed by 1.4 uV between the two modes and the offset extractor refuses more than 1 uV. At 105 C the thin-oxide gates and the gate switches draw a few nA through the 1 kOhm source, and that current changes with the mode. The 1.2 V offset bench now allows 10 uV (`--vin-match-uv 10`), far below the 0.5 mV readback limit, and the 3.3 V buffer keeps 1 uV.

### Power-up and swap as waveforms

`out` was plotted over the startup bench and over the staircase at tt, ss_cold and ff_hot, from scratch runs of the committed decks. Through the swap at the top level `out` moves by -3.4 to +2.6 mV at tt and -6.4 to +4.7 mV at ss_cold and settles within the 2 us step. While the supply ramps, `out` rises above the input by up to 57 mV at tt, 38 mV at ff_hot and 107 mV at ss_cold, with vdd between 0.38 and 0.57 V, as the bias comes up, and then follows. No row covers a supply ramp's excursion.

The en ramp deck (`bench/lv/enramp.spice`, run by `make review-lv`) raises `en` over 20 us and lowers it again, and measures `out` against the span between the load's vdd/2 and the input. When `off` falls, `out` kicks up by 0.52 V at tt and vdd/2 in and then down by 0.29 V, and settles within about 0.3 us, with the supply peaking at 434 uA. Over the five corners and the three inputs the kick reaches 559 mV up (ff_cold) and 365 mV down (ff_hot). Every bias line and both output gates are released at the same instant, so the output stage turns on before the loop can follow, which is what gigbuf's wake sequence was built to prevent (R17). The wake sequence is planned for a later pass, so the excursion stands in `signoff/pending`.

## Sign-off time and the KLU solver

With the 1.2 V buffer's run added beside the others, a clean `.ci/run` took 29 min 8 s, against a 30 min limit. The buffer's own run sets that time: 1066 s of rows and 639 s of planted faults, which signoff runs one simulation at a time each, so the Miller capacitor fault's eight stability runs (about 80 s each, almost all of it in the twelve operating points) and the wake fault's four wake runs follow one another. Runs copied from that CI were timed again with `.options klu` added. The operating point of the offset bench at ss_cold took 5.9 s in place of 9.5 s, and the stability, staircase and wake runs took 15 to 20 % less time. They gave the same figures: the staircase error to 0.03 nV, the wake time exactly and its excursion to 0.4 uV, and every margin of the stability runs, gb_fold's own included, to the printed digit. The noise and leakage benches, below, were not among them. Every configuration now asks for KLU in its `[spice]` options.

The first clean CI with KLU passed, but its noise row (a stretch row, which gates nothing) read "not measured": ngspice refuses `.noise` under KLU ('Noise simulation is not (yet) supported'), and the bench printed no figure. The noise bench and the datasheet's noise sweep now switch back to the sparse solver (`option sparse`) just before `.noise`, and the noise at ss_hot reads 28.23 nV/rtHz again with the six leaves extracted. The same CI's off_leakage read 0.250 nA at ss_hot where the sparse solver gives 0.231 nA. The run was repeated at ss_hot with each solver, at the bench's tolerances and at reltol 1e-6 and abstol 1e-13. Each solver gives its own figure at both tolerances. The two differ by 16.5 pA with out at 1.65 V and 30.0 pA with out at vdd, which is 10 pS times the voltage, the bench's own gshunt of 1e-11 S stamped on one more node under KLU. Both figures are far inside the 100 nA limit, and the off-state supply moved only from 3.4988 to 3.5048 nA. Every other row of the buffer and of the drawn cells gave the same worst figure as before. The datasheet now counts 47 values where it counted 48 for gain_margin and abctl_phase_margin, because under KLU the two modes of one case gave the same margin to six digits and the report lists a repeated value once. A shorter transient operating point (10 us in place of 40 us) for gb_fold's own stability runs moved the margins by at most 0.002 dB and saved another 30 %, but it was tried at ss_cold only, so the 40 us stays.

### The stack above gp at ff, 105 C

At ff_hot with 0.25 V out the output PMOS carries 36 uA at 0.323 V of Vsg, so it meets the plan's target of about 0.3 V (R25). The stack above `gp` still does not fit: the model's Vdsat at 105 C is 0.20 V for the mirror and 0.16 V for the PMOS cascode, which with the 7 mV swap switch is more than the 0.32 V there, and the output-side cascode sits 77 mV out of saturation. A scratch copy with the mirror and the PMOS cascodes twice as wide (160/2 and 200/1 um) brought their Vdsat only to 0.17 and 0.15 V, because both are already near weak inversion, and the PMOS cascode bias then left the cascode 87 mV short. It was not kept. The stack needs about 0.42 V of Vsg on the output PMOS at its smallest current at ff_hot, which is for the pass over the corners.

### Off state

The en ramp deck also prints the supply current while `en` is low, beyond the 10 uA bench current that the `ibias` switch takes to vss: 32 nA at tt, 7 nA at ss_cold, 48 to 52 nA at ff_cold, 156 to 160 nA at ss_hot and 1.24 to 1.25 uA at ff_hot, where the thin-oxide devices leak at 105 C. The 1.2 V buffer has no off-state row yet. The 3.3 V buffer's own row allows 1 uA, so the lv buffer would miss it at ff_hot as it stands.
