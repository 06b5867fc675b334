.subckt pair IN1 VSS
Cw0 IN1 VSS
.ends pair
