# Trim bench: d_cosim pitfalls

The SAR never saw a clock under d_cosim while the wrapper had no `timescale`; both Verilog
files now carry `timescale 1ns/1ps`.

A DC sweep of the 32 codes after the co-simulated transient voided the run: d_cosim cannot
restart its Icarus process, and the "mismatched co-simulator counts" message is an ngspice
error under the sign-off. DC sweeps with the d_cosim instance also failed to converge. The
wrapper now steps the SAR pins through codes 0 to 31 after `done`, inside the same
transient, and the deck checks that each code has settled within 1 mV (the largest
residue seen was 0.07 mV).

An ideal 5 uA sink pulled VOUT to -1.47 V at the first time point, before the LDO was on.
The load is 240 kohm, which is 5 uA at 1.2 V and draws nothing from a dead rail.
