# aloteg

aloteg is a thermoelectric cold-start and always-on supply macro for a body-worn sensor
chip, on SKY130. It brings a discharged chip to a trimmed 1.2 V rail from tens of
millivolts of skin-to-air heat. A transformer-coupled Meissner oscillator on the kit's
native 5 V NMOS (external 1:100 transformer) rings up from the TEG's EMF alone and feeds a
voltage doubler that charges a 22 nF store. A shunt clamp holds the store below 3.6 V, a
self-biased beta multiplier with a store detector (EN) biases everything, and an LDO with
a 32-tap trim string makes the rail. A SystemVerilog SAR finds the trim code on the tester.
A strap, REFSEL, picks the reference: the host's VREF pin (open or at VSS), or a 1.0 V
reference made on the macro from the store (at VSTORE), with which the macro starts a
discharged chip from the TEG alone; PGOOD tells the host when the rail is in its band.

```
 TEG 40..150 mV, 8 ohm                          aloteg macro
 (+)--/\/\--+--Lp--+ DRN ----------------[ osc: native NMOS, GATE limiter ]
            |      )||(  1:100, k 0.95              |
           Cin     )||(--------------- GATE --------+--[ doubler C1 D2 D1 ]--+
            |                                                                |
 (-)--------+------------------------- VSS           VSTORE (22 nF) <-------+
                                                       |-- clamp (3.3 V, 250 uA), on VRS
                                                       |-- bias: beta multiplier, start-up, EN
                                                       |-- reference: VREFI 1.0 V, REFOK
 VREF 1.0 V (10 kohm) -- VREF --[ select: VREF or VREFI ]-- VRS
 REFSEL (open or VSTORE) -------^                      |-- LDO: OTA, PMOS pass, 32 taps, on VRS
                                                       |-- power good: FB against VRS -- PGOOD
 FUSE0..4 (host) ----+                                 |
 SAR0..4 (tester) ---+--[ trim select ]-- code to the ladder (REFSEL open) or the reference
 VTEST, VDDT --------[ trim comparator ]-- CMP         VOUT 1.2 V (47 nF, 0..10 uA)
```

## Results

The figures below come from the last full sign-off, `.ci/run` on a clean clone of commit
f85f609 (`signoff run` on the five configurations side by side, 41.4 minutes on 8 cores,
over CI's 30-minute budget; doc/ci-time.md, signoff/pending). It ended SIGNOFF PASS for
`signoff/aloteg_ldo.toml`, `signoff/aloteg_trimcmp.toml` and `signoff/aloteg_clamp.toml`,
and SIGNOFF OPEN for `signoff/aloteg.toml` (63 of its 72 rows met) and
`signoff/aloteg_bias.toml` (EN's fall on the drawn bias). Every row not met is in
`signoff/pending` with its figure: the two EN's-fall rows over mismatch (three attempts,
doc/notes/en-over-mismatch.md), the on-macro reference's untrimmed spread and drift and the
self-referenced trimmed rail that the drift carries, and power good's trips at 3 sigma in
both modes. Every analog block is
simulated at transistor level: in the macro's rows the LDO core and the trim comparator
from the netlists extracted from their drawn layouts and every other block from its
schematic; the drawn clamp and bias are judged extracted in their own configurations. The
cold-start rows marked "model" come
from the real-number SystemVerilog model, whose parameters the model bench fits to
transistor runs of the blocks at the same corner. Each cell gives the worst figure at that
corner (tt: 27 C; ss_cold: 0 C, res and cap high; ff_hot: 70 C, res and cap low), over the
conditions in the last column and, where a row has mismatch, over 10 fixed-seed samples.
The datasheet (doc/datasheet.md) lists every row of that run with its source, and has the
main curves.

| row | limit | tt | ss_cold | ff_hot | bench, condition |
|---|---|---|---|---|---|
| oscillation build-up, 50 / 40 mV | at most 200 us | 106 / 96 us | 59 / 70 us | 109 / 97 us | harvest, store held at 2.0 V |
| store current, 50 mV | at least 8 uA | 14.50 uA | 14.87 uA | 13.54 uA | harvest, store held at 2.0 V |
| store current, 40 mV | at least 3 uA | 9.78 uA | 10.14 uA | 9.20 uA | harvest, store held at 2.0 V |
| D2 junction share | at most 1 % | 0.003 % | 0.0001 % | 0.21 % | harvest |
| cold start from rest, 50 mV (model) | at most 20 ms | 6.50 ms | 6.46 ms | 6.92 ms | model, VOUT passes 1.14 V |
| store to 2.0 V from rest, 40 mV (model) | at most 20 ms | 3.53 ms | 3.47 ms | 3.81 ms | model |
| model against transistors | at most 20 % | 1.31 % | 1.62 % | 1.35 % | model, store current at 2.0 V and 50 mV, a point left out of the fit |
| stretch: store to 2.0 V at 25 mV (model) | at most 20 ms | 9.35 ms | | | model |
| stretch: cold start within 10 ms (model) | at most 10 ms | 6.50 ms | | | model |
| rail untrimmed | at most 8 % | 1.80 % | 1.73 % | 1.95 % | rail, 2.0 and 3.3 V, 0 and 10 uA |
| rail trimmed | at most 2 % | 1.21 % | 1.07 % | 1.36 % | rail, code found at 27 C, held on FUSE0..4 |
| LDO alone, untrimmed | at most 8 % | 1.63 % | 1.53 % | 1.82 % | ldo (aloteg_ldo.toml), 20 nA bias |
| trim code error | at most 1 code | 1 | 1 | 1 | trim, SAR in Icarus through d_cosim |
| load step droop, 10 uA in 1 us | at most 40 mV | 17.3 mV | 16.0 mV | 19.5 mV | loadstep, 2.0 and 3.3 V |
| LDO phase margin | at least 50 deg | 84.9 deg | 83.9 deg | 85.9 deg | stab, 0 to 10 uA, 2.0 and 3.3 V |
| phase margin 40 mV above EN's fall | at least 50 deg | 85.7 deg | 84.7 deg | 86.5 deg | stablow, 10 uA |
| EN rise, every sample / mean less 3 sigma | above 2.02 V | 2.194 / 2.150 V | 2.185 / 2.141 V | 2.197 / 2.153 V | startup, 10 ms ramp, 10 samples |
| EN fall, every sample | 1.8 to 1.95 V | 1.808 V | 1.932 V | **1.786 V, missed** | startup, 10 ms ramp, 10 samples |
| EN fall, mean less / plus 3 sigma | 1.8 to 1.95 V | **1.771** / 1.973 V | **1.780** / **1.987 V** | **1.750** / 1.946 V | startup, 10 ms ramp, 10 samples (missed, pending) |
| bias start-up error | at most 5 % | 0.0001 % | 0 % | 0 % | startup, ramps of 10 us, 10 ms and 100 ms |
| trim comparator offset, mean less 3 sigma (worst side) | within 3 mV | -1.71 mV | -2.00 mV | -1.39 mV | offset, extracted comparator, 10 samples |
| largest ladder step | at most 0.8 % | 0.718 % | 0.718 % | 0.718 % | ladder, 5 uA |
| ladder span below / above | at least 8 % | 8.73 / 9.85 % | 8.74 / 9.86 % | 8.73 / 9.85 % | ladder, 5 uA |
| clamp knee (1 uA), every sample / mean less 3 sigma | at least 3.2 V | 3.243 / 3.219 V | 3.240 / 3.215 V | 3.240 / 3.217 V | clamp, 10 samples |
| clamp at 250 uA, every sample / mean plus 3 sigma | at most 3.6 V | 3.526 / 3.537 V | 3.556 / 3.568 V | 3.506 / 3.516 V | clamp, 10 samples |
| clamp at 2.0 V / on a ramp from rest | at most 30 nA | 14.9 / 16.2 nA | 12.1 / 14.1 nA | 24.6 / 24.0 nA | clamp |
| clamp phase margin, 1 to 250 uA | at least 50 deg | 65.5 deg | 72.6 deg | 77.8 deg | clamp |
| drawn clamp: knee 3 sigma / margin at 1 uA / ramp | 3.2 V / 50 deg / 30 nA | 3.228 V / 56.2 deg / 18.5 nA | 3.221 V / 65.6 deg / 16.4 nA | 3.230 V / 77.8 deg / 26.6 nA | knee and clamp, extracted clamp and bias (aloteg_clamp.toml) |
| drawn bias: EN fall, mean less / plus 3 sigma | 1.8 to 1.95 V | **1.762** / 1.894 V | **1.772** / 1.908 V | **1.740** / 1.869 V | detector, extracted bias (aloteg_bias.toml, pending) |
| free store with VREF at 0, 150 mV | at most 5.0 V | 4.48 V | 4.93 V | 3.90 V | surplus, VREF 0 (see below) |
| GATE peak / free store, 150 mV | at most 5.0 / 3.6 V | 4.23 / 3.32 V | 4.58 / 3.33 V | 3.78 / 3.30 V | surplus |
| whole-circuit cold start, 50 mV | at most 20 ms | 6.14 ms | 6.25 ms * | 6.63 ms * | system, from rest, tester absent, fuses low |
| start from rest, 40 mV, harvest as its transistor current * | VOUT past 1.14 V within 25 ms | 10.02 ms | 9.54 ms | | start40 (make start40), drawn blocks extracted; ss_rclow 10.05 ms |
| whole-circuit cold start, 50 mV, 10 uA from t = 0 | at most 20 ms | 13.47 ms | | | system, load from rest |
| VOUT peak in the cold start | at most 1.23 V | 1.204 V | 1.2067 V * | 1.2088 V * | system, from rest |
| VOUT error 5 ms after 1.14 V | at most 2 % | 0.35 % | 0.56 % * | 0.74 % * | system, from rest |
| VOUT error, store starting at 3.0 V | at most 8 % | 0.35 % | 0.33 % | 0.39 % | system, store0 3.0 V |
| idle current | at most 1 uA | 0.441 uA | | | idle, 3.3 V, no load, PGOOD unloaded |
| macro's store current at 2.0 V, REFSEL open / at VSTORE | at most 1 uA | 0.529 / 0.570 uA | | | idle and idlesr, TEG at 0 V, no load, PGOOD unloaded |
| VREFI untrimmed, mean less / plus 3 sigma | 0.95 to 1.05 V | **0.936** / 1.038 V | 0.950 / **1.053 V** | **0.927** / 1.028 V | ref, 27 C, mid code, 10 samples (missed, pending) |
| VREFI trimmed at 27 C / drift over 0 to 70 C after trim | within 0.36 % / 0.45 % | 0.16 / **-0.65 %** | 0.16 / **-1.11 %** | -0.19 / **-1.39 %** | ref, 10 samples (drift missed, pending) |
| VREFI line 1.75 to 3.3 V / current at 2.0 V | at most 0.2 % / 40 nA | 0.16 % / 22.3 nA | 0.18 % | 0.15 % | ref |
| self-referenced rail untrimmed / trimmed | at most 8 / 2 % | 3.87 / **2.25 %** | 4.14 / **3.56 %** | 4.66 / 1.70 % | railsr, REFSEL at VSTORE, VREF open, 10 samples (trimmed missed, pending) |
| self-referenced cold start, 50 mV: t_rail / peak / error | 20 ms / 2.5 % / 8 % | 7.59 ms / 1.28 % / 4.99 % | | | systemsr, VREF open, from rest |
| clamp knee / 250 uA at 3 sigma, ramp, REFSEL at VSTORE | 3.2 V / 3.6 V / 30 nA | 3.235 / 3.540 V / 16.3 nA | 3.257 / 3.596 V / 14.0 nA | 3.250 / 3.532 V / 24.6 nA | clampsr (VREFI trimmed at 27 C), clamprsr |
| PGOOD rise, mean less / plus 3 sigma | 94 to 97 % | 94.81 / **97.13 %** | 95.03 / **97.39 %** | 94.47 / 96.78 % | pgood, REFSEL open, 10 samples (missed, pending) |
| PGOOD fall, mean less / plus 3 sigma | 92 to 95 % | 92.70 / 94.89 % | 92.98 / **95.21 %** | 92.33 / 94.53 % | pgood, REFSEL open, 10 samples (missed, pending) |
| PGOOD rise / fall at 3 sigma, REFSEL at VSTORE | 94 to 97 / 92 to 95 % | **97.25** / 94.94 % | **98.10** / **95.80 %** | 94.22 / **91.98 %** | pgoodsr, worst side (missed, pending) |
| PGOOD low sinking 1 uA / current / delay in the cold start | 0.1 V / 30 nA / 0.5 ms | 5.3 mV / 9.1 nA / 0.075 ms | 5.8 mV | 23.7 mV | pgood, system |
| trim SAR bench: failures / trims checked | 0 / at least 32 | 0 / 164 | | | sar, Icarus, around the model of the LDO and comparator |
| trim SAR: unknown outputs after reset | 0 | 0 | | | sar, Icarus |
| SAR flow: setup slack slow / fast | at least 0 ns | 28515 / 28516 ns | | | flow, stock OpenROAD, 5 % derate |
| SAR flow: hold slack slow / fast | at least 0 ns | 0.490 / 0.116 ns | | | flow, stock OpenROAD, 5 % derate |
| SAR flow: detailed-route violations | 0 | 0 | | | flow |

The cells marked * are not from the sign-off. `make start40` ran the start from rest at
40 mV at commit 007c77d (doc/start40.md): the harvest bench on transistors into stores held
at 2.0 and 2.3 V, then the regulator and clamp from rest on the line through those two
currents, with the LDO core, trim comparator, clamp and bias extracted; the regulator drew
at most 0.53, 0.36 and 0.40 uA (tt, ss_cold, ss_rclow) while the store rose from 2.0 V to
EN's rise, against 4.4 to 9.4 uA (to EN's rise, commit d1df8a1) before the trim select's shifters got their keepers
(doc/notes/trim-select-floating-shifters.md). The cold start from rest is held at tt in
CI, and `make coldstarts` ran it at ss_cold and ff_hot at commit 54b2039
(doc/coldstart-corners.md), before the clamp's excess sink was halved and before the
reference, its select and power good joined the regulator; not repeated since. `make
coldstarts-selfref` ran the self-referenced cold start at tt over 10 fixed-seed samples at
commit 32481f7: t_rail 7.39 to 8.50 ms, VOUT's peak 1.13 to 1.85 % above its settled value,
its error 5 ms after t_rail 2.24 to 5.70 % (doc/coldstart-selfref.md). The model's cold start reads 3 to 8 % longer than the
transistors' (doc/notes/model.md). At 3.3 V the macro's store current is 13.3 / 11.6 / 14.9 uA (tt / ss_cold / ff_hot),
most of it the clamp above its knee, which is meant to conduct there. The free store with
VREF at 0 reads 4.48 / 4.93 / 3.90 V against 3.27 / 2.99 / 3.90 V at commit 13b4b03: with
VOUT held at 0 by the zero reference, the trim select's floating shifters had drawn some
microamperes from the store and held it lower; with their keepers the clamp's backstop
alone holds it, 70 mV inside the 5.0 V limit at ss_cold. The six planted
faults (the trim select's MSB left uninverted, C1 at a tenth of its size, the SAR deciding
one cycle early, the reference select's gates inverted so that REFSEL open picks the dead
VREFI, one finger of the LDO's input pair on the wrong net in the layout, and one device of
the comparator's mirror stack with its gate on the wrong net in its layout) and the two in
the clamp's and the bias's layouts were each caught by their configuration's faults check;
the trim select's shifters without their keepers, planted in crossings/aloteg_start.toml,
failed start_40mv_rest there (`signoff run crossings/aloteg_start.toml` on the tree that added it,
outside CI: DRC, LVS and extraction of the four drawn blocks passed, faults 1 of 1). The crossings of the ranges (slow and hot, fast and cold, fast and hot at a
2.0 V store, passives against transistors) were run outside CI with `make crossings` at
commit 26adb81 and met all 95 rows printed (doc/crossings.md), and were not repeated for
the resized clamp. The cells marked * are as before. The LDO core's layout (21,599 um2),
the trim comparator's (34,658 um2), the clamp's (36,786 um2) and the bias's (183,290 um2,
mostly its 97 Mohm of poly; doc/datasheet.md) pass the kit's DRC and LVS in their own
configurations, where the clamp and the bias are judged on their extracted netlists; the
macro's rows run their schematics, since with both extracted in every bench CI ran past 70
minutes against its 30 (doc/notes/clamp-and-bias-layout.md, pending). The LDO's mirror is
now 64/0.7 (drawn in the same box), which halved the rail's untrimmed spread and power
good's. The on-macro reference (`aloteg_ref`), its select (`aloteg_refsel`) and power good
(`aloteg_pgood`) of architecture 8.3 and 8.4 are schematics wired into the regulator, with
the REFSEL and PGOOD pins on `aloteg`; every row of the VREF pin's mode runs with REFSEL
open and all of the locked rows are met.

![aloteg_ldo layout](doc/aloteg_ldo_layout.png)

## Commands

- `make sim` runs the main job: the whole-circuit cold start at 50 mV EMF at the typical
  corner, every analog block as transistors, and prints its figures. It takes about
  5 minutes on one core and prints a progress line for every simulated millisecond (store
  and VOUT), then the figures (t_rail 6.25 ms at commit dcc6499, schematic blocks with the
  extracted LDO core).
- `make test` passes the tests and is what `.ci/run` calls: it builds the SAR for
  co-simulation and the drawn blocks' GDS (`make layout`), runs the unit tests of the
  project's own measurement code, runs `signoff run` whole on every configuration in
  `signoff/` side by side, and prints `signoff/pending`. It took 41.4 minutes on
  8 cores at commit f85f609, over the 30-minute budget (pending `ci_time_budget`).
- `make crossings`, `make coldstarts`, `make coldstarts-selfref` and `make start40` run
  the benches that CI leaves out (the crossings of the ranges, the whole-circuit cold
  start at ss_cold and ff_hot, the self-referenced cold start over mismatch, the start from
  rest at 40 mV with the drawn blocks extracted) and write their pages in doc/.
- `make plots` draws the datasheet's curves from fresh bench runs at tt (about
  6 minutes), and `make datasheet COMMIT=... COMMAND=...` writes its measured corners from
  the last `signoff run` of both configurations.

The project needs the machine's `signoff` command, which is its sign-off, with ngspice 45,
Icarus 13, Verilator 5, Yosys, OpenROAD with the stock flow in `$FLOW_HOME`, Magic, Netgen and
KLayout. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every item that failed is listed in `signoff/pending` with its reason, so the design is not
signed off yet.

## Layout of the project

| path | contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE subcircuits; `aloteg_reg.spice` wires the regulator and `aloteg.spice` the macro |
| `layout/` | the Magic scripts that draw the LDO core and the trim comparator from the kit's generators, and the wire and via procedures they share (`layout/lib/`) |
| `benches/` | ngspice testbenches; `board.spice` holds the parts outside the macro, `instore.*` the descent into the EN-high state |
| `crossings/` | the configuration and scripts for the runs outside CI |
| `rtl/` | the trim SAR in SystemVerilog |
| `model/` | the real-number SystemVerilog model, the transistor decks it is fitted to, and its command bench |
| `flow/` | the trim SAR's script through the stock OpenROAD flow, its constraints and its figures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet and its plots, the design review table, the design notes, the recorded runs outside CI and CI's time |
| `tests/` | unit tests of the project's measurement code, the SAR's self-checking bench and reset test (`tests/sar/`), test cases and the planted faults |
