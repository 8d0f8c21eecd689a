# Trim select: shifters afloat while their input domain is down

## What failed

A start from rest at 40 mV with slow, cold devices and low passives (ss_rclow: ss, 0 C,
resistors and capacitors low) never brought VOUT up. The store reached EN's rise, EN made
one short burst that left VOUT near 0.2 V, and the store then sank below 2.0 V with the
rail down. At ss_cold the same start came up late.

Runs: `signoff sim crossings/aloteg_start.toml start40 --corner C --at emf=0.04` at
commit d1df8a1 (benches/start40.py: the harvest bench on transistors into stores held at
2.0 and 2.3 V, then the regulator and clamp from rest on the line through those two
currents; the LDO core, trim comparator, clamp and bias extracted from their layouts, the
other blocks schematics):

| corner | t_rail_ms | regulator's largest store current, 2.0 V to EN's rise | store at the end |
|---|---|---|---|
| ss_rclow | none in 25 ms (VOUT 0.18 V at the end) | 8.75 uA | 1.99 V |
| ss_cold | 18.16 | 9.36 uA | 2.09 V |
| tt | 9.95 | 4.37 uA | 2.08 V |

The harvest at ss_rclow is 10.13 uA into 2.0 V and 9.41 uA into 2.3 V, so a drain of some
9 uA leaves almost nothing to charge the store. With the clamp and the bias as schematics
(crossings/aloteg_crossings.toml's cells) the same start at ss_rclow did come up, at
17.40 ms: the margin was that thin.

## Cause

Each level shifter of `aloteg_trimsel` is a cross-coupled PMOS pair with two NMOS
pull-downs, one driven by the input, the other by an inverter in the input's own domain
(VOUT for the fuse bits, VDDT for the SAR bits and the select). While that domain is below
an NMOS threshold, both pull-downs are off. The 32 fF to the store lifts the high side
(faN, saN, selb) with the rising store, but nothing holds the low side (fbN, sbN, sel): it
floated up to about 0.9 V. The AOI22 selects and the output inverters then conducted from
the store, the code lines T and TB stood between the rails, and the reference select's
gates on T and TB conducted too. The state outlived EN's first burst, since VOUT was left
at about 0.2 V, below the fuse inverters' threshold.

The CI's whole-circuit cold start runs at tt and 50 mV, where the regulator drew under
0.5 uA before the rail was up and the harvest gives 15 uA; `make coldstarts` ran ss_cold
and ff_hot at 50 mV only, and the model's regulator run samples the store's drain with the
rail down at 1.5 and 2.0 V, below the band from 2.0 V to EN's rise where the low sides
float.

## Fix

Each pair got a keeper: an NMOS 0.42/1 from its low side to VSS, gated by its high side
(xmnvk, xmnfkN, xmnskN). With the input domain down, the cap and the stronger PMOS lift the
high side, the keeper holds the low side at VSS, and the pair stands in its default state
(select on the fuses, fuses 00000, n = 16) with every gate-driving node at a rail. An input
that pulls the high side down turns its keeper off first, so in either settled state the
keeper carries no current and never fights a switching input. A weak pull-down gated by the
store, tried first to locate the cause, also brought the start up, but it would draw from
the store whenever the low side is high.

After the fix (start40 at ss_rclow, the cell of this note): VOUT passed 1.14 V at 10.04 ms
and the regulator's largest store current from 2.0 V to EN's rise was 0.70 uA, most of it
at EN's own edge. The same start with an ammeter on each block's store pin (a copy of
aloteg_reg in build/, not committed), store from 2.0 V to 20 mV below EN's rise:

| block | before the fix, mean / largest | after, mean / largest |
|---|---|---|
| trim select | 3.57 / 7.01 uA | 0.000 / 0.000 uA |
| reference select (with the dead reference) | 0.000 / 0.001 uA | 0.000 / 0.001 uA |
| LDO | 0.170 / 0.171 uA | 0.171 / 0.175 uA |
| bias | 0.108 / 0.120 uA | 0.113 / 0.235 uA |
| power good | 0.009 / 0.010 uA | 0.009 / 0.010 uA |

Before the fix, once EN had burst and VOUT was left at 0.22 V (14 to 16 ms, store 2.20 V),
the trim select drew 6.6 uA, the LDO 6.5 uA and the reference select 0.21 uA; after it, at
the same time the rail was up (1.204 V, store 3.28 V) and the regulator drew 0.64 uA. (That run was the bench's step-2 deck at ss_rclow for 16 ms, by
hand.)

The bench's window now ends 20 mV below EN's rise, so that EN's edge and
the LDO's first pass current stay out of that figure. `make start40` at commit bb78f92:
VOUT past 1.14 V at 9.97 ms at tt, 9.89 ms at ss_cold (18.16 ms before) and 10.04 ms at
ss_rclow; at 007c77d, with the clamp's unused ammeter taken out of the deck, 10.02, 9.54
and 10.05 ms (doc/start40.md), the drain the same to 0.005 uA; the regulator's largest store current from 2.0 V to 20 mV below
EN's rise 0.53, 0.36 and 0.41 uA.

## A figure that leaned on the fault

The surplus bench with VREF at 0 (row backstop_store: 150 mV into a free store, VOUT held at
0 by the zero reference) read 3.27, 2.99 and 3.90 V at tt, ss_cold and ff_hot at commit
13b4b03. With VOUT at 0 the fuse shifters' domain is down, and the floating shifters drew
some microamperes from the store, enough to hold it there. With the keepers (`.ci/run` at
f85f609) the clamp's backstop alone holds the store, at 4.48, 4.93 and 3.90 V: the row is
met, 70 mV inside its 5.0 V limit at ss_cold.
