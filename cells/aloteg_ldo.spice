* aloteg_ldo: placeholder until its first cut lands (ports as architecture section 2)
.subckt aloteg_ldo VSTORE VOUT VREF IB EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VSS
.ends aloteg_ldo
