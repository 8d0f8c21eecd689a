* aloteg_reg: the regulator's wiring (bias, reference and its select, LDO, power good, trim
* select, trim comparator). VRS, the selected reference, also feeds the clamp outside.
* Wire loads are metal 2/3 runs at about 0.1 fF/um: bias lines 200 um, EN 300 um, VOUT
* 400 um, code lines 150 um, VRS 300 um.
.subckt aloteg_reg VSTORE VOUT VREF VTEST VDDT CMP SAR0 SAR1 SAR2 SAR3 SAR4
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 IB_CLP VSS REFSEL PGOOD VRS

* bias, the on-macro reference and the mode select
xbias  VSTORE VSS ib_ldo ib_cmp IB_CLP en aloteg_bias
xref   vsr VSS vrefi refok t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 aloteg_ref
xrs    VSTORE REFSEL VREF vrefi refok en t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4
+ VRS enl vsr l0 l1 l2 l3 l4 lb0 lb1 lb2 lb3 lb4 VSS aloteg_refsel

* LDO and power good (its trip on the LDO's feedback, its tail mirrored from the LDO's bias)
xldo   VSTORE VOUT VRS ib_ldo enl l0 l1 l2 l3 l4 lb0 lb1 lb2 lb3 lb4 VSS fb aloteg_ldo
xpg    VSTORE VOUT fb VRS enl ib_ldo VSS PGOOD aloteg_pgood

* trim
xsel   VSTORE VOUT VDDT FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 SAR0 SAR1 SAR2 SAR3 SAR4
+ t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 VSS aloteg_trimsel
xcmp   VDDT VOUT VTEST CMP ib_cmp VSS aloteg_trimcmp

* wire loads
cw_out    VOUT   VSS 40f
cw_ibldo  ib_ldo VSS 20f
cw_ibcmp  ib_cmp VSS 20f
cw_ibclp  IB_CLP VSS 20f
cw_en     en     VSS 30f
cw_enl    enl    VSS 30f
cw_vrs    VRS    VSS 30f
cw_fb     fb     VSS 10f
cw_pg     PGOOD  VSS 20f
cw_t0  t0  VSS 15f
cw_t1  t1  VSS 15f
cw_t2  t2  VSS 15f
cw_t3  t3  VSS 15f
cw_t4  t4  VSS 15f
cw_tb0 tb0 VSS 15f
cw_tb1 tb1 VSS 15f
cw_tb2 tb2 VSS 15f
cw_tb3 tb3 VSS 15f
cw_tb4 tb4 VSS 15f
cw_l0  l0  VSS 10f
cw_l1  l1  VSS 10f
cw_l2  l2  VSS 10f
cw_l3  l3  VSS 10f
cw_l4  l4  VSS 10f
cw_lb0 lb0 VSS 10f
cw_lb1 lb1 VSS 10f
cw_lb2 lb2 VSS 10f
cw_lb3 lb3 VSS 10f
cw_lb4 lb4 VSS 10f
.ends aloteg_reg
