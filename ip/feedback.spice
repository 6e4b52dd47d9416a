.subckt feedback VIN SUM OUT VSS
* 5 kohm each at about 260 ohm a square, wide enough for 0.2 mA and low mismatch
xrin VIN SUM VSS rppd w=2u l=38.4u
xrf SUM OUT VSS rppd w=2u l=38.4u
.ends feedback
