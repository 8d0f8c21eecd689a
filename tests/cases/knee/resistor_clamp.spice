* Known answer for benches/knee.spice: the clamp is 3.2 Mohm and the bias runs (nb at
* 0.67 V), so the store settles at 1 uA times 3.2 Mohm in parallel with the feed's 1 Gohm:
* the bench must print v_knee_v 3.1898 V.
.subckt aloteg_clamp VSTORE VSS IB VREF
r1 VSTORE VSS 3.2meg
.ends aloteg_clamp
.subckt aloteg_bias VSTORE VSS IB_LDO IB_CMP IB_CLP EN
vnb nb VSS 0.67
vpb pb VSS 2.38
vrs rs VSS 0.085
vsu su VSS 0
.ends aloteg_bias
