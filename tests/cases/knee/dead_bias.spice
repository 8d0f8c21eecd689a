* Garbled input for benches/knee.spice: the bias sits in its zero state (nb at 0), so the
* bench must print no v_knee_v (the sign-off then fails the row for want of a value).
.subckt aloteg_clamp VSTORE VSS IB VREF
r1 VSTORE VSS 3.2meg
.ends aloteg_clamp
.subckt aloteg_bias VSTORE VSS IB_LDO IB_CMP IB_CLP EN
vnb nb VSS 0
vpb pb VSS 0
vrs rs VSS 0
vsu su VSS 0
.ends aloteg_bias
