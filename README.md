# gigbuf

gigbuf is a unity-gain class-AB buffer for a processor die's analog test bus. It drives a pad and a production tester (20 pF parallel with 10 kOhm to 1.65 V) from inputs between 0.2 and 1.6 V, on IHP SG13G2 sg13_hv MOS devices at 3.0 to 3.6 V and 0 to 105 C. A static test mode swaps every offset-setting device of the input stage, so the offset changes sign and a tester can read it as half the difference of the two outputs, free of its own error. There is no trim, and no logic beyond the static buffers of the two control pins.

A PMOS-input folded cascode with cascoded NMOS folding sinks and a cascode PMOS load mirror drives a common-source class-AB output through a Monticelli floating class-AB control. Miller capacitors from the output to the cascode sources compensate the loop.

```
                    ptail pcas ncas nsink iabp iabn
   ibias --> gb_bias ------------------------------> all blocks
              | rdy (sinks ready)
   swap ---> gb_tmctl -- sw swb --> gb_core, gb_fold
   en ----->          -- sela selb (gate selectors) --> gb_core
                      -- off offb --> gb_bias
                      -- hold holdb --> gb_bias, gb_out

   in ---> gb_core --- fold_a, fold_b ---> gb_fold
              |  dio, gp, cp                  | dion, gn, cn
              v                               v
           gb_abctl (floating class-AB pair, stacks)
              |  gp, gn
              v
           gb_out --------------------------------+--> out
              ^  Miller capacitors to cp and cn   |
   inm <------+-----------------------------------+  (follower)
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground |
| in | input | signal, 0.2 to 1.6 V |
| out | output | follows in, drives 20 pF parallel with 10 kOhm |
| ibias | input | 10 uA bench current, sunk by an NMOS diode to vss |
| swap | input | test mode, static 0 or vdd. An open pin is pulled low (normal mode) |
| en | input | enable, through a Schmitt trigger, so an edge of any speed switches once. An open pin is pulled low (off) |

## Blocks

Each block is one hand-written subcircuit in `spice/`, and each is drawn (see Layout). `gb_amp` wires them with the feedback open, and `gigbuf` ties `inm` to `out`.

| Cell | Contents | Ports |
|---|---|---|
| gb_bias | bench-current diode, mirrors, cascode bias replicas, nsink boost, ready detector, translinear line ramps, power-down and hold pulls | vdd vss ibias ptail pcas ncas nsink iabp iabn rdy off offb hold holdb |
| gb_tmctl | Schmitt trigger on `en`, pin pull-downs, `off`, `hold` and swap logic, gate selectors | vdd vss swap en rdy sw swb sela selab selb selbb off offb hold holdb |
| gb_core | tail, input pair, gate selectors, load mirror and its swap switches, PMOS cascodes | vdd vss inp inm sw swb sela selab selb selbb ptail pcas fold_a fold_b dio gp cp |
| gb_fold | folding sinks, their swap switches, NMOS cascodes | vss fold_a fold_b sw swb nsink ncas dion gn cn |
| gb_abctl | floating class-AB pair, floating source, translinear stacks | vdd vss dio dion gp gn iabp iabn |
| gb_out | output devices, Miller capacitors, hold pulls and Miller plate clamps | vdd vss gp gn cp cn out hold holdb |

## Test mode

With `swap` low the signal input drives the pair device whose drain feeds the output branch. With `swap` high the gate selectors exchange the two pair gates, NMOS switches move the two folding nodes to the other cascode, and PMOS switches move the two mirror devices to the other cascode. Each pair device, sink and mirror device then plays its twin's part and its offset changes sign, while the loop keeps its polarity and its compensation. The tester reads `out` in both modes at the same input and takes half the difference as the offset. What does not change sign (cascodes, conducting switches, class-AB control, output stage, bias) is the readback error, held under 0.5 mV in every sample.

## Power-down

A test bus is shared, so a buffer that is not selected must let go of the pad. With `en` low the buffer is off: `gb_bias` shorts `ibias` to vss and pulls every bias line to the rail that turns its devices off, `gb_out` pulls both output gates off, and `out` is at high impedance. The pin has a weak pull-down (4 to 12 uA while the pin is high), so an open pin means off. The `swap` pull-down is turned off with the buffer, so `swap` may be held high while off without drawing current, and the swap switches rest in the normal mode. The bench current keeps flowing into `ibias` while off and goes to vss through the short, so the die's bias spends its 10 uA whether the buffer is on or off.

`en` enters through a Schmitt trigger, so a slow edge switches the buffer once. When `en` rises, the bias lines come up from the bench current, with a 60 uA boost on the sinks' gate line, while `out` stays at high impedance. Until the folding sinks carry 6/7 of their working current, `hold` keeps both output gates and both translinear lines at their rails, clamps both Miller plates, and puts both pair gates on `in`, so that nothing that moves inside the buffer reaches `out`. The ready signal (`rdy`) is a copy of a sink's current against the bench current, so if `en` rises before the bench current, the buffer stays at high impedance until the current arrives. A bench current that stops while the buffer is on is not detected, and `out` is then pulled toward vss, so keep the bench current on until `en` is low. Once `rdy` rises, the translinear lines ramp up over some 70 ns, the feedback gate moves to `out`, and `out` moves from the load's level to the input without passing either. The wake time and how far `out` goes beyond that span are given below.

## Results

Rows are judged at the corners tt (3.3 V, 27 C), ss_hot (3.0 V, 105 C), ss_cold (3.0 V, 0 C) and ff_cold (3.6 V, 0 C), with 30 fixed-seed mismatch samples for the offset rows, and the worst value over those corners is given. The figures come from `signoff run signoff/gigbuf.toml` in `make check`, where every bench simulates the six extracted leaves (capacitance only) joined by `gb_amp` with its wire loads between blocks, on the circuit as committed.

| Row | Limit | Six leaves extracted | Where |
|---|---|---|---|
| Input offset, 3-sigma, 1.0 V in | at most 6 mV | 1.46 mV | ss_hot |
| Test-mode readback error, every sample | within 0.5 mV | 0.057 mV | ss_hot |
| Open-loop DC gain, 0.3 / 1.0 / 1.6 V out | at least 75 dB | 96.3 dB | ss_hot, 0.3 V |
| Phase margin, 5 pF and 30 pF, both modes, 0.2 / 1.0 / 1.6 V in | at least 55 deg | 60.5 deg | ff_cold, 30 pF |
| Gain margin, same cases | at least 10 dB | 22.6 dB | ff_cold, 30 pF |
| Settling of a 0.3 to 1.5 V step and return to 1 mV | at most 1.5 us | 0.313 us | ss_hot |
| Supply current, in and out at 1.65 V | at most 500 uA | 410.2 uA | tt |
| Output quiescent current over typical | 0.5 to 2 | 0.91 to 1.12 | ss_cold, ff_cold |
| Staircase in both modes, settled error (tt row and every-corner row) | at most 1 mV | 0.037 mV | ss_hot |
| Start-up, error 20 us after a 10 us supply ramp | at most 1 mV | 0.0054 mV | ss_hot |
| Model against transistors, settling time | within 15% | 12.8% | ff_cold |
| Powered down, current into vdd, en and swap | at most 1 uA | 0.0035 uA | ss_hot |
| Powered down, current into out at 0, 1.65 V and vdd | at most 100 nA | 0.25 nA | ss_hot |
| Wake from en rising, to 1 mV | at most 10 us | 1.15 us | ss_hot |
| Wake, out beyond the span between 1.65 V and its final level | at most 100 mV | 25.7 mV | ss_cold |
| Input noise at 10 kHz (stretch, from .noise) | at most 30 nV/rtHz | 28.2 nV/rtHz | ss_hot |
| Offset 3-sigma (stretch) | at most 3 mV | 1.46 mV | ss_hot |

The slew rate of the settle bench's step is at least 6.34 V/us rising and 5.10 V/us falling (both at ss_hot). The specification states the offset, the readback and the noise on schematic transistors. `make datasheet` runs those three benches on the schematic too, and the [datasheet](doc/datasheet.md) gives both.

The four power-down and wake rows are the project's own, beside the specification's. The wake bench runs fast `en` edges at 0.2 and 1.6 V in, a second wake after 10 us off, one after a 50 ns off pulse and a 20 us `en` ramp at 1.0 V in, and the excursion counts the power-downs between them too. It also prints each sink's current when `rdy` rises over its working current, and the largest 100 ns mean of the supply current during the ramp over the on-state current.

Each drawn leaf and the macro have a row of their own in their own configurations, given under Layout. The extracted offset reads lower than the schematic's because the extracted netlist has one device a finger, and the kit's length mismatch, drawn once a device whatever its size, averages over the fingers (see the design notes).

Outside CI, `make crossings` runs each block's shortest bench at four crossings of the ranges (the power-down rows and wake included, and wake once more at ss_cold), the `en` thresholds and a bench current that arrives after `en` at every corner and crossing, and the headroom deck at every corner, and writes `doc/crossings.md`. The output NMOS at 0.2 V out keeps only 3 to 43 mV against a budget of 50 mV, which is an open item. With the six leaves extracted, the hysteresis deck stops at ss_cold on 'timestep too small' as `en` falls, so the `en` thresholds there are missing from the record (an open item too); they are met at the other seven corners and crossings with 0.80 to 0.96 V of hysteresis.

The open items, with their reasons, are listed in `signoff/pending`. The [datasheet](doc/datasheet.md) gives every row at every corner, the curves, the tester readout over 200 mismatch samples a corner ([record](doc/testmode.md)) and the settling between levels from the model.

## Layout

Every block is drawn by its own short KLayout script in `layout/` with the kit's PCells, in unit devices in rows, with common centroid and dummies wherever a pair sets offset or a ratio, and substrate ties within 20 um of every N+ area. The scripts share only `layout/shapes.py` (the layer table, vias, straps, gate lines and pin labels), and every coordinate is written in the script that uses it. `make layout` draws the six leaves into `build/gds`, checks each with the project's own rule script (`layout/kit_rules.py`, LU.b and wide-metal spacing), then assembles the macro, writes its LEF abstract with Magic, and writes the schematic that the macro's LVS compares (the six leaves, `gb_amp` without its estimated wire loads, and `gigbuf`). The pictures in `doc/` are written by the same scripts.

| Cell | Size (um) | Area (um2) | Drawn as | Own row, worst (limit) |
|---|---|---|---|---|
| gb_core | 127.4 x 94.2 | 12,003 | pair (320/3 um a side) in ABBAABBA over BAABBAAB, mirror (171/4.275 um) in ABBAAB over BAABBA, dummies at row ends | core_phase_margin 60.8 deg at ff_cold (at least 55 deg) |
| gb_fold | 226.7 x 118.4 | 26,843 | the two 768/12 um sinks as 32/12 um units in six pairs of rows, ABBA over BAAB, dummies at row ends; switches and cascodes mirrored about the centre | fold_phase_margin 60.3 deg at ff_cold (at least 55 deg) |
| gb_out | 109.0 x 57.4 | 6,257 | output NMOS and PMOS in rows at the left edge, the two 53 um MIM capacitors side by side over them, wired alike | out_settling 0.311 us at ss_hot (at most 1.5 us) |
| gb_abctl | 40.8 x 26.2 | 1,069 | floating pair and floating source in common centroid with dummies, each translinear stack on the right edge at the height of the output device it copies | abctl_phase_margin 60.4 deg at ff_cold (at least 55 deg) |
| gb_bias | 94.4 x 102.4 | 9,665 | nsink family as 8/12 um units in a point-symmetric array of eight rows, bench-current family as 8/6 um units, ptail legs as 8/2 um units in one row, all in one orientation with dummies | bias_startup 0.0054 mV at ss_hot (at most 1 mV) |
| gb_tmctl | 42.7 x 23.4 | 998 | seventeen NMOS-under-PMOS columns and the two pin pull-downs | tmctl_function 0.012 mV at ss_hot (at most 1 mV) |
| gigbuf (macro) | 329.9 x 242.1 | 79,885 | the six leaves in two rows around one channel | macro_settling 0.313 us at ss_hot (at most 1.5 us) |

Each leaf's ports end in Metal3 stubs on one edge, the lower edge for gb_core, gb_abctl and gb_out and the upper edge for gb_fold, gb_bias and gb_tmctl. `layout/gigbuf.py` places gb_core, gb_abctl, gb_out and gb_tmctl (mirrored top to bottom) above a wiring channel and gb_fold and gb_bias below it, at fixed coordinates. gb_abctl sits 3 um to the left of gb_out, so each translinear stack is beside the output device that it copies. The channel holds one Metal4 track a net, with the supplies 1 um wide and the signals 0.4 um at a 0.8 um pitch. Stubs from the upper row come down to their tracks in Metal3 and those from the lower row come up in Metal5, so no two straps cross on one layer. The macro's pins (vdd, vss, in, out, ibias, swap, en) are the ends of their tracks on the left edge, in Metal4. The macro is 0.0799 mm2 against a budget of 0.08 mm2.

Each leaf has its own configuration, `signoff/NAME.toml` (kind analog, one locked row), which runs drc, lvs, pex and its row with that leaf extracted and the other five as schematics. The rows in the table above come from those runs in `make check`, worst over the four corners. `signoff/gigbuf_macro.toml` does the same for the macro, extracted flat, with the lef check and its locked row macro_settling. In `signoff/gigbuf.toml` every leaf has its layout key, so every bench of the buffer simulates the six extracted leaves joined by `gb_amp`. The wire loads in `gb_amp` stand for the wiring between blocks, and were set from the macro's extraction less the leaves' own, rounded up and never below the first estimates (`make extract` writes the comparison into [doc/wiring.md](doc/wiring.md)). The largest are the four gate selector lines (58 to 72 fF), `en` (71 fF) and `sw` and `swb` (56 and 62 fF), which run the length of the channel from gb_tmctl to gb_core and gb_fold. None of them moves while the buffer follows.

![gigbuf macro](doc/gigbuf_layout.png)

## Model

`model/gigbuf.va` is a Verilog-A model of `gb_amp`, with the same pins, for records too long for transistors. `make model` compiles it with OpenVAF into `build/model/gigbuf.osdi`, and `model/gb_amp.spice` wraps it as a `gb_amp` subcircuit that takes its parameters from `.param model_...` lines, so any bench that includes `spice/gigbuf.spice` runs on it. The model is a transconductor into a dominant RC node, whose current saturates at the slew current of each edge, followed by a soft swing limit and an output resistance. The load stays in the bench, so rout with the load capacitance gives the second pole. With `en` low the model's output is at high impedance, it draws no supply current, and `ibias` sees a fixed 2 kOhm to vss in place of the short, so the off and leakage benches run on it (a test checks this). It has no wake time of its own.

| Parameter | Meaning | Fitted from |
|---|---|---|
| a0, fp1 | DC gain without load, dominant pole | open-loop AC at 1.0 V out with the tester load, matched at DC and at the unity-gain frequency |
| rout | output resistance | the phase margin, read as a second pole against the load |
| slew_rise, slew_fall | slew current over the dominant node's capacitance, each edge | a follower step of 1.6 to 0.2 V and back, time to 80 % of each edge |
| sharp_rise, sharp_fall | how abruptly each edge leaves slewing (1 soft, 16 a hard limit) | the same step, settling time of each edge |
| vout_high, vout_low | swing limits of the source behind rout | open-loop DC sweep, input overdriven around 1.0 V |
| vos, vos_fixed | output offset that changes sign with `swap`, and the part that does not | operating point at 1.0 V in, both modes |
| iq, rbias | supply current, bias pin | the same operating point |

The model bench (`bench/model.py`, row model_settling) runs these four transistor runs at its corner, fits the parameters, and refines slew and sharpness on the model's own run of the fitting step. Slew is set by the time each edge takes to reach 80 %, not by its 20-80 % slope, because a fast falling input pulls the transistors' output down by 0.2 to 0.4 V in the first 10 ns, through the large input pair's capacitance to its common source, and the slope alone left the model up to 31 % slow. It then runs the settle bench's stimulus (0.3 to 1.5 V and back), which served no fit, on the transistors and on the model, and prints the difference of the settling times over the transistors' own, in percent. The limits behind rout can lie a little beyond the rails, because with the tester load they must put the output where the transistors' is.

## gigbuf_lv, the 1.2 V variant

`gigbuf_lv` is the same buffer on sg13_lv MOS at 1.08 to 1.32 V, with the same pins, load and test mode, for inputs from 0.15 V to vdd - 0.15 V. At 1.2 V neither input pair alone covers that range, so an NMOS pair takes the upper part and a PMOS pair the lower part, and both conduct in the middle. The PMOS pair folds into the NMOS sinks as in gigbuf, and the NMOS pair's drains land crossed on the mirror devices' drains, between the mirror and its swap switches, so that the swap that exchanges the mirror's two sides also exchanges the NMOS pair's roles. Both pairs share their gates and one set of gate transmission gates. This is a first cut on the schematic, sized from the sg13_lv curves of `make char` (`build/char/lv`) and made to work at tt, and it has no wake sequence yet: `en` powers it down and up directly.

```
   ibias --> gbl_bias -- ptail ntail pcas ncas nsink iabp iabn --> all blocks
   swap ---> gbl_tmctl -- sw swb --> gbl_core, gbl_fold
   en ----->           -- off offb --> gbl_bias, gbl_out

   in ---> gbl_core: PMOS pair --- fold_a, fold_b ---> gbl_fold (sinks, switches, NMOS cascodes)
              |      NMOS pair --> ma, mb (crossed)         | dion, gn, cn
              |  dio, gp, cp                                 v
              +-------------------> gbl_abctl (floating class-AB pair, stacks)
                                       |  gp, gn
                                       v
                                    gbl_out ---------------------+--> out
                                       ^  Miller capacitors to cp and cn
   inm <-------------------------------+-------------------------+  (follower)
```

| Cell | Contents (currents at tt) |
|---|---|
| gbl_core | PMOS pair (40/1 um a side) and NMOS pair (40/1 um) with tails of 11 and 12 uA, four shared gate transmission gates, PMOS load mirror (80/2 um, 40 uA) with its swap switches, PMOS cascodes (120/1 um, 35 uA) |
| gbl_fold | NMOS sinks (70/4 um, 40 uA), their swap switches, NMOS cascodes (160/2 um, 35 uA) |
| gbl_abctl | floating class-AB pair and floating source, translinear stacks at 5 uA |
| gbl_out | output PMOS 60/0.5 um and NMOS 8/1 um at 56 uA, two 3.0 pF MIM Miller capacitors, power-down pulls |
| gbl_bias | bench current diode, the tail, sink and cascode bias lines from 5 uA legs, power-down switches |
| gbl_tmctl | `en` and `swap` pin buffers with weak pull-downs |

Its rows are the project's own, in `signoff/gigbuf_lv.toml`, since the specification gives limits only for the 3.3 V buffer. Once met they are never eased. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C), ss_cold (1.08 V, 0 C), ff_cold (1.32 V, 0 C) and ff_hot (1.08 V, 105 C). The figures below come from `signoff run signoff/gigbuf_lv.toml` on the schematic, as run in `make check`. Offset and readback are taken at 0.15 V, vdd/2 and vdd - 0.15 V in with 30 fixed-seed mismatch samples, and the gain at 0.25 V, vdd/2 and vdd - 0.25 V out.

| Row | Limit | tt | Worst, where |
|---|---|---|---|
| Staircase 0.15 V to vdd - 0.15 V, both modes, settled error (function_tt) | at most 1 mV | 0.23 mV | |
| The same at every corner (function) | at most 1 mV | 0.23 mV | 1.19 mV, ff_hot (missed) |
| Input offset, 3-sigma | at most 6 mV | 4.45 mV | 4.91 mV, ff_hot, vdd - 0.15 V |
| Test-mode readback error, every sample | within 0.5 mV | 0.35 mV | 1.40 mV, ff_hot, 0.15 V (missed) |
| Open-loop DC gain, both modes | at least 75 dB | 66.5 dB | 49.7 dB, ff_hot, 0.25 V out (missed) |
| Sign of the open-loop gain, both modes | positive | positive | positive at every corner |
| Phase margin, 5 and 30 pF, both modes, three inputs | at least 55 deg | 63.3 deg | 47.7 deg, ff_hot, 30 pF (missed) |
| Gain margin, same cases | at least 10 dB | 11.5 dB | 10.6 dB, ff_cold, 30 pF |
| Settling of a 0.25 V to vdd - 0.25 V step and return, to 1 mV | at most 1.5 us | 0.289 us | 0.338 us, ss_hot |
| Supply current, in and out at vdd/2 | at most 300 uA | 203.9 uA | tt only |
| Output quiescent current over typical | 0.5 to 2 | 1 | 0.76, ss_cold |
| Start-up, error 20 us after a 10 us supply ramp | at most 1 mV | 0.008 mV | 0.015 mV, ss_hot |

The missed rows stand in `signoff/pending` with their reasons, so the run ends in SIGNOFF OPEN. They all come back to the summing stacks. The sg13_lv NMOS reaches a gm/gds of only 20 to 27 at the Vds that the stack under `gn` leaves it, which holds the gain near 75 dB at tt, and at ff_hot the output-side PMOS cascode above `gp` and the NMOS cascodes leave saturation by up to 80 mV (R25). The readback error there is the load's share of `out` over that low gain, the same in both modes. A planted fault, `tests/faults/lv_nmos_pair_uncrossed.patch`, lands the NMOS pair's drains uncrossed, and function_tt then reads 1041 mV.

`make sim-lv` runs every bench of the 1.2 V buffer at tt. Outside CI, `make review-lv` runs the headroom deck (Vds - Vdsat of every stacked device and the cascodes' gm over both pairs' gm, at 0.25 V, vdd/2 and vdd - 0.25 V out), the overlap deck (the input range where both tails carry at least half their current) and an `en` ramp at every corner. At ss_cold both pairs conduct from 0.28 to 0.59 V in. Without a wake sequence, `out` kicks by up to 0.56 V when the buffer turns on, which is an open item.

## Getting started

The project needs these tools on the machine, which it does not install:

- `signoff`, the sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45 with OSDI support.
- OpenVAF (`openvaf`), to compile the Verilog-A model.
- The IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`).
- A Python with the `klayout` module (0.30) at `$PYTHON_EXE` (default `/opt/eda/bin/python3`), for the kit's PCells.
- Python 3.11 with the `venv` module.

The Python packages of `requirements.txt` are installed into `.venv` by the first make target that needs them. Raw files are read with spicelib, a maintained reader, and the rule script reads GDS with the `klayout` package.

```
make sim        # the whole buffer at the typical corner, bench by bench
make layout     # draw the six leaves and check them, then the macro, its LEF and its LVS schematic
make extract    # the extracted leaves and macro into build/extracted, and doc/wiring.md
make model      # the Verilog-A model, build/model/gigbuf.osdi
make check      # the tests, the layout, the model, then signoff run on every configuration
make sim-lv     # the 1.2 V buffer at the typical corner, bench by bench
make review-lv  # outside CI: headroom and input overlap of the 1.2 V buffer at every corner
make crossings  # outside CI: range crossings and headroom into doc/crossings.md
make review     # outside CI: small-step ringing and the offset split by mismatch group
make testmode   # outside CI: tester readout, 200 samples a corner, into doc/testmode.md
make datasheet  # outside CI: doc/datasheet.md from the last sign-off runs and the records
```

`make check` is the test command of CI (`.ci/run`). `make char` plots the device curves used for sizing into `build/char` (sg13_hv) and `build/char/lv` (sg13_lv). One bench at one corner runs with `signoff sim signoff/gigbuf.toml BENCH --corner tt`, with the six leaves extracted, or on the schematic with `--schematic`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, plus `gb_amp` (loop open) and `gigbuf` (follower), and the same for the 1.2 V buffer (`gbl_*`, `gigbuf_lv`) |
| `bench/` | ngspice testbenches, and the iq and model command benches (the model's own decks in `bench/model/`, the 1.2 V buffer's benches in `bench/lv/`) |
| `model/` | the Verilog-A model and its subcircuit wrapper |
| `measure/` | offset extractor, settling-time finder, small-step overshoot, loop-gain margins, noise contributors, model fit, raw-file and figure readers |
| `layout/` | one drawing script a leaf, the macro's script and its LEF script, the shared shapes, the own rule script and the wiring record |
| `crossings/` | the configurations and scripts of the range crossings and of the 1.2 V buffer's headroom and overlap decks |
| `testmode/` | the tester readout, run outside CI |
| `datasheet/` | the datasheet generator and its noise sweep |
| `char/` | device characterization for sizing |
| `signoff/` | sign-off configurations, the copies of the locked limits, and the pending list |
| `tests/` | pytest tests, their input decks in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design notes, the generated datasheet and the generated records of the runs outside CI |
