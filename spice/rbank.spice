.subckt rbank a b code5 code4 code3 code2 code1 code0 codeb5 codeb4 codeb3 codeb2 codeb1 codeb0 vdd vss
+ scale=1

* base, 0.705 Mohm
* with 63 lsb the bank spans 0.705 to 1.556 Mohm of typical sheet, so a reference 3 % off
* 1 Mohm still lands inside the code range at sheet factors from 0.68 to 1.33
* lengths take off the 0.32 kohm of heads, at 3.2381 kohm/um for w = 0.5u
xrbase a n5 vss rhigh w=0.5u l={(705e3*scale-320)/3.2381e9} b=0

* binary segments, lsb 13.5 kohm, inserted while the bit is high
xr5 n5 n4 vss rhigh w=0.5u l={(432e3*scale-320)/3.2381e9} b=0
xr4 n4 n3 vss rhigh w=0.5u l={(216e3*scale-320)/3.2381e9} b=0
xr3 n3 n2 vss rhigh w=0.5u l={(108e3*scale-320)/3.2381e9} b=0
xr2 n2 n1 vss rhigh w=0.5u l={(54e3*scale-320)/3.2381e9} b=0
xr1 n1 n0 vss rhigh w=0.5u l={(27e3*scale-320)/3.2381e9} b=0
xr0 n0 b vss rhigh w=0.5u l={(13.5e3*scale-320)/3.2381e9} b=0

* shorting gates, on while the bit is low
* 8u/0.45u with 16u/0.4u stays near 0.6 kohm at ss, 3.0 V, 0 C and 1.5 V of signal,
* under a tenth of the lsb; widths scale with 1/scale so every bank tracks the replica
xn5 n5 codeb5 n4 vss sg13_hv_nmos w={8u/scale} l=0.45u as={8u/scale*0.6u} ad={8u/scale*0.6u} ps={2*(8u/scale+0.6u)} pd={2*(8u/scale+0.6u)}
xp5 n5 code5 n4 vdd sg13_hv_pmos w={16u/scale} l=0.4u as={16u/scale*0.6u} ad={16u/scale*0.6u} ps={2*(16u/scale+0.6u)} pd={2*(16u/scale+0.6u)}
xn4 n4 codeb4 n3 vss sg13_hv_nmos w={8u/scale} l=0.45u as={8u/scale*0.6u} ad={8u/scale*0.6u} ps={2*(8u/scale+0.6u)} pd={2*(8u/scale+0.6u)}
xp4 n4 code4 n3 vdd sg13_hv_pmos w={16u/scale} l=0.4u as={16u/scale*0.6u} ad={16u/scale*0.6u} ps={2*(16u/scale+0.6u)} pd={2*(16u/scale+0.6u)}
xn3 n3 codeb3 n2 vss sg13_hv_nmos w={8u/scale} l=0.45u as={8u/scale*0.6u} ad={8u/scale*0.6u} ps={2*(8u/scale+0.6u)} pd={2*(8u/scale+0.6u)}
xp3 n3 code3 n2 vdd sg13_hv_pmos w={16u/scale} l=0.4u as={16u/scale*0.6u} ad={16u/scale*0.6u} ps={2*(16u/scale+0.6u)} pd={2*(16u/scale+0.6u)}
xn2 n2 codeb2 n1 vss sg13_hv_nmos w={8u/scale} l=0.45u as={8u/scale*0.6u} ad={8u/scale*0.6u} ps={2*(8u/scale+0.6u)} pd={2*(8u/scale+0.6u)}
xp2 n2 code2 n1 vdd sg13_hv_pmos w={16u/scale} l=0.4u as={16u/scale*0.6u} ad={16u/scale*0.6u} ps={2*(16u/scale+0.6u)} pd={2*(16u/scale+0.6u)}
xn1 n1 codeb1 n0 vss sg13_hv_nmos w={8u/scale} l=0.45u as={8u/scale*0.6u} ad={8u/scale*0.6u} ps={2*(8u/scale+0.6u)} pd={2*(8u/scale+0.6u)}
xp1 n1 code1 n0 vdd sg13_hv_pmos w={16u/scale} l=0.4u as={16u/scale*0.6u} ad={16u/scale*0.6u} ps={2*(16u/scale+0.6u)} pd={2*(16u/scale+0.6u)}
xn0 n0 codeb0 b vss sg13_hv_nmos w={8u/scale} l=0.45u as={8u/scale*0.6u} ad={8u/scale*0.6u} ps={2*(8u/scale+0.6u)} pd={2*(8u/scale+0.6u)}
xp0 n0 code0 b vdd sg13_hv_pmos w={16u/scale} l=0.4u as={16u/scale*0.6u} ad={16u/scale*0.6u} ps={2*(16u/scale+0.6u)} pd={2*(16u/scale+0.6u)}

* wire
cw5 n5 vss 5f
cw4 n4 vss 3f
cw3 n3 vss 3f
cw2 n2 vss 3f
cw1 n1 vss 3f
cw0 n0 vss 3f

.ends rbank
