# Drawing the LDO core

`layout/aloteg_ldo.tcl` places the kit's generators and wires them with metal 2 drops to
metal 3 tracks; `make layout` writes build/aloteg_ldo.gds in about 3 s. Problems met on
the way to a clean DRC and LVS:
- Guard-ring metal on all four sides broke the metal 1 width and spacing and the mcon
  spacing where rings meet, so the rings carry metal on top and bottom only.
- 4/0.5 NMOS devices abutted at 2.13 um broke the 0.7 um spacing of the HV implant, so
  rings are placed with 0.6 um gaps. HV n-wells need 2.0 um between them, so MPE moved.
- 0.3 um metal 3 tracks under 0.4 um via pads made same-net notches; tracks are 0.4 um.
- A device with a single gate contact is shorter, and its diffusion sits 0.155 um (NMOS)
  or 0.175 um (PMOS) off the generated cell's centre. The first LVS left the dummies'
  gates and MPE's well open; pins are now placed from the diffusion's centre.
- The drawn string has Rtop and Rbot as series unit segments, so the schematic now does
  too: VOUT 1.2036 V at the mid code, steps of 0.55 to 0.66 % and a span of -8.7 to +9.9 %.
