* aloteg_trimcmp: placeholder until its first cut lands (ports as architecture section 2)
.subckt aloteg_trimcmp VDDT INP INN OUT IB VSS
.ends aloteg_trimcmp
