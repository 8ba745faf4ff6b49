.subckt leg a b vss
+ scale=1
xr a m vss rhigh w=0.5u l={2u*scale} b=0
xc m b cap_cmim w=10u l=10u
.ends leg

.subckt pair a b vdd vss
xleft a b vss leg scale=2
xright a b vss leg
xm a b vss vss sg13_hv_nmos w=4u l=1u ng=2
cw a vss 5f
.ends pair
