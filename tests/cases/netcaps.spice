* two nets with known wiring capacitance
.subckt pair IN1 IN2 K0 VSS
X0 IN1 K0 VSS VSS sg13_lv_nmos w=0.7u l=0.13u
Cw0 IN1 VSS 1.5e-15
Cw1 IN2 VSS 1.0f
Cw2 IN1 IN2 500a
Cw3 K0 VSS 2e-15
.ends pair
C9 IN1 0 1p
