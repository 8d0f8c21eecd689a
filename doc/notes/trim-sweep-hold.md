# Trim bench: the tester's sweep held each code too briefly

With the pass device degenerated for the start-up limit, the loop crosses over near 3 to
4 kHz at 5 uA, so VOUT settles after a code step with a time constant of about 50 us.
The tester's sweep in benches/trim_cosim.sv held each code for 4 clock cycles (122 us),
and VOUT still moved 1.48 mV between the middle and the end of a hold at tt, over the
bench's 1 mV settling check, so the trim row had no figure. The sweep now holds each code
for 8 cycles (244 us) and the run is 18.6 ms long; the settling read 0.47 mV at ss_cold.
The SAR's own SETTLE of 32 cycles (about 1 ms) was already long enough. The store's descent
in that bench is now 1 V/ms, as in the shared descent, for the same reason as there.
