* aloteg: the whole macro. Wiring only; every device sits in a leaf cell.
* Ports: GATE DRN (oscillator, to the transformer), VSTORE (22 nF store), VOUT (1.2 V
* rail, 47 nF), VREF (1.0 V from the host), VTEST VDDT CMP (tester), TRIM0..4, VSS.
* Estimated wire loads on the top-level nets (metal 2/3 runs between blocks, about
* 0.1 fF/um): GATE and DRN 300 um each, VSTORE 600 um, VOUT 400 um, the bias lines
* 200 um each, EN 300 um.
.subckt aloteg GATE DRN VSTORE VOUT VREF VTEST VDDT CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS
xosc   GATE DRN VSS aloteg_osc
xdbl   GATE VSTORE VSS aloteg_doubler
xclp   VSTORE VSS ib_clp aloteg_clamp
xbias  VSTORE VSS ib_ldo ib_cmp ib_clp en aloteg_bias
xldo   VSTORE VOUT VREF ib_ldo en TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS aloteg_ldo
xcmp   VDDT VOUT VTEST CMP ib_cmp VSS aloteg_trimcmp
cw_gate   GATE   VSS 30f
cw_drn    DRN    VSS 30f
cw_store  VSTORE VSS 60f
cw_out    VOUT   VSS 40f
cw_ibldo  ib_ldo VSS 20f
cw_ibcmp  ib_cmp VSS 20f
cw_ibclp  ib_clp VSS 20f
cw_en     en     VSS 30f
.ends aloteg
