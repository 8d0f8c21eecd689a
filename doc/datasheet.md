# aloteg datasheet

aloteg brings a discharged sensor chip up to a trimmed 1.2 V rail from the heat between skin
and air. A thermoelectric generator (TEG) of 40 to 150 mV EMF behind 8 ohm drives a
Meissner oscillator built on the kit's native 5 V NMOS and an external 1:100 transformer.
The tank swing on GATE feeds a voltage doubler that charges an external 22 nF store. From
the store, a self-biased reference, a shunt clamp and an LDO make the 1.2 V rail on an
external 47 nF capacitor. The rail is trimmed once on the tester by a five-bit successive
approximation (SAR) controller, and the code is then held in the host's fuses. A strap pin,
REFSEL, picks the reference: the host's VREF pin, or a 1.0 V reference made on the macro from
the store, with which the macro starts a discharged chip from the TEG alone. A power-good
output, PGOOD, in the rail's domain tells the host when the rail is in its band.

The macro is SKY130 at transistor level. The LDO core (`aloteg_ldo`) and the trim
comparator (`aloteg_trimcmp`) are drawn, and every simulation of them uses the netlists
extracted from their layouts. The clamp (`aloteg_clamp`) and the bias (`aloteg_bias`) are
drawn too and judged on their extracted netlists in their own configurations, while the
macro's rows simulate their schematics (see the caveats). The other blocks are hand-written
schematics with estimated wire loads.

## Functions

| block | what it does |
|---|---|
| oscillator (`aloteg_osc`) | Native NMOS switch on the transformer's primary (drain on DRN). Its loop gain at Vgs = 0 is well above one, so the tank starts from the EMF's own edge with no supply. A limiter of back-to-back diode stacks keeps GATE's peak below 5 V, inside the native device's 5.5 V rating. |
| doubler (`aloteg_doubler`) | C1 (60 pF MIM) from GATE to the pump node, D2 from VSS to the pump node and D1 from the pump node to VSTORE. D1 is a diode-connected PMOS whose n-well a bulk switch holds at the higher of its two terminals. |
| clamp (`aloteg_clamp`, drawn) | Shunt on VSTORE. A third of the store is compared with VREF, so the knee sits near 3.28 V at every corner and the store stays below 3.6 V while the clamp sinks 250 uA. A plain diode stack is the backstop while the bias is dead. |
| bias (`aloteg_bias`, drawn) | Weak-inversion beta multiplier with a start-up that draws no standing current, three sourced 20 nA outputs (LDO, comparator, clamp), and EN: a hysteretic store detector ANDed with bias-good. |
| LDO (`aloteg_ldo`, drawn) | Single-stage OTA with a common-centroid NMOS input pair and a 64/0.7 PMOS mirror, PMOS pass device, and a res_high_po string with 32 taps near VREF that reaches the OTA's inverting input through a five-level NMOS switch tree. While EN is low a PMOS holds the pass gate at VSTORE. |
| reference (`aloteg_ref`) | 1.0 V (VREFI) from the store in the self-referenced mode: a weak-inversion beta multiplier's PTAT current, copied three times through strong-inversion PMOS stacks across R2, a 5-bit trim string and three native NMOS diodes; an edge-driven kick and a reference-good output REFOK from a timer. Unpowered in the VREF pin's mode. |
| reference select (`aloteg_refsel`) | REFSEL's input with a keeper that holds an open pin at VSS and is off while the pin is strapped high; two transmission gates at the store's level pass VREF or VREFI to VRS, the reference of the LDO, the clamp and power good; the LDO's enable is EN and, in the self-referenced mode, REFOK; the trim code goes to the ladder in the VREF pin's mode and to the reference in the self-referenced one, the ladder then on its mid code. Static CMOS: no DC current in either mode. |
| power good (`aloteg_pgood`) | A 10 nA NMOS pair compares the LDO's feedback FB with VRS through a ratioed PMOS load (rise near 95.5% of the rail, fall near 93.4% at tt), so its trip follows the rail's settled value; a NAND with the LDO's enable, held through drops of EN shorter than about 0.1 ms; PGOOD pulled up to VOUT and down by an NMOS driven from the store, so it is low with VOUT at 0. |
| trim select (`aloteg_trimsel`) | Level shifters from the fuse bits (0 or VOUT) and from the SAR bits (0 or VDDT) to VSTORE. The SAR code is selected while VDDT is up, the fuse code otherwise. A weak pull-down holds a floating VDDT low. A keeper on each shifter holds it in its default state (the fuse code, 00000 before programming, n = 16) while its input's domain is down, as in a start from rest; in either settled state it draws no current. |
| trim comparator (`aloteg_trimcmp`, drawn) | NMOS-input comparator on VDDT. CMP is high while VOUT is above VTEST. It draws nothing from VOUT while VDDT is 0. |
| trim SAR (`rtl/aloteg_trim_sar.sv`) | sky130_fd_sc_hd logic on the tester supply. It searches the tap index MSB first and outputs the code in the fuse format. |

The tap index n runs from 0 (lowest VOUT) to 31, and 16 is the mid code. The pin format
inverts the MSB (bit 4 = NOT n[4]), so an all-low code, which is what unprogrammed fuses and
a reset SAR both give, selects the mid tap. For example, n = 19 is written as 00011 and n = 12
as 11100.

## Pins

The macro's pins, in the order of the `aloteg` subcircuit:

| pin | direction | domain | function |
|---|---|---|---|
| GATE | analog | tank | secondary hot end of the transformer, native device's gate, doubler input |
| DRN | analog | TEG | native device's drain, on the transformer's primary |
| VSTORE | supply | store | doubler output and the supply of everything past it (22 nF external) |
| VOUT | output | 1.2 V | regulated rail (47 nF external), load 0 to 10 uA |
| VREF | input | 1.0 V | reference from the host, through 10 kohm, with REFSEL open; must come from a supply that is up before the rail (see below); unused with REFSEL at VSTORE |
| VTEST | input | tester | 1.2 V target forced by the tester through 1 kohm, floating in use |
| VDDT | supply | tester | tester supply for the comparator and SAR (1.8 V), 0 or floating in use |
| CMP | output | VDDT | trim comparator output, high while VOUT > VTEST |
| SAR0..SAR4 | input | VDDT | the SAR's code (trim[0] to trim[4]) |
| FUSE0..FUSE4 | input | VOUT | the host's fuse bits (0 or 1.2 V), all low for the mid code |
| VSS | ground | | common ground of the macro, TEG and tester |
| REFSEL | strap | store | open or at VSS: the VREF pin's reference (held low inside by a keeper); tied to VSTORE: the reference made on the macro, the VREF pin unused |
| PGOOD | output | VOUT | high while the LDO is enabled and VOUT is in its band; low (at most 0.1 V sinking 1 uA) while VOUT is below 1.0 V, even with VOUT at 0; load up to 1 pF and 10 Mohm |

The SAR is a separate logic block on the tester's 1.8 V domain:

| port | direction | function |
|---|---|---|
| clk | input | tester clock, 32.768 kHz |
| rst_n | input | asynchronous reset, active low, to n = 16 (trim = 00000) |
| start | input | a rising edge starts one search (synchronised to clk) |
| cmp | input | from the macro's CMP |
| trim[4:0] | output | code in the fuse format, to SAR4..SAR0 |
| done | output | high once the last bit is decided, until the next start |

The board holds the parts outside the macro: the TEG (13.7 mV/C, 8 ohm), a 10 uF input
capacitor, the transformer (Lp 7.5 uH with 85 mohm, Ls 75 mH with 300 ohm, k = 0.95), the
22 nF store and the 47 nF output capacitor (`benches/board.spice` models each one).

## Operating modes

The figures in this section are typical (tt) values from the full sign-off at commit 2f16539,
simulated on the schematic blocks with the extracted LDO core. The measured corners below give
each row at every corner.

**Cold start.** From rest (store and rail at 0 V), the EMF reaches the primary through the
TEG's 8 ohm and the input capacitor, and the tank rings up within about 0.1 ms. The doubler
charges the store while the bias starts. EN stays low, and the pass gate stays at VSTORE,
until the store passes EN's rising threshold (about 2.3 V). The LDO then charges the output
from the store. If the store falls to EN's falling threshold (about 1.9 V), EN drops and the
pass device closes until the harvest has refilled the store, so the rail rises in bounded
bursts and never overshoots its band. At 50 mV the rail is in regulation about 6 ms after the
EMF appears.

**Harvest and regulate.** With the store between 2.0 and 3.3 V and a load of 0 to 10 uA, the
LDO holds VOUT near 1.2 V. The harvest at a 2.0 V store is about 14.5 uA at 50 mV and 9.8 uA
at 40 mV (tt). Bias and LDO draw about 0.43 uA from a 3.3 V store.

**Surplus.** Above about 3.25 V the clamp takes the harvest that the load does not use. At
150 mV EMF a free store settles near 3.3 V, and the limiter keeps GATE's peak near 4.2 V.

**Brown-out.** When the load outruns the harvest the store falls. EN drops at about 1.9 V,
VOUT holds on its capacitor, and the part restarts as from a cold start once the harvest
returns, including a bias that stopped.

**Reference.** With REFSEL open the LDO and the clamp both compare against VREF, so VREF must come from a
supply that is up before the rail, such as the store itself or a battery, and must be valid
from a store of 1.6 V. A host reference that runs from VOUT is 0 until the rail is up, and
with VREF at 0 the LDO holds VOUT at 0, so the macro never starts. The store is still safe
then: with VREF at 0 and 150 mV of EMF a free store stays below 5.0 V at every corner
(row `backstop_store`).

**Self-referenced mode.** With REFSEL tied to VSTORE the LDO, the clamp and power good take
VREFI, the reference made on the macro, and the VREF pin can stay open, so the macro starts a
discharged chip from the TEG alone. The reference's core starts on the store's rise (its kick
is edge-driven, like the bias's) and REFOK rises some 1.6 ms later at tt (a scratch deck of
the regulator on the schematic, after a 50 us store ramp); the LDO's enable
waits for both EN and REFOK. The trim code then trims VREFI's PTAT share and the ladder stays
on its mid code, so the tester's one search trims the reference that the LDO and the clamp
share. The macro's standing current at a 2.0 V store, with PGOOD unloaded, is 0.529 uA with
REFSEL open and 0.570 uA with it at VSTORE (the reference draws 22.3 nA; in the VREF pin's
mode it is unpowered), from `.ci/run` at 13b4b03; a load on PGOOD adds VOUT over its
resistance to the store current, since PGOOD is pulled up to VOUT. While the store moves, VREFI moves with it (about 5%
at 0.5 V/ms, see the caveats), and the LDO cannot pull VOUT down again, so after the
self-referenced cold start at 50 mV VOUT stood 5.0% above 1.2 V 5 ms after t_rail in that
run, against the untrimmed rail's 8%.

**Power good.** PGOOD rises as VOUT passes about 95.5% of its settled value and falls as it
drops through about 93.4% (tt, nominal, power good's bench on the schematic), or when the LDO's enable has been low for more than about 0.1 ms
(near EN's falling threshold the store's ripple toggles EN every 10 us or so while the LDO
refills the rail in bursts, and PGOOD holds through those drops). It sits in the VOUT domain
with a pull-down driven from the store, so it is low while VOUT rises from 0.

**Trim.** On the tester at 27 C the SAR finds the tap nearest 1.2 V, and the code is blown
into the host's fuses. In use VDDT is 0 or floating (held low inside), so the fuse code is
selected.

## Tester trim procedure

The conditions are 27 C, VSTORE supplied by the tester at 2.5 V, VREF at 1.0 V, a 5 uA load
on VOUT (it sets mid-load and lets VOUT fall quickly after a code step), VTEST at 1.2 V
through 1 kohm, and a 32.768 kHz clock. Each step is:

1. Apply VSTORE (2.5 V) and VREF (1.0 V) and wait until EN is high and VOUT has settled.
   With VDDT still at 0 the fuse code (00000 before programming) is in use.
2. Raise VDDT to 1.8 V. This selects the SAR's code in place of the fuse code and powers the
   comparator. Apply VTEST (1.2 V through 1 kohm) and start the clock.
3. Pulse rst_n low after VDDT is up. The SAR resets to n = 16 (trim = 00000), which is the
   same code the fuses gave, so VOUT does not move.
4. Raise start. After two clock cycles of synchronisation the SAR sets the MSB's trial code
   and holds it for SETTLE clock cycles (32 in the trim bench, about 1 ms), then samples
   CMP. If VOUT is above VTEST the trial bit is cleared, otherwise it is kept. The next bit
   is tried the same way, MSB first, down to bit 0.
5. Wait for done. Five bits of SETTLE + 2 cycles each take about 5.2 ms at 32.768 kHz.
6. Read trim[4:0]. It is already in the fuse format (trim[4] = NOT n[4]), so FUSEk is
   programmed with trim[k] and no conversion is needed.
7. Program the host's fuses, drop VDDT to 0 and remove VTEST. The macro now runs on the
   fuse code. Reading VOUT here checks the programming.

Because the SAR keeps a bit while VOUT is below VTEST, the trimmed rail lands up to one step
(at most 0.72 %) below 1.2 V, plus the comparator's offset. The rail rows hold the trimmed
code at every corner's temperature, store and load.

In the self-referenced mode the tester straps REFSEL to VSTORE as the board does, since the
code then trims VREFI instead of the ladder and a code found in one mode is wrong in the other.
VREF is not applied, and the tester waits about 4 ms at step 1, until REFOK has let the LDO
start (the self-referenced rail bench, `benches/rail_selfref.spice`, holds 4 ms). The steps
are otherwise the same. The reference's step per code is 0.37 to 0.39% of VREFI at tt,
0.35 to 0.38% at ss_cold and 0.38 to 0.41% at ff_hot, so the 32 codes span about 12% of
VREFI: the ref bench in `.ci/run` at f85f609 printed, for each of its 10 mismatch samples,
VREFI on the mid code and on the code its search chose, and the step is their difference
over the codes between (schematic reference; the samples whose search kept the mid code
give none).

## Measured corners

The corners are tt (27 C, store 2.5 V, VDDT 1.8 V), ss_cold (ss devices, 0 C, store 2.0 V,
resistors and capacitors high, VDDT 1.6 V) and ff_hot (ff devices, 70 C, store 3.3 V,
resistors and capacitors low, VDDT 1.95 V). A row's own conditions (EMF, store, load) apply
where it sets them. The last column says where each figure comes from: "model" is the
real-number SystemVerilog model with parameters fitted to block runs at the same corner,
"logic" is the SAR's bench in Icarus, "OpenROAD flow" is the SAR's flow, "extracted layout"
is a drawn block alone in its own configuration (the LDO core, the trim comparator, or the
clamp with the bias), "schematic with aloteg_ldo, aloteg_trimcmp extracted" is a bench of
schematic blocks around those two extracted blocks, "schematic" is a bench of schematic
blocks only, and "bench not written" marks a row whose bench does not exist yet.

<!-- corners: generated by doc/plots/corners.py, begin -->
This section is generated by `doc/plots/corners.py` from `build/signoff/aloteg/spec/values.csv`, `build/signoff/aloteg_ldo/spec/values.csv`, `build/signoff/aloteg_trimcmp/spec/values.csv`, `build/signoff/aloteg_clamp/spec/values.csv`, `build/signoff/aloteg_bias/spec/values.csv` of the sign-off run `.ci/run` at commit f85f609. Edit the script, not the text.

Each cell is the worst figure at that corner over the row's conditions and, where the row has mismatch, over its fixed-seed samples. "not run" means the run gave no figure there, "incomplete" that it gave fewer points than the row asks for, and "n/a" that the row is not held at that corner. Stretch rows gate nothing.

| row | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| harvest_build_50mv | at most 200 us | 105.8 | 59.44 | 108.5 | schematic |
| harvest_build_40mv | at most 200 us | 96.2 | 70.18 | 96.56 | schematic |
| harvest_50mv | at least 8 uA | 14.5 | 14.87 | 13.54 | schematic |
| harvest_40mv | at least 3 uA | 9.778 | 10.14 | 9.204 | schematic |
| coldstart_50mv | at most 20 ms | 6.495 | 6.463 | 6.921 | model |
| coldstart_40mv | at most 20 ms | 3.529 | 3.474 | 3.811 | model |
| model_agreement | at most 20 % | 1.314 | 1.622 | 1.346 | model |
| rail_untrimmed | at most 8 % | 1.8 | 1.727 | 1.954 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| rail_trimmed | at most 2 % | 1.206 | 1.067 | 1.36 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| load_step | at most 40 mV | 17.3 | 16.02 | 19.5 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| phase_margin | at least 50 deg | 84.91 | 83.93 | 85.93 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| idle | at most 1 uA | 0.441 | n/a | n/a | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| bias_startup | at most 5 % | 0.0001274 | 0 | 0 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| trim | at most 1 codes | 1 | 1 | 1 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| system_coldstart | at most 20 ms | 6.141 | n/a | n/a | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| system_rail | at most 8 % | 0.3544 | 0.3282 | 0.3881 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| sar_bench | at most 0 runs | 0 | n/a | n/a | logic (Icarus) |
| sar_checks | at least 32 runs | 164 | n/a | n/a | logic (Icarus) |
| sar_reset | at most 0 bits | 0 | n/a | n/a | logic (Icarus) |
| flow_setup_slow | at least 0 ns | 2.851e+04 | n/a | n/a | OpenROAD flow |
| flow_hold_slow | at least 0 ns | 0.4899 | n/a | n/a | OpenROAD flow |
| flow_setup_fast | at least 0 ns | 2.852e+04 | n/a | n/a | OpenROAD flow |
| flow_hold_fast | at least 0 ns | 0.1155 | n/a | n/a | OpenROAD flow |
| flow_violations | at most 0 count | 0 | n/a | n/a | OpenROAD flow |
| stretch_store_25mv (stretch) | at most 20 ms | 9.347 | n/a | n/a | model |
| stretch_rail_10ms (stretch) | at most 10 ms | 6.495 | n/a | n/a | model |
| d2_junction_share | at most 1 % | 0.002698 | 9.753e-05 | 0.2106 | schematic |
| d1_well_share | at most 1 % | 2.022e-07 | 4.443e-08 | 2.377e-06 | schematic |
| clamp_250ua | at most 3.6 V | 3.526 | 3.556 | 3.506 | schematic |
| clamp_leak_2v | at most 30 nA | 14.89 | 12.13 | 24.63 | schematic |
| clamp_knee | at least 3.2 V | 3.243 | 3.24 | 3.24 | schematic |
| clamp_knee_3sigma | at least 3.2 V | 3.219 | 3.215 | 3.217 | schematic |
| clamp_250ua_3sigma | at most 3.6 V | 3.537 | 3.568 | 3.516 | schematic |
| clamp_ramp | at most 30 nA | 16.2 | 14.08 | 24.04 | schematic |
| clamp_phase_margin | at least 50 deg | 65.5 | 72.58 | 77.85 | schematic |
| surplus_gate_peak | at most 5 V | 4.229 | 4.578 | 3.776 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| surplus_store | at most 3.6 V | 3.315 | 3.33 | 3.302 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| en_rise | at least 2.02 V | 2.194 | 2.185 | 2.197 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| en_rise_3sigma | at least 2.02 V | 2.15 | 2.141 | 2.153 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| en_fall | 1.8 to 1.95 V | 1.808 | 1.932 | **1.786, missed** | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| en_fall_3sigma | 1.8 to 1.95 V | **1.771, missed** | **1.987, missed** | **1.75, missed** | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| bias_startup_slow | at most 5 % | 0 | 0 | 0 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| backstop_store | at most 5 V | 4.476 | 4.93 | 3.896 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| trimcmp_offset | -3 to 3 mV | -1.711 | -2.002 | -1.388 | extracted layout |
| ladder_step | at most 0.8 % | 0.7178 | 0.7179 | 0.7175 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| ladder_span_low | at least 8 % | 8.732 | 8.738 | 8.727 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| ladder_span_high | at least 8 % | 9.854 | 9.857 | 9.849 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| phase_margin_low_store | at least 50 deg | 85.7 | 84.74 | 86.5 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| coldstart_vout_peak | at most 1.23 V | 1.204 | n/a | n/a | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| coldstart_settle | at most 2 % | 0.3545 | n/a | n/a | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| coldstart_loaded | at most 20 ms | 13.47 | n/a | n/a | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| standing_store | at most 1 uA | 0.5286 | n/a | n/a | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| standing_store_all (stretch) | at most 1 uA | **13.34, missed** | **11.62, missed** | **14.91, missed** | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| vrefi_untrimmed | 0.95 to 1.05 V | **0.9356, missed** | **1.053, missed** | **0.9265, missed** | schematic |
| vrefi_trimmed | -0.36 to 0.36 % | 0.1587 | 0.1617 | -0.1918 | schematic |
| vrefi_drift | -0.45 to 0.45 % | **-0.6531, missed** | **-1.114, missed** | **-1.386, missed** | schematic |
| vrefi_line | at most 0.2 % | 0.1606 | 0.1789 | 0.1481 | schematic |
| vrefi_current | at most 40 nA | 22.33 | n/a | n/a | schematic |
| vrefi_startup | at most 1 % | 0.0004613 | 0.0004759 | 0.000327 | schematic |
| rail_selfref_untrimmed | at most 8 % | 3.87 | 4.144 | 4.66 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| rail_selfref_trimmed | at most 2 % | **2.253, missed** | **3.557, missed** | 1.704 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| system_selfref | at most 20 ms | 7.594 | n/a | n/a | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| system_selfref_peak | at most 2.5 % | 1.282 | n/a | n/a | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| system_selfref_error | at most 8 % | 4.99 | n/a | n/a | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| clamp_knee_3sigma_selfref | at least 3.2 V | 3.235 | 3.257 | 3.25 | schematic |
| clamp_250ua_3sigma_selfref | at most 3.6 V | 3.539 | 3.596 | 3.532 | schematic |
| clamp_ramp_selfref | at most 30 nA | 16.3 | 13.97 | 24.55 | schematic |
| standing_store_selfref | at most 1 uA | 0.57 | n/a | n/a | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| pgood_rise | 94 to 97 % | **97.13, missed** | **97.39, missed** | 96.78 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| pgood_fall | 92 to 95 % | 94.89 | **95.21, missed** | 92.33 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| pgood_rise_selfref | 94 to 97 % | **97.25, missed** | **98.1, missed** | 94.22 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| pgood_fall_selfref | 92 to 95 % | 94.94 | **95.8, missed** | **91.98, missed** | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| pgood_low | at most 0.1 V | 0.005345 | 0.005779 | 0.02367 | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| pgood_current | at most 30 nA | 9.126 | n/a | n/a | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| pgood_delay | at most 0.5 ms | 0.07525 | n/a | n/a | schematic with aloteg_ldo, aloteg_trimcmp extracted |
| ldo_untrimmed | at most 8 % | 1.629 | 1.533 | 1.824 | extracted layout |
| trimcmp_offset_extracted | -3 to 3 mV | -1.711 | -2.002 | -1.388 | extracted layout |
| clamp_knee_extracted | at least 3.2 V | 3.228 | 3.221 | 3.23 | extracted layout |
| clamp_phase_margin_extracted | at least 50 deg | 56.2 | 65.58 | 77.78 | extracted layout |
| clamp_ramp_extracted | at most 30 nA | 18.53 | 16.41 | 26.56 | extracted layout |
| en_fall_extracted | 1.8 to 1.95 V | **1.762, missed** | **1.772, missed** | **1.74, missed** | extracted layout |

| binding rows | count |
|---|---|
| met at every corner they are held at | 68 |
| missed at some corner | 10 |
| not run or incomplete at some corner, and missed at none | 0 |

<!-- corners: generated by doc/plots/corners.py, end -->

The stretch row standing_store_all reads 11.6 to 14.9 uA at a 3.3 V store, where the clamp
is above its knee and is meant to conduct, and 0.45 to 0.66 uA at 2.0 V. The row
backstop_store (a free store at 150 mV with VREF at 0) reads 4.48, 4.93 and 3.90 V, against
3.27, 2.99 and 3.90 V at commit 13b4b03: with VOUT held at 0 by the zero reference, the trim
select's shifters had floated and drawn some microamperes from the store, which held it
lower; with their keepers the clamp's backstop alone holds it, 70 mV inside the 5.0 V limit
at ss_cold. Runs outside CI add to this table. The whole-circuit cold start from rest is held at tt in
CI, and `make coldstarts` runs it at ss_cold and ff_hot (doc/coldstart-corners.md). `make
start40` runs a start from rest at 40 mV, the regulator and clamp on the harvest bench's own
store current at the corner, with the drawn blocks extracted (doc/start40.md): at commit
007c77d VOUT passed 1.14 V at 10.02, 9.54 and 10.05 ms at tt, ss_cold and ss_rclow, and the
regulator drew at most 0.53, 0.36 and 0.40 uA while the store rose from 2.0 V to EN's rise. `make
crossings` runs each block's shortest bench at the crossings of the ranges, such as slow
devices when hot and fast devices at a 2.0 V store (doc/crossings.md), and
doc/notes/crossings.md says what missed there and what was done about it.

## Curves

<!-- plots: generated by doc/plots/plot.py, begin -->
These plots are redrawn by `doc/plots/plot.py`, which runs each bench into build/plots/ and rewrites this section. Edit the script, not the text.

![store current](plots/harvest.png)

Store current against EMF and store voltage, from the harvest bench's i_store_ua of each run (store held by the tester's supply, 100 cycles after build-up). The dotted lines are the 8 uA and 3 uA rows. The runs at 50, 75 and 100 mV into 1.0 V and 100 mV into 2.0 V gave no figure, because the bench found no build-up followed by 100 cycles within its 1.5 ms, so those points are left out. Corner tt, schematic. Drawn by doc/plots/plot.py from `signoff sim signoff/aloteg.toml harvest --corner tt --at emf=0.03,0.04,0.05,0.075,0.1 --at vdd=1.0,2.0,2.5,3.3 -j 1 --out build/plots/harvest` at commit 0caecf3.

![cold start](plots/coldstart.png)

Whole-circuit cold start from rest at 50 mV EMF, tester absent and fuses low. The store charges until EN rises, then the LDO brings VOUT up. The run stops 5 ms after VOUT first passes 1.14 V. Corner tt, schematic with aloteg_ldo extracted. Drawn by doc/plots/plot.py from `signoff sim signoff/aloteg.toml system --corner tt --at emf=0.05 --at store0=0 -j 1 --out build/plots/system` at commit 0caecf3.

![VOUT against code](plots/ladder.png)

VOUT against the tap index on FUSE0..4 at a 5 uA load, read 5 us before the end of each code's 250 us slot, and the step between neighbouring codes (dotted: the 0.8 % bound). Corner tt, schematic with aloteg_ldo extracted. Drawn by doc/plots/plot.py from `signoff sim signoff/aloteg.toml ladder --corner tt -j 1 --out build/plots/ladder` at commit 0caecf3.

![loop gain](plots/loopgain.png)

LDO loop gain T at the OTA's input, the tap tree in the loop, at 0, 1 and 10 uA (solid: 2.0 V store, dashed: 3.3 V). Corner tt, schematic with aloteg_ldo extracted. Drawn by doc/plots/plot.py from `signoff sim signoff/aloteg.toml stab --corner tt -j 1 --out build/plots/stab` at commit 0caecf3.

![load step](plots/loadstep.png)

VOUT for a 0 to 10 uA load step with 1 us edges. At 10 uA VOUT settles 13.0 mV lower with no undershoot at a 2.0 V store and 11.5 mV lower with no undershoot at a 3.3 V store, so the droop figure is mostly the static load regulation. Corner tt, schematic with aloteg_ldo extracted. Drawn by doc/plots/plot.py from `signoff sim signoff/aloteg.toml loadstep --corner tt -j 1 --out build/plots/loadstep` at commit 0caecf3.

![LDO core layout](plots/layout.png)

The drawn LDO core, 183.9 um by 117.5 um, rendered from build/aloteg_ldo.gds (`make layout`) with the kit's layer colours. Drawn by doc/plots/plot.py at commit 0caecf3.

<!-- plots: generated by doc/plots/plot.py, end -->

## Drawn blocks

| block | area | script | own configuration |
|---|---|---|---|
| LDO core (`aloteg_ldo`) | 21,599 um2 | `layout/aloteg_ldo.tcl` | `signoff/aloteg_ldo.toml` |
| trim comparator (`aloteg_trimcmp`) | 34,658 um2 | `layout/aloteg_trimcmp.tcl` | `signoff/aloteg_trimcmp.toml` |
| clamp (`aloteg_clamp`) | 36,786 um2 | `layout/aloteg_clamp.tcl` | `signoff/aloteg_clamp.toml` |
| bias (`aloteg_bias`) | 183,290 um2 | `layout/aloteg_bias.tcl` | `signoff/aloteg_bias.toml` |

Each block is placed from the kit's device generators by one Magic script, which shares
only its wire and via procedures (`layout/lib/wires.tcl`); the clamp's and the bias's
scripts also share a placer that sets unit devices in rows by table and wires them by net
(`layout/lib/rows.tcl`). The areas are the bounding boxes
that the sign-off's LVS check reports. The comparator's input pair is a cross-quad of four
40/8 halves with a dummy at each end of both rows, and the load and mirror stacks are
interleaved device by device. Its layout is not compacted: the eight 16/20 stack devices
sit in one row, which leaves most of the box empty.

![trim comparator layout](plots/trimcmp_layout.png)

The trim comparator, 235.2 um by 147.3 um, rendered from build/aloteg_trimcmp.gds by
`doc/plots/plot.py --render-layout` with the kit's layer colours, at commit 54c6dfd.

The clamp draws every multi-finger device as its unit devices, each in its own guard ring:
M2's 57 units of 3/12 fill three rows with M1 in the middle of the middle one and a dummy at
each row's ends; every PMOS sits in its own well on its source, so a well is shared only
where the sources are one net. The cube's slow nodes (m1, m2) and the shunt's gate SN start
next to their risers; their wiring cost the store loop 12 deg at 1 uA until the excess sink
was halved (doc/notes/clamp-and-bias-layout.md). The bias is mostly resistor: RD, RH and RB are chains of
high-resistance poly bars about 200 um long (492 bars), and every L 20 device is drawn as
units of 12.5/20, the mirror's in a symmetric order and the detector's diode and copy
interleaved. The detector's nets (et, a, h, b) keep 3.2 um from every other track and riser
(doc/notes/clamp-and-bias-layout.md). Neither layout is compacted.

![clamp layout](plots/clamp_layout.png)

The clamp, 324.4 um by 113.4 um, rendered from build/aloteg_clamp.gds by
`doc/plots/plot.py --render-layout` with the kit's layer colours, at commit 0e05202.

![bias layout](plots/bias_layout.png)

The bias, 454.1 um by 403.7 um, rendered from build/aloteg_bias.gds by
`doc/plots/plot.py --render-layout` with the kit's layer colours, at commit 0c334a1.

## Self-referenced mode and power good

The rows of both modes are in the measured corners above (`vrefi_*`, `rail_selfref_*`,
`system_selfref*`, the clamp's `*_selfref` rows, `standing_store_selfref`, `pgood_*`); the
self-referenced benches strap REFSEL to VSTORE and leave the VREF pin open (1 Mohm and 1 pF
to VSS), and every other bench leaves REFSEL open. Where they stand (schematic blocks with
the extracted LDO core; `signoff/pending` gives each missed row's figures):

- Met at every corner: the untrimmed self-referenced rail within 8%, the clamp's knee and
  250 uA voltage at 3 sigma and its ramp current on VREFI, VREFI trimmed within 0.36% at
  27 C, its line and start-up rows, power good's low states and current, and the standing
  current in both modes. The self-referenced cold start at 50 mV (tt) reaches the rail in
  about 8 ms without overshoot against its own settled value, which is some 5% high
  (untrimmed, limit 8%).
- Missed: VREFI's 3 sigma spread untrimmed (about 1.7% sigma) and its drift after trim
  (up to 1.4% over 0 to 70 C), which carries the self-referenced trimmed rail to 2 to 3% in
  a few samples; power good's trips at 3 sigma. Power good's own trip is held within
  about 0.2% sigma of FB, but the rail's settled value carries the LDO's offset: with the
  LDO's mirror at 4/0.7 it was about 10 mV sigma at FB (1% of the rail); at 64/0.7 the
  3 sigma spans are about 2.3% wide (one sigma about 0.39%), and they leave the 94 to 97%
  and 92 to 95% windows by 0.1 to 0.4% at tt and ss_cold (`.ci/run` at 13b4b03).

The reference's timer REFOK and its response to a moving store are in
doc/notes/reference-good-timer.md; power good's first trips, its offset budget and its EN
hold in doc/notes/pgood-first-cut.md.

## Caveats

- VREFI moves with the store's slope: about +5% while the store rises at 0.5 V/ms and -10%
  while it falls at 2 V/ms (a scratch bench of the reference alone at tt); the NMOS
  cascode's gate-drain coupling from pb into nb is about half of it. After a store ramp of
  2 ms or less REFOK can rise before VREFI has settled (signoff/pending, `refok_fast_ramp`).
- Near EN's falling threshold the store's ripple toggles EN every 10 us or so while the LDO
  refills the rail (seen in the cold start at 50 mV at tt in both modes); the LDO's enable
  toggles with it and power good holds through it.

- The macro's rows (`signoff/aloteg.toml`) simulate the clamp and the bias as their
  schematics, without wire loads: with both extracted in every bench, CI ran past 70
  minutes against its 30. The drawn blocks are judged extracted only in their own
  configurations, whose rows are among the measured corners (doc/notes/clamp-and-bias-layout.md).
- The drawn bias's wiring adds about 100 fF to the detector's comparison node (CET 200 fF)
  and lowers EN's fall on the falling store by about 28 mV against the schematic.
- EN's falling threshold holds 1.8 to 1.95 V at every corner without mismatch, but over
  10 fixed-seed mismatch samples one sample falls to 1.785 V at ff_hot, and the mean less
  or plus three standard deviations leaves the window at every corner
  (doc/notes/en-over-mismatch.md).

- D1 is a diode-connected PMOS in a switched n-well rather than the NMOS in an isolated
  p-well that was first planned. The PMOS keeps the vertical PNP of an isolated p-well out
  of the store's path, and its well current, which the harvest bench prints and counts as
  lost, stays below 1e-6 % of the store current at tt.
- ngspice devices are silent in transient, so the tank starts from the EMF's 1 us edge. A
  real start depends on the same loop gain but not on that edge.
