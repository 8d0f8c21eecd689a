# Harvest bench voided by its own search

A `meas` that searched for a cycle and found none voided the whole run, because a failed
measure is an ngspice error under the sign-off. The deck now counts the rising crossings
with vector operations first and only measures what exists. Note that ngspice has no
`sum()`, and a slice such as `x[a,b]` inside a function call reads as two arguments, so
slices go into a temporary vector first.
