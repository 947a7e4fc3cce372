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
