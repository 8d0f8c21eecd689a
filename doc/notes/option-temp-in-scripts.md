# Temperature changes inside a sourced script

`option temp=27` has no effect inside a script run with `source` (the analysis after it
still ran at the corner's 0 C), and an option set from a vector (`option temp=$&t`) is
stored as a string, which every later `reset` rejects with "bad type given for option
temp". The shared descent script therefore runs at the corner's temperature and leaves
the last `reset` to the bench, which then sets `option temp=27` with a typed-in value for
the trim search. The descent's end state is only a starting guess for the 27 C operating
points, which converge from it.
