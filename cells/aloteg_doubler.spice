* aloteg_doubler: placeholder until its first cut lands (ports as architecture section 2)
.subckt aloteg_doubler IN OUT VSS
.ends aloteg_doubler
