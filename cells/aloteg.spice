* aloteg: the whole macro, wiring only
* Top-level wire loads are metal 2/3 runs at about 0.1 fF/um: GATE and DRN 300 um,
* VSTORE 600 um; the regulator's own are in aloteg_reg.
.subckt aloteg GATE DRN VSTORE VOUT VREF VTEST VDDT CMP SAR0 SAR1 SAR2 SAR3 SAR4
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 VSS REFSEL PGOOD

* harvest
xosc   GATE DRN VSS aloteg_osc
xdbl   GATE VSTORE VSS aloteg_doubler
* the clamp's reference is the selected one, VRS
xclp   VSTORE VSS ib_clp vrs aloteg_clamp

* regulator
xreg   VSTORE VOUT VREF VTEST VDDT CMP SAR0 SAR1 SAR2 SAR3 SAR4
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 ib_clp VSS REFSEL PGOOD vrs aloteg_reg

* wire loads
cw_gate   GATE   VSS 30f
cw_drn    DRN    VSS 30f
cw_store  VSTORE VSS 60f
.ends aloteg
