# gigbuf

gigbuf is a unity-gain class-AB buffer for a processor die's analog test bus. It drives a pad and a production tester (20 pF parallel with 10 kOhm to 1.65 V) from inputs between 0.2 and 1.6 V, on IHP SG13G2 sg13_hv MOS devices at 3.0 to 3.6 V and 0 to 105 C. A static test mode swaps every offset-setting device of the input stage, so the offset changes sign and a tester can read it as half the difference of the two outputs, free of its own error. There is no trim and no logic.

A PMOS-input folded cascode with cascoded NMOS folding sinks and a cascode PMOS load mirror drives a common-source class-AB output through a Monticelli floating class-AB control. Miller capacitors from the output to the cascode sources compensate the loop.

```
                    ptail pcas ncas nsink iabp iabn
   ibias --> gb_bias ------------------------------> all blocks
   swap ---> gb_tmctl -- sw swb --> gb_core, gb_fold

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

## Test mode

With `swap` low the signal input drives the pair device whose drain feeds the output branch. With `swap` high the gate transmission gates exchange the two pair gates, NMOS switches move the two folding nodes to the other cascode, and PMOS switches move the two mirror devices to the other cascode. Each pair device, sink and mirror device then plays its twin's part and its offset changes sign, while the loop keeps its polarity and its compensation. The tester reads `out` in both modes at the same input and takes half the difference as the offset. What does not change sign (cascodes, conducting switches, class-AB control, output stage, bias) is the readback error, held under 0.5 mV in every sample.

## Results

Every figure comes from `signoff run signoff/gigbuf.toml` on the schematic (no layout is drawn yet), at the corners tt (3.3 V, 27 C), ss_hot (3.0 V, 105 C), ss_cold (3.0 V, 0 C) and ff_cold (3.6 V, 0 C), with 30 fixed-seed mismatch samples for the offset rows. The worst value over those corners is given.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Input offset, 3-sigma, 1.0 V in | at most 6 mV | 3.14 mV | ss_hot |
| Test-mode readback error, every sample | within 0.5 mV | 0.072 mV | ss_hot |
| Open-loop DC gain, 0.3 / 1.0 / 1.6 V out | at least 75 dB | 90.8 dB | ss_hot, 0.3 V |
| Phase margin, 5 pF and 30 pF, both modes, 0.2 / 1.0 / 1.6 V in | at least 55 deg | 72.4 deg | ff_cold, 30 pF |
| Gain margin, same cases | at least 10 dB | 15.6 dB | ff_cold, 5 pF |
| Settling of a 0.3 to 1.5 V step and return to 1 mV | at most 1.5 us | 0.33 us | ss_hot |
| Supply current, in and out at 1.65 V | at most 500 uA | 382 uA | tt |
| Output quiescent current over typical | 0.5 to 2 | 0.86 to 1.16 | ss_hot, ff_cold |
| Staircase in both modes, settled error (tt row and every-corner row) | at most 1 mV | 0.039 mV | ss_hot |
| Start-up, error 20 us after a 10 us supply ramp | at most 1 mV | 0.018 mV | ss_hot |
| Model against transistors, settling time | within 15% | not built | |
| Input noise at 10 kHz (stretch, from .noise) | at most 30 nV/rtHz | 34.9 nV/rtHz, missed | ss_hot |
| Offset 3-sigma (stretch) | at most 3 mV | 3.14 mV, missed | ss_hot |

The open items, with their reasons, are listed in `signoff/pending`.

## Getting started

The project needs these tools on the machine, which it does not install:

- `signoff`, the sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45 with OSDI support.
- The IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`).
- Python 3.11 with the `venv` module.

The Python packages of `requirements.txt` are installed into `.venv` by the first make target that needs them. Raw files are read with spicelib, a maintained reader.

```
make sim      # the whole buffer at the typical corner, bench by bench
make check    # the measurement tests, then signoff run on signoff/gigbuf.toml
```

`make check` is the test command of CI (`.ci/run`). `make char` plots the device curves used for sizing into `build/char`. One bench at one corner runs with `signoff sim signoff/gigbuf.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, plus `gb_amp` (loop open) and `gigbuf` (follower) |
| `bench/` | ngspice testbenches, and the iq command bench |
| `measure/` | offset extractor, settling-time finder, loop-gain margins, noise contributors, raw-file reader |
| `char/` | device characterization for sizing |
| `signoff/` | sign-off configuration, the copy of the locked limits, and the pending list |
| `tests/` | pytest tests, their input decks in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table and design notes |
