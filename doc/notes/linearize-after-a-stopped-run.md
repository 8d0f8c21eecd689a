# A stopped transient must not be linearized

The system bench stops its transient 5 ms after VOUT first passes 1.14 V (`stop when`,
then `resume` to a second stop). `linearize` still uses the analysis's tstop of 21 ms and
filled the rest of the run with zeros, so the post script read VOUT = 0 at the end and a
rail error of 99 %. The bench now writes the raw time points, which rise strictly and end
where the run stopped.
