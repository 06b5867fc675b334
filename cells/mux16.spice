* mux16: Gray-ordered one-hot transmission gates and an enabled output stage, inverting
.subckt mux16 IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16 S0 S1 S2 S3 OUT VDD VSS

* select complements
XS0N S0B S0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; inverts one select bit for the decoders
XS0P S0B S0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ; 2:1, in the select path that must settle while both taps are low
XS1N S1B S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; inverts one select bit for the decoders
XS1P S1B S1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ; 2:1, in the select path that must settle while both taps are low
XS2N S2B S2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; inverts one select bit for the decoders
XS2P S2B S2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ; 2:1, in the select path that must settle while both taps are low
XS3N S3B S3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; inverts one select bit for the decoders
XS3P S3B S3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ; 2:1, in the select path that must settle while both taps are low

* two-bit decodes
XE0NA E0H S0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; NOR2 decode of two select bits
XE0NB E0H S1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; NOR2 decode of two select bits
XE0PA E0M S0 VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XE0PB E0H S1 E0M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XE0IN E0L E0H VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; active-low copy for the leaf decode
XE0IP E0L E0H VDD VDD sg13_lv_pmos w=1.0u l=0.13u ; 2:1, in the select path that must settle while both taps are low
XE1NA E1H S0B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; NOR2 decode of two select bits
XE1NB E1H S1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; NOR2 decode of two select bits
XE1PA E1M S0B VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XE1PB E1H S1 E1M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XE1IN E1L E1H VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; active-low copy for the leaf decode
XE1IP E1L E1H VDD VDD sg13_lv_pmos w=1.0u l=0.13u ; 2:1, in the select path that must settle while both taps are low
XE2NA E2H S0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; NOR2 decode of two select bits
XE2NB E2H S1B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; NOR2 decode of two select bits
XE2PA E2M S0 VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XE2PB E2H S1B E2M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XE2IN E2L E2H VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; active-low copy for the leaf decode
XE2IP E2L E2H VDD VDD sg13_lv_pmos w=1.0u l=0.13u ; 2:1, in the select path that must settle while both taps are low
XE3NA E3H S0B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; NOR2 decode of two select bits
XE3NB E3H S1B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; NOR2 decode of two select bits
XE3PA E3M S0B VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XE3PB E3H S1B E3M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XE3IN E3L E3H VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; active-low copy for the leaf decode
XE3IP E3L E3H VDD VDD sg13_lv_pmos w=1.0u l=0.13u ; 2:1, in the select path that must settle while both taps are low
XG0NA G0H S2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; NOR2 decode of two select bits
XG0NB G0H S3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; NOR2 decode of two select bits
XG0PA G0M S2 VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XG0PB G0H S3 G0M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XG0IN G0L G0H VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; active-low copy for the leaf decode
XG0IP G0L G0H VDD VDD sg13_lv_pmos w=1.0u l=0.13u ; 2:1, in the select path that must settle while both taps are low
XG1NA G1H S2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; NOR2 decode of two select bits
XG1NB G1H S3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; NOR2 decode of two select bits
XG1PA G1M S2B VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XG1PB G1H S3 G1M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XG1IN G1L G1H VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; active-low copy for the leaf decode
XG1IP G1L G1H VDD VDD sg13_lv_pmos w=1.0u l=0.13u ; 2:1, in the select path that must settle while both taps are low
XG2NA G2H S2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; NOR2 decode of two select bits
XG2NB G2H S3B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; NOR2 decode of two select bits
XG2PA G2M S2 VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XG2PB G2H S3B G2M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XG2IN G2L G2H VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; active-low copy for the leaf decode
XG2IP G2L G2H VDD VDD sg13_lv_pmos w=1.0u l=0.13u ; 2:1, in the select path that must settle while both taps are low
XG3NA G3H S2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; NOR2 decode of two select bits
XG3NB G3H S3B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; NOR2 decode of two select bits
XG3PA G3M S2B VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XG3PB G3H S3B G3M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XG3IN G3L G3H VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; active-low copy for the leaf decode
XG3IP G3L G3H VDD VDD sg13_lv_pmos w=1.0u l=0.13u ; 2:1, in the select path that must settle while both taps are low

* leaves, select code a picks the input whose Gray code is a
XD0NA K0 E0L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD0NB K0 G0L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD0PA D0M E0L VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD0PB K0 G0L D0M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD0IN K0B K0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; complement enable for the leaf PMOS
XD0IP K0B K0 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 ; 2:1, in the select path that must settle while both taps are low
XL0N A0 K0 IN1 VSS sg13_lv_nmos w=0.7u l=0.13u ; passes the falling input of the timed path
XL0P A0 K0B IN1 VDD sg13_lv_pmos w=0.35u l=0.13u ; narrow, rising input only
XD1NA K1 E1L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD1NB K1 G0L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD1PA D1M E1L VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD1PB K1 G0L D1M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD1IN K1B K1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; complement enable for the leaf PMOS
XD1IP K1B K1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 ; 2:1, in the select path that must settle while both taps are low
XL1N A0 K1 IN2 VSS sg13_lv_nmos w=0.7u l=0.13u ; passes the falling input of the timed path
XL1P A0 K1B IN2 VDD sg13_lv_pmos w=0.35u l=0.13u ; narrow, rising input only
XD2NA K2 E2L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD2NB K2 G0L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD2PA D2M E2L VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD2PB K2 G0L D2M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD2IN K2B K2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; complement enable for the leaf PMOS
XD2IP K2B K2 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 ; 2:1, in the select path that must settle while both taps are low
XL2N A0 K2 IN4 VSS sg13_lv_nmos w=0.7u l=0.13u ; passes the falling input of the timed path
XL2P A0 K2B IN4 VDD sg13_lv_pmos w=0.35u l=0.13u ; narrow, rising input only
XD3NA K3 E3L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD3NB K3 G0L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD3PA D3M E3L VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD3PB K3 G0L D3M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD3IN K3B K3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; complement enable for the leaf PMOS
XD3IP K3B K3 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 ; 2:1, in the select path that must settle while both taps are low
XL3N A0 K3 IN3 VSS sg13_lv_nmos w=0.7u l=0.13u ; passes the falling input of the timed path
XL3P A0 K3B IN3 VDD sg13_lv_pmos w=0.35u l=0.13u ; narrow, rising input only
XD4NA K4 E0L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD4NB K4 G1L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD4PA D4M E0L VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD4PB K4 G1L D4M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD4IN K4B K4 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; complement enable for the leaf PMOS
XD4IP K4B K4 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 ; 2:1, in the select path that must settle while both taps are low
XL4N A1 K4 IN8 VSS sg13_lv_nmos w=0.7u l=0.13u ; passes the falling input of the timed path
XL4P A1 K4B IN8 VDD sg13_lv_pmos w=0.35u l=0.13u ; narrow, rising input only
XD5NA K5 E1L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD5NB K5 G1L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD5PA D5M E1L VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD5PB K5 G1L D5M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD5IN K5B K5 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; complement enable for the leaf PMOS
XD5IP K5B K5 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 ; 2:1, in the select path that must settle while both taps are low
XL5N A1 K5 IN7 VSS sg13_lv_nmos w=0.7u l=0.13u ; passes the falling input of the timed path
XL5P A1 K5B IN7 VDD sg13_lv_pmos w=0.35u l=0.13u ; narrow, rising input only
XD6NA K6 E2L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD6NB K6 G1L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD6PA D6M E2L VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD6PB K6 G1L D6M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD6IN K6B K6 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; complement enable for the leaf PMOS
XD6IP K6B K6 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 ; 2:1, in the select path that must settle while both taps are low
XL6N A1 K6 IN5 VSS sg13_lv_nmos w=0.7u l=0.13u ; passes the falling input of the timed path
XL6P A1 K6B IN5 VDD sg13_lv_pmos w=0.35u l=0.13u ; narrow, rising input only
XD7NA K7 E3L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD7NB K7 G1L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD7PA D7M E3L VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD7PB K7 G1L D7M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD7IN K7B K7 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; complement enable for the leaf PMOS
XD7IP K7B K7 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 ; 2:1, in the select path that must settle while both taps are low
XL7N A1 K7 IN6 VSS sg13_lv_nmos w=0.7u l=0.13u ; passes the falling input of the timed path
XL7P A1 K7B IN6 VDD sg13_lv_pmos w=0.35u l=0.13u ; narrow, rising input only
XD8NA K8 E0L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD8NB K8 G2L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD8PA D8M E0L VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD8PB K8 G2L D8M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD8IN K8B K8 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; complement enable for the leaf PMOS
XD8IP K8B K8 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 ; 2:1, in the select path that must settle while both taps are low
XL8N A2 K8 IN16 VSS sg13_lv_nmos w=0.7u l=0.13u ; passes the falling input of the timed path
XL8P A2 K8B IN16 VDD sg13_lv_pmos w=0.35u l=0.13u ; narrow, rising input only
XD9NA K9 E1L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD9NB K9 G2L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD9PA D9M E1L VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD9PB K9 G2L D9M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD9IN K9B K9 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; complement enable for the leaf PMOS
XD9IP K9B K9 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 ; 2:1, in the select path that must settle while both taps are low
XL9N A2 K9 IN15 VSS sg13_lv_nmos w=0.7u l=0.13u ; passes the falling input of the timed path
XL9P A2 K9B IN15 VDD sg13_lv_pmos w=0.35u l=0.13u ; narrow, rising input only
XD10NA K10 E2L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD10NB K10 G2L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD10PA D10M E2L VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD10PB K10 G2L D10M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD10IN K10B K10 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; complement enable for the leaf PMOS
XD10IP K10B K10 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 ; 2:1, in the select path that must settle while both taps are low
XL10N A2 K10 IN13 VSS sg13_lv_nmos w=0.7u l=0.13u ; passes the falling input of the timed path
XL10P A2 K10B IN13 VDD sg13_lv_pmos w=0.35u l=0.13u ; narrow, rising input only
XD11NA K11 E3L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD11NB K11 G2L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD11PA D11M E3L VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD11PB K11 G2L D11M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD11IN K11B K11 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; complement enable for the leaf PMOS
XD11IP K11B K11 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 ; 2:1, in the select path that must settle while both taps are low
XL11N A2 K11 IN14 VSS sg13_lv_nmos w=0.7u l=0.13u ; passes the falling input of the timed path
XL11P A2 K11B IN14 VDD sg13_lv_pmos w=0.35u l=0.13u ; narrow, rising input only
XD12NA K12 E0L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD12NB K12 G3L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD12PA D12M E0L VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD12PB K12 G3L D12M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD12IN K12B K12 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; complement enable for the leaf PMOS
XD12IP K12B K12 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 ; 2:1, in the select path that must settle while both taps are low
XL12N A3 K12 IN9 VSS sg13_lv_nmos w=0.7u l=0.13u ; passes the falling input of the timed path
XL12P A3 K12B IN9 VDD sg13_lv_pmos w=0.35u l=0.13u ; narrow, rising input only
XD13NA K13 E1L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD13NB K13 G3L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD13PA D13M E1L VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD13PB K13 G3L D13M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD13IN K13B K13 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; complement enable for the leaf PMOS
XD13IP K13B K13 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 ; 2:1, in the select path that must settle while both taps are low
XL13N A3 K13 IN10 VSS sg13_lv_nmos w=0.7u l=0.13u ; passes the falling input of the timed path
XL13P A3 K13B IN10 VDD sg13_lv_pmos w=0.35u l=0.13u ; narrow, rising input only
XD14NA K14 E2L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD14NB K14 G3L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD14PA D14M E2L VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD14PB K14 G3L D14M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD14IN K14B K14 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; complement enable for the leaf PMOS
XD14IP K14B K14 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 ; 2:1, in the select path that must settle while both taps are low
XL14N A3 K14 IN12 VSS sg13_lv_nmos w=0.7u l=0.13u ; passes the falling input of the timed path
XL14P A3 K14B IN12 VDD sg13_lv_pmos w=0.35u l=0.13u ; narrow, rising input only
XD15NA K15 E3L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD15NB K15 G3L VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; leaf enable from the two decodes, minimum useful size
XD15PA D15M E3L VDD VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD15PB K15 G3L D15M VDD sg13_lv_pmos w=1.8u l=0.13u ; series pair of the NOR2, 3:1 for a fair rising edge
XD15IN K15B K15 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ; complement enable for the leaf PMOS
XD15IP K15B K15 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2 ; 2:1, in the select path that must settle while both taps are low
XL15N A3 K15 IN11 VSS sg13_lv_nmos w=0.7u l=0.13u ; passes the falling input of the timed path
XL15P A3 K15B IN11 VDD sg13_lv_pmos w=0.35u l=0.13u ; narrow, rising input only

* idle groups held high
XH0 A0 G0H VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; weak, only holds an idle group node high
XH1 A1 G1H VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; weak, only holds an idle group node high
XH2 A2 G2H VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; weak, only holds an idle group node high
XH3 A3 G3H VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; weak, only holds an idle group node high

* output stage, a PMOS and an enabled NMOS pair a group
XP0 OUT A0 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 ; rising MUXOUT is the timed edge, about 20 fF
XE0 OUT G0H Q0 VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ; enable next to MUXOUT, so every group sees the same load
XN0 Q0 A0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ; falling MUXOUT clocks retime
XP1 OUT A1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 ; rising MUXOUT is the timed edge, about 20 fF
XE1 OUT G1H Q1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ; enable next to MUXOUT, so every group sees the same load
XN1 Q1 A1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ; falling MUXOUT clocks retime
XP2 OUT A2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 ; rising MUXOUT is the timed edge, about 20 fF
XE2 OUT G2H Q2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ; enable next to MUXOUT, so every group sees the same load
XN2 Q2 A2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ; falling MUXOUT clocks retime
XP3 OUT A3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 ; rising MUXOUT is the timed edge, about 20 fF
XE3 OUT G3H Q3 VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ; enable next to MUXOUT, so every group sees the same load
XN3 Q3 A3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 ; falling MUXOUT clocks retime
.ends mux16
