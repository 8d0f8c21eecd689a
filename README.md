# aloteg

aloteg is analog and mixed-signal IP on SKY130: a thermoelectric cold-start and always-on
supply macro for a body-worn sensor chip. A transformer-coupled Meissner oscillator on the
kit's native 5 V NMOS (external 1:100 transformer) feeds a voltage doubler that charges a
22 nF store from 40 to 150 mV of TEG EMF; a shunt clamp, a self-biased beta multiplier with
a store detector (EN) and an LDO with a 5-bit trim ladder make a trimmed 1.2 V rail, and a
SystemVerilog SAR sets the trim code on the tester.

Status: first cut in progress. The table of results is filled from the benches as they land.

## Commands
- `make sim`: the main job, the whole-circuit cold start at 50 mV EMF, typical corner.
- `make test`: what `.ci/run` calls: the whole sign-off (`signoff run signoff/aloteg.toml`),
  the unit tests of the project's measurement code, and the pending list.

The project needs the machine's `signoff` command (its sign-off), ngspice 45 and Icarus 13.
Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is in
signoff/pending.
