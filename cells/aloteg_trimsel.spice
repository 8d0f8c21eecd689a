* aloteg_trimsel: placeholder until its first cut lands (ports as architecture section 2)
.subckt aloteg_trimsel VSTORE VOUT VDDT FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 SAR0 SAR1 SAR2 SAR3 SAR4
+ T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 VSS
.ends aloteg_trimsel
