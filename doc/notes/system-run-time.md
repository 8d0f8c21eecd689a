# Whole-circuit run time

At the sign-off's reltol of 1e-4 the whole circuit took about 100 s of CPU for each
millisecond of the cold start (tt, 50 mV), 288,000 time points a millisecond, so a 24 ms
run would take well over an hour. Most steps are rejected while the store is still near
0 V, where every bias node sits at a few hundred microvolts and trapezoidal integration
chatters. Gear integration removed the chatter but also damped the tank, so the oscillator
never built up (store at 0.3 uV after 0.5 ms against 0.18 V), and it was not kept.

The system and surplus benches set reltol 1e-3 and KLU in their decks, with a 100 ns step
limit (about 60 points a cycle). A 0.5 ms start from rest at tt gave 0.1771 V on the store
against 0.1764 V at reltol 1e-4, at 40 s of CPU instead of 117 s.
