# aloteg

aloteg is a thermoelectric cold-start and always-on supply macro for a body-worn sensor
chip, on SKY130. It brings a discharged chip to a trimmed 1.2 V rail from tens of
millivolts of skin-to-air heat. A transformer-coupled Meissner oscillator on the kit's
native 5 V NMOS (external 1:100 transformer) rings up from the TEG's EMF alone and feeds a
voltage doubler that charges a 22 nF store. A shunt clamp holds the store below 3.6 V, a
self-biased beta multiplier with a store detector (EN) biases everything, and an LDO with
a 32-tap trim string makes the rail. A SystemVerilog SAR finds the trim code on the tester.

```
 TEG 40..150 mV, 8 ohm                          aloteg macro
 (+)--/\/\--+--Lp--+ DRN ----------------[ osc: native NMOS, GATE limiter ]
            |      )||(  1:100, k 0.95              |
           Cin     )||(--------------- GATE --------+--[ doubler C1 D2 D1 ]--+
            |                                                                |
 (-)--------+------------------------- VSS           VSTORE (22 nF) <-------+
                                                       |-- clamp (3.3 V, 250 uA)
 VREF 1.0 V (10 kohm) ------------------ VREF          |-- bias: beta multiplier, start-up, EN
 FUSE0..4 (host) ----+                                 |-- LDO: OTA, PMOS pass, 32-tap string
 SAR0..4 (tester) ---+--[ trim select ]--T/TB--------->|
 VTEST, VDDT --------[ trim comparator ]-- CMP         VOUT 1.2 V (47 nF, 0..10 uA)
```

## Results

Every figure below comes from the transistor schematics (no layout is drawn yet) at the
typical corner (tt: 27 C, store 2.5 V unless the row sets it), from `signoff sim
signoff/aloteg.toml BENCH --corner tt` runs of the benches named. Nothing here is
signed off: the last full `signoff run` on a clean clone ended SIGNOFF OPEN, and every
open item, the other corners' misses among them, is listed in `signoff/pending`.

| row | limit | tt figure | bench, condition |
|---|---|---|---|
| whole-circuit cold start, 50 mV | at most 20 ms | 11.0 ms | system, from rest, VDDT 0, fuses low |
| VOUT peak in the cold start | at most 1.296 V | 1.290 V | system, from rest |
| VOUT error, store starting at 3.0 V | at most 8 % | 0.38 % | system, store0 3.0 V |
| oscillation build-up, 50 / 40 mV | at most 200 us | 82.8 / 59.7 us | harvest, store held at 2.0 V |
| store current, 50 mV | at least 8 uA | 8.27 uA | harvest, store held at 2.0 V |
| store current, 40 mV | at least 3 uA | 5.21 uA | harvest, store held at 2.0 V |
| D2 junction share, D1 well share | at most 1 % | 0.006 %, 1e-6 % | harvest |
| rail untrimmed, 2 mismatch samples | at most 8 % | 1.56 % | rail, 2.0 and 3.3 V, 0 and 10 uA |
| rail trimmed, 2 mismatch samples | at most 2 % | 0.76 % | rail, code found at 27 C, held on FUSE0..4 |
| largest ladder step | at most 0.8 % | 0.72 % | rail, 5 uA |
| ladder span below / above | at least 8 % | 8.74 / 9.88 % | rail, 5 uA |
| load step droop, 10 uA in 1 us | at most 40 mV | 6.74 mV | loadstep, 2.0 and 3.3 V |
| LDO phase margin | at least 50 deg | 66.6 deg | stab, 0 to 10 uA, 2.0 and 3.3 V |
| idle current | at most 1 uA | 0.419 uA | idle, 3.3 V, no load |
| bias start-up error | at most 5 % | 0.00014 % | startup, ramps of 10 us and 10 ms |
| EN rise / fall | above 2.02 V / below 1.95 V | 2.259 / 1.759 V | startup, 10 ms ramp |
| trim code error | at most 1 code | 0 | trim, SAR in Icarus through d_cosim |
| clamp at 250 uA / leakage at 2.0 V | at most 3.6 V / 30 nA | 3.346 V / 2.2 nA | clamp |
| clamp phase margin, 1 to 250 uA | at least 50 deg | 85.1 deg | clamp |
| GATE peak / free store, 150 mV | at most 5.0 V / 3.6 V | 4.76 / 3.04 V | surplus |

The low-store stability row is held at ss_cold: 58.3 degrees at a 1.966 V store (stablow,
schematic, from the full sign-off run).
The cold-start rows of the real-number model, the SAR's own bench and its OpenROAD flow
are not built yet.

## Commands

- `make sim` runs the main job: the whole-circuit cold start at 50 mV EMF at the typical
  corner, every analog block as transistors, and prints its figures.
- `make test` passes the tests and is what `.ci/run` calls: it builds the SAR for
  co-simulation, runs the unit tests of the project's own measurement code, runs
  `signoff run signoff/aloteg.toml` whole, and prints `signoff/pending`.

The project needs the machine's `signoff` command, which is its sign-off, with ngspice 45
and Icarus 13. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every item that failed is listed in `signoff/pending` with its reason, so the design is not
signed off yet.

## Layout of the project

| path | contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE subcircuits; `aloteg.spice` wires them |
| `benches/` | ngspice testbenches, `board.spice` holds the parts outside the macro |
| `rtl/` | the trim SAR in SystemVerilog |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |
| `tests/` | unit tests of the project's measurement code |
