* monitor XOR, gated by EN
.subckt mon_xor A B EN Y VDD VSS

* gated complements, held high while EN is low
xpa na A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 ; na drives 6 um of core gate, rise close to the fall
xpea na EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; static hold only
xna na A ta VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; 2-stack, about 28 ps at tt into the core gates
xnea ta EN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; as xna, ta charges once and stays while EN is low
xpb nb B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 ; as xpa
xpeb nb EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; as xpea
xnb nb B tb VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; as xna
xneb tb EN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; as xnea

* Y = not(A.B + na.nb), A and B each take one top and one bottom stack position
xn1 Y A s1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; equal to the na-nb stack, so a B-first error reads as an A-first one
xn2 s1 B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; as xn1
xn3 Y nb s2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; as xn1
xn4 s2 na VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; as xn1
xp1 u A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; 2-stack pull-up as fast as the 2-stack pull-down, two fingers halve the drain load on Y
xp2 u B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; as xp1
xp3 Y na u VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; as xp1
xp4 Y nb u VDD sg13_lv_pmos w=4u l=0.13u ng=2 ; as xp1
.ends mon_xor
