* mux16: Gray-ordered transmission-gate tree, inverting output
.subckt mux16 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16 S0 S1 S2 S3 OUT VDD VSS

* select complements
XSN0 S0B S0 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ; 
XSP0 S0B S0 VDD VDD sg13_lv_pmos w=2.0u l=0.13u ; 
XSN1 S1B S1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ; 
XSP1 S1B S1 VDD VDD sg13_lv_pmos w=2.0u l=0.13u ; 
XSN2 S2B S2 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ; 
XSP2 S2B S2 VDD VDD sg13_lv_pmos w=2.0u l=0.13u ; 
XSN3 S3B S3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u ; 
XSP3 S3B S3 VDD VDD sg13_lv_pmos w=2.0u l=0.13u ; 

* leaves in Gray order, S0 level
XL0N A0 S0B IN1 VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 ; 
XL0P A0 S0 IN1 VDD sg13_lv_pmos w=1.34u l=0.13u ng=2 ; 
XL1N A0 S0 IN2 VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 ; 
XL1P A0 S0B IN2 VDD sg13_lv_pmos w=1.34u l=0.13u ng=2 ; 
XL2N A1 S0B IN4 VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 ; 
XL2P A1 S0 IN4 VDD sg13_lv_pmos w=1.34u l=0.13u ng=2 ; 
XL3N A1 S0 IN3 VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 ; 
XL3P A1 S0B IN3 VDD sg13_lv_pmos w=1.34u l=0.13u ng=2 ; 
XL4N A2 S0B IN8 VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 ; 
XL4P A2 S0 IN8 VDD sg13_lv_pmos w=1.34u l=0.13u ng=2 ; 
XL5N A2 S0 IN7 VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 ; 
XL5P A2 S0B IN7 VDD sg13_lv_pmos w=1.34u l=0.13u ng=2 ; 
XL6N A3 S0B IN5 VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 ; 
XL6P A3 S0 IN5 VDD sg13_lv_pmos w=1.34u l=0.13u ng=2 ; 
XL7N A3 S0 IN6 VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 ; 
XL7P A3 S0B IN6 VDD sg13_lv_pmos w=1.34u l=0.13u ng=2 ; 
XL8N A4 S0B IN16 VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 ; 
XL8P A4 S0 IN16 VDD sg13_lv_pmos w=1.34u l=0.13u ng=2 ; 
XL9N A4 S0 IN15 VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 ; 
XL9P A4 S0B IN15 VDD sg13_lv_pmos w=1.34u l=0.13u ng=2 ; 
XL10N A5 S0B IN13 VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 ; 
XL10P A5 S0 IN13 VDD sg13_lv_pmos w=1.34u l=0.13u ng=2 ; 
XL11N A5 S0 IN14 VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 ; 
XL11P A5 S0B IN14 VDD sg13_lv_pmos w=1.34u l=0.13u ng=2 ; 
XL12N A6 S0B IN9 VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 ; 
XL12P A6 S0 IN9 VDD sg13_lv_pmos w=1.34u l=0.13u ng=2 ; 
XL13N A6 S0 IN10 VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 ; 
XL13P A6 S0B IN10 VDD sg13_lv_pmos w=1.34u l=0.13u ng=2 ; 
XL14N A7 S0B IN12 VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 ; 
XL14P A7 S0 IN12 VDD sg13_lv_pmos w=1.34u l=0.13u ng=2 ; 
XL15N A7 S0 IN11 VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 ; 
XL15P A7 S0B IN11 VDD sg13_lv_pmos w=1.34u l=0.13u ng=2 ; 

* S1 level
XA0N B0 S1B A0 VSS sg13_lv_nmos w=0.83u l=0.13u ng=2 ; 
XA0P B0 S1 A0 VDD sg13_lv_pmos w=0.59u l=0.13u ng=2 ; 
XA1N B0 S1 A1 VSS sg13_lv_nmos w=0.83u l=0.13u ng=2 ; 
XA1P B0 S1B A1 VDD sg13_lv_pmos w=0.59u l=0.13u ng=2 ; 
XA2N B1 S1B A2 VSS sg13_lv_nmos w=0.83u l=0.13u ng=2 ; 
XA2P B1 S1 A2 VDD sg13_lv_pmos w=0.59u l=0.13u ng=2 ; 
XA3N B1 S1 A3 VSS sg13_lv_nmos w=0.83u l=0.13u ng=2 ; 
XA3P B1 S1B A3 VDD sg13_lv_pmos w=0.59u l=0.13u ng=2 ; 
XA4N B2 S1B A4 VSS sg13_lv_nmos w=0.83u l=0.13u ng=2 ; 
XA4P B2 S1 A4 VDD sg13_lv_pmos w=0.59u l=0.13u ng=2 ; 
XA5N B2 S1 A5 VSS sg13_lv_nmos w=0.83u l=0.13u ng=2 ; 
XA5P B2 S1B A5 VDD sg13_lv_pmos w=0.59u l=0.13u ng=2 ; 
XA6N B3 S1B A6 VSS sg13_lv_nmos w=0.83u l=0.13u ng=2 ; 
XA6P B3 S1 A6 VDD sg13_lv_pmos w=0.59u l=0.13u ng=2 ; 
XA7N B3 S1 A7 VSS sg13_lv_nmos w=0.83u l=0.13u ng=2 ; 
XA7P B3 S1B A7 VDD sg13_lv_pmos w=0.59u l=0.13u ng=2 ; 

* S2 level
XB0N C0 S2B B0 VSS sg13_lv_nmos w=0.83u l=0.13u ng=2 ; 
XB0P C0 S2 B0 VDD sg13_lv_pmos w=0.59u l=0.13u ng=2 ; 
XB1N C0 S2 B1 VSS sg13_lv_nmos w=0.83u l=0.13u ng=2 ; 
XB1P C0 S2B B1 VDD sg13_lv_pmos w=0.59u l=0.13u ng=2 ; 
XB2N C1 S2B B2 VSS sg13_lv_nmos w=0.83u l=0.13u ng=2 ; 
XB2P C1 S2 B2 VDD sg13_lv_pmos w=0.59u l=0.13u ng=2 ; 
XB3N C1 S2 B3 VSS sg13_lv_nmos w=0.83u l=0.13u ng=2 ; 
XB3P C1 S2B B3 VDD sg13_lv_pmos w=0.59u l=0.13u ng=2 ; 

* S3 level
XC0N X S3B C0 VSS sg13_lv_nmos w=0.83u l=0.13u ng=2 ; 
XC0P X S3 C0 VDD sg13_lv_pmos w=0.59u l=0.13u ng=2 ; 
XC1N X S3 C1 VSS sg13_lv_nmos w=0.83u l=0.13u ng=2 ; 
XC1P X S3B C1 VDD sg13_lv_pmos w=0.59u l=0.13u ng=2 ; 

* output inverter
XON OUT X VSS VSS sg13_lv_nmos w=1.0u l=0.13u ; 
XOP OUT X VDD VDD sg13_lv_pmos w=1.6u l=0.13u ; 
.ends mux16
