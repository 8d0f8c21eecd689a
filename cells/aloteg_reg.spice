* aloteg_reg: the regulator's wiring (bias, LDO, trim select, trim comparator)
* Wire loads are metal 2/3 runs at about 0.1 fF/um: bias lines 200 um, EN 300 um, VOUT
* 400 um, code lines 150 um.
.subckt aloteg_reg VSTORE VOUT VREF VTEST VDDT CMP SAR0 SAR1 SAR2 SAR3 SAR4
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 IB_CLP VSS

* bias and LDO
xbias  VSTORE VSS ib_ldo ib_cmp IB_CLP en aloteg_bias
xldo   VSTORE VOUT VREF ib_ldo en t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 VSS aloteg_ldo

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
.ends aloteg_reg
