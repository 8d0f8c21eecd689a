* Garbled case for benches/ref.spice: REFOK never rises, so the bench must print no start
* figure.
.subckt aloteg_ref VSTORE VSS VREFI REFOK T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4
bref VREFI VSS v = 1.0
rok REFOK VSS 1k
rld VSTORE VSS 100meg
rnb nb VSS 1meg
.ends aloteg_ref
