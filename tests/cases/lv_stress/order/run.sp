* two lv devices at the top level
xfirst d1 g1 s1 b1 sg13_lv_nmos w=1u l=0.13u
xlast d2 g2 s2 b2 sg13_lv_pmos w=1u l=0.13u
.end
