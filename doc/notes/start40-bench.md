# The start40 bench: failures while writing it

benches/start40.py and benches/start40.spice, run with `signoff sim
crossings/aloteg_start.toml start40 --corner C --at emf=0.04` (first on the crossings
configuration, which simulates the clamp and bias as schematics).

- **One deck for both steps stalled.** The first deck held the harvest's stores and the
  regulator in one netlist: the harvest ran first with the regulator's current source at
  0, then `alterparam` and `reset` fed the regulator. The regulator's devices, all
  at rest, rode along on the harvest's 80 ns steps, and the first 1.6 ms had not finished
  after 10 minutes (the harvest bench alone takes 5 s). Fix: two decks, run by a command
  bench; the harvest step is the harvest bench itself.
- **`.if` broke the kit's parameters.** Splitting that deck with `.if (step == 1)` made
  ngspice evaluate the kit's parameter lines in file order: "Undefined parameter [rrdl]"
  and a fatal error, since the resistor models name parameters that a later rescap file
  defines. Not used.
- **A sign slip in the drain figure.** The deck first read the regulator's current as
  -i(vamr), so the first run printed -0.956 uA, the smallest current rather than the
  largest. The test case with a 3 uA step in the drain (tests/cases/start40/drain_step)
  caught it; the deck reads i(vamr).
- **A known answer worked with 60 fF as 0.06 nF.** The ideal cases' expected times were
  first worked with a 22.06 nF store; 60 fF of wire is 0.00006 nF, and the deck's 5.529 ms
  was right.
- **The drain window ended on EN's edge.** Taken up to EN's rise, the largest drain caught
  EN's own edge and the LDO's first pass current (1.7 uA at ss_rclow against some 0.3 uA
  before it). The window now ends 20 mV below EN's rise, with a test case that puts a
  5 uA drain in those last 20 mV (tests/cases/start40/edge_spike).
- **The fault hid with the clamp and bias as schematics.** On the crossings configuration
  the old trim select came up at ss_rclow (17.4 ms); with the drawn clamp and bias
  extracted, as the macro's own blocks' configurations judge them, it did not. The bench's
  configuration (crossings/aloteg_start.toml) therefore lists the four drawn blocks with
  their layouts.
