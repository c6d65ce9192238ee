* the pair cell with its n device's model lost
.subckt pair in out vdd vss
xn out in tail vss w=2u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xtail tail bias vss vss sg13_lv_nmos w=4u l=0.5u
.ends pair
