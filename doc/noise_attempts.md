# Input noise at 10 kHz: three attempts

The input noise of gigbuf at 10 kHz comes from six devices: the two folding sinks, the two pair devices and the two mirror devices. The stretch row noise_10k asks for 30 nV/rtHz at every corner, and ss_hot is the only corner that misses it. There the total is 31.3 nV/rtHz with the sinks at 768/12 um, and the sum of squares has to drop by about 8% to reach 30. Each device's share splits as below (ss_hot, `signoff sim signoff/gigbuf.toml noise --corner ss_hot --schematic`, schematic, sources read from the run's `noise.raw`).

| Device, each of two | Total | Channel thermal | Flicker | Gate, bulk and well resistances |
|---|---|---|---|---|
| folding sink, 768/12 um | 13.8 | 11.8 | 6.3 | 3.4 |
| pair device, 160/1.5 um | 13.1 | 8.2 | 10.1 | 1.5 |
| mirror device, 160/4 um | 10.8 | 8.0 | 7.1 | 1.3 |

All figures are in nV/rtHz at the input. The PSP model reports part of the channel noise under the name `igig`, but that source is flat from 1 kHz to 1 MHz, so it is counted here as channel noise and not as induced gate noise. Note that the pair is mostly flicker at 105 C, and only the sinks can be changed without redrawing the core.

Every figure below comes from the schematic. Unless a table says otherwise, it was made by `signoff sim signoff/gigbuf.toml BENCH --corner C --schematic` (noise, offset with its 30 fixed-seed samples, supply, settle, stability) and by `signoff sim crossings/crossings.toml headroom --corner C --schematic --at vout=0.3,1.0,1.6` for the margins. The headroom figure of a device is its worst Vds - Vdsat over the three output levels, and ff_hot is ff, 105 C, 3.0 V. Attempts 2 and 3 were run in a copy of the tree with the sizes of their section in place and were not committed. The kept design was run as committed. Device currents and gm come from an operating point of the noise bench's circuit with device probes added, a scratch deck kept outside the tree, also on the schematic.

## Attempt 1: longer sinks

The sinks went from 384/6 um to 768/12 um at the same W/L, so their Vdsat and headroom stayed put and their gate area grew four times. The three legs on nsink in gb_bias followed to L = 12 um. The design notes give the full record (section "Longer sinks for the stretch rows").

| Figure at ss_hot (schematic, noise and offset benches) | Before | After |
|---|---|---|
| Input noise at 10 kHz | 35.0 nV/rtHz | 31.3 nV/rtHz |
| of which each sink | 17.7 nV/rtHz | 13.8 nV/rtHz |
| Offset 3-sigma, 30 samples | 2.47 mV | 2.13 mV |

The change was kept. The noise row was still missed, because the sinks' channel noise alone is close to what the row leaves them.

## Attempt 2: sinks degenerated with rppd

We first checked that the kit's rppd resistor makes noise in ngspice. The deck below (`ngspice -b`, not a signoff bench) drives 80 uA from a noiseless current source into one rppd (w = 2 um, l = 6.5 um) with the ss_hot resistor corner at 105 C. The resistor reads 971 Ohm, and `.noise` gives 4.51 nV/rtHz at 1 MHz, which is the 4.50 nV/rtHz of 4kTR, and 5.18 nV/rtHz at 10 kHz, where its flicker noise adds. So rppd makes both thermal and flicker noise. A deck run outside signoff has to load the kit's `r3_cmc.osdi` (and `psp103.osdi`) itself, or ngspice finds no model for rppd.

```
rppd noise check, 80 uA, ss_hot resistor corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.temp 105
ibias 0 top 80u
xr top 0 0 rppd w=2u l=6.5u
vac acin 0 dc 0 ac 1
gac 0 top acin 0 1e-3
.control
set num_threads=1
op
print v(top)/80u
noise v(top) vac dec 1 1e4 1e6
setplot noise1
print onoise_spectrum
.endc
.end
```

Each sink's source then went to vss through eight rppd units in parallel (w = 1 um, l = 9.02 um, 2.4 kOhm each at typ, so 300 Ohm a sink). One such unit went under each of the three legs on nsink in gb_bias (XMsink, XMpcas_n, XMiabp), so that the legs carry the same drop at an eighth of the current and keep their ratio to the sinks. To give the resistors room, the sinks were widened to 1536/12 um (ng = 192) and the legs to 192/12 um. XMsink_c, the cascode above the sink replica, went from 16 um to 12 um to share the replica stack's room between its two devices.

First we swept the sinks' size and resistance. The table gives the noise at ss_hot and the two margins that run out first, the sinks' own (tightest at ss_cold) and that of the cascode above the sink replica (tightest at ff_hot), in mV. XMsink_c was 16 um in this sweep.

| Sinks | R a sink | Noise at ss_hot | Sink margin | Replica cascode margin |
|---|---|---|---|---|
| 768/12 um | none | 31.27 | 104 | 127 |
| 768/12 um | 250 Ohm | 30.23 | 82 | 155 |
| 768/6 um | 500 Ohm | 31.19 | 91 | 118 |
| 1152/6 um | 700 Ohm | 30.37 | 86 | 106 |
| 1536/12 um | 300 Ohm | 30.77 | 108 | 90 |
| 1536/12 um | 500 Ohm | 30.02 | 90 | 112 |
| 1536/12 um | 700 Ohm | 29.43 | 72 | 134 |
| 2304/12 um | 400 Ohm | 30.77 | 112 | 67 |
| 2304/12 um | 700 Ohm | 29.70 | 85 | 100 |
| 3072/12 um | 450 Ohm | 30.83 | 115 | 51 |

Every point that keeps both margins near 100 mV stays above 30.7 nV/rtHz. A wider sink has a lower Vdsat, but its gm rises with it and its gate voltage falls, which takes the room from the replica cascode. Reaching 30 takes about 500 Ohm, and then one of the two margins drops to about 90 mV. We took 1536/12 um with 300 Ohm, the point nearest the row that keeps its margins, and ran its costs.

| Figure (schematic) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Input noise at 10 kHz, nV/rtHz | 24.68 | 30.78 | 23.37 | 22.34 |
| Offset 3-sigma, 30 samples, mV | 1.90 | 2.02 | 1.88 | 1.85 |
| Settling, us | 0.315 | 0.351 | 0.326 | 0.281 |
| Phase margin, worst case, deg | 73.8 | 75.4 | 74.9 | 72.0 |
| Gain margin, worst case, dB | 18.1 | 19.0 | 18.0 | 17.7 |
| Supply current, uA | 387.2 | | | |

With XMsink_c at 12 um the sinks keep 108 mV or more, the sink replica 104 mV (ss_cold) and its cascode 99 mV (ff_hot). No width of XMsink_c gives both replica devices 100 mV (10 um gives 91 and 107 mV). At ss_hot each sink now gives 10.8 nV/rtHz and its resistor 7.7 nV/rtHz, which is 13.3 nV/rtHz a side against 13.8 before. The resistors' noise is almost all thermal.

The attempt was not kept. It misses the row by 0.8 nV/rtHz, doubles the gate area on nsink (43,800 um2 against 21,900 um2, so twice the charge at wake), adds 19 resistors and new nodes to gb_bias, and leaves the sink replica without headroom to spare. The offset improved (2.02 mV against 2.13 mV at ss_hot), partly because the sinks were twice as large.

## Attempt 3: more tail current

Each sink must carry at least 1.3 times the tail, so current cannot move from the sinks to the pair at a fixed total. What can move is the tail, with the sinks following it. gb_core is drawn, so the tail was raised through the PMOS reference in gb_bias. XMpref went from 16 um to 13 um, which takes the tail from 61 uA to 75 uA at ss_hot and the sinks from 81 uA to 100 uA (1.34 times the tail). Every other mirror of ptail follows the reference too. The NMOS cascode gate leg, the sink replica and the NMOS stack feed all rose by 23%, and the pcas and iabp legs followed the sink replica, so the whole buffer ran at 1.23 times its currents apart from the bench diode and the reference leg.

| Figure (schematic) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Input noise at 10 kHz, nV/rtHz | 24.51 | 30.46 | 23.37 | 22.15 |
| Offset 3-sigma, 30 samples, mV | 2.04 | 2.19 | 2.00 | 1.99 |
| Settling, us | 0.265 | 0.295 | 0.274 | 0.237 |
| Phase margin, worst case, deg | 73.7 | 75.2 | 74.7 | 71.9 |
| Gain margin, worst case, dB | 17.5 | 18.3 | 17.4 | 17.2 |
| Supply current, uA | 465.4 | | | |

The output-side NMOS cascode kept only 90 mV at ff_hot and 1.6 V out, and the output NMOS 102 mV at ss_hot and 0.3 V out. The triode drop of the NMOS cascode gate leg grows with its current and moves the cascode sources up, which gives the sinks 15 to 21 mV more and takes it from the cascodes. The rising edge slews at 6.1 V/us at ss_hot and the quiescent current at tt rose from 152 uA to 181 uA. Pushing further, XMpref at 11.5 um (tail 84 uA) reads 30.08 nV/rtHz at ss_hot but draws 518.8 uA at tt, over the 500 uA row, and leaves the same cascode 75 mV.

The noise barely moves because the pair is flicker-bound. For 23% more current its gm rose by 14% (291 to 332 uS at ss_hot), its own noise stayed at 13.1 nV/rtHz, and each sink fell only from 13.8 to 13.2 nV/rtHz. The attempt was not kept. Done through the reference it costs 78 uA of supply, a fifth more quiescent current, and the NMOS cascode's margin at ff, 105 C. Holding those would need XMncas_p and XMiabn re-sized against the new reference, outside the folding stage.

## Size of the sinks

Neither attempt reaches 30 nV/rtHz within the headroom and supply limits, so we kept the present circuit. The noise row is missed at ss_hot whatever the sinks' size, and the gate charge on nsink sets the wake from power-down, so the sinks were made as short as the offset budget allows. We kept W/L = 64, which keeps Vdsat, headroom and the sink replica as they were, and shortened the three legs on nsink with the sinks.

| Sinks | Gate area on nsink | Noise tt | ss_hot | ss_cold | ff_cold | Offset 3-sigma at ss_hot |
|---|---|---|---|---|---|---|
| 768/12 um | 21,890 um2 | 25.09 | 31.27 | 23.88 | 22.66 | 2.13 mV |
| 640/10 um (kept) | 15,200 um2 | 25.57 | 31.84 | 24.34 | 23.08 | 2.19 mV |
| 512/8 um | 9,730 um2 | 26.42 | 32.86 | 25.18 | 23.84 | 2.29 mV |
| 384/6 um | 5,470 um2 | 28.16 | 34.96 | 26.89 | 25.39 | 2.47 mV |

Noise is in nV/rtHz, from the noise bench, and the offset from the offset bench (30 samples), both on the schematic. Every size meets the 3 mV offset stretch row, but only 640/10 um and longer stay within the offset budget of 0.75 mV sigma (0.730 mV, against 0.763 mV for 512/8 um). We took 640/10 um (ng = 80), with XMsink, XMpcas_n and XMiabp at 80/10 um. That is 31% less gate charge on nsink, for 0.57 nV/rtHz more at ss_hot. The sinks later went back to 768/12 um, with the larger pair and the wake sequence that no longer waits on their gate charge.

Every row with the kept sizes, worst over the four corners (schematic, each bench run at its own corners by `signoff sim signoff/gigbuf.toml BENCH --schematic -j 3`):

| Row | Limit | Worst | Where |
|---|---|---|---|
| offset_3sigma, offset_3sigma_stretch | 6 mV, 3 mV | 2.19 mV | ss_hot |
| testmode_readback | 0.5 mV | 0.052 mV | ff_cold |
| dc_gain | at least 75 dB | 95.1 dB | ss_hot, 0.3 V out |
| phase_margin | at least 55 deg | 72.5 deg | ff_cold, 30 pF |
| gain_margin | at least 10 dB | 16.8 dB | ff_cold, 5 pF |
| settling | 1.5 us | 0.345 us | ss_hot |
| supply_current | 500 uA | 387.8 uA | tt |
| iq_spread | 0.5 to 2 | 0.91 to 1.12 | ss_cold, ff_cold |
| function, function_tt | 1 mV | 0.014 mV | ss_hot |
| startup | 1 mV | 0.0063 mV | ss_hot |
| model_settling | 15% | 1.54% | ss_hot |
| noise_10k (stretch) | 30 nV/rtHz | 31.84 nV/rtHz, missed | ss_hot |

The headroom deck gives every stacked device at least 105 mV at 0.3, 1.0 and 1.6 V out at every corner and at ff_hot, within 2 mV of the figures with 768/12 um sinks. The tightest are the sinks (105 mV at ss_cold), the output NMOS (106 mV at ss_hot, 0.3 V out), the sink replica (111 mV at ss_cold) and the output-side NMOS cascode (112 mV at ff_hot). The summed cascode gm in the output branch stays at 4.26 to 4.39 times that of one pair device, and the sinks carry 1.34 times the tail.

## What would reach the row

The pair's flicker is the largest share that no change in the folding stage can touch. A pair of the same W/L and four times the area (320/3 um in gb_core) with the kept 640/10 um sinks reads 23.65, 29.75, 22.35 and 21.29 nV/rtHz at tt, ss_hot, ss_cold and ff_cold, and 1.59 mV of offset 3-sigma at ss_hot. With 768/12 um sinks it reads 29.11 nV/rtHz at ss_hot, and the worst phase margin drops from 72.4 to 65.8 deg (ff_cold, 30 pF). A 240/2.25 um pair reaches 29.63 nV/rtHz with 768/12 um sinks but 30.24 with 640/10 um. These figures come from the same benches on a copy of the tree with the pair changed (schematic). The core was not changed, and this was not run with the core drawn or extracted.
