* cells for the stress measure's tests

.subckt pair in out vdd vss
xload vdd out vss rppd w=0.5u l=10u                  ; skipped, a kit resistor
xc out vss cap_cmim w=10u l=10u
rb vdd bias 10k
xn out in tail vss sg13_lv_nmos w=2u l=0.13u
+ ng=2
xp out
+ in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2          ; nets on a continuation line
* a comment between devices
xtail tail bias vss vss sg13_lv_nmos w = 4u l = 0.5u
.ends pair

.subckt passive a b
xr a b b rppd w=0.5u l=10u
.ends passive

.subckt wrapper a b vdd vss
x1 a b vdd vss pair
.ends wrapper
