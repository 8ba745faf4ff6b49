* calibrated channel core with the controller's outputs held
* The deck sets the parameters supply, logic_supply and bit5 to bit0 (logic level of each code bit),
* and drives lfp.

vdd vdd 0 {supply}
vddd vddd 0 {logic_supply}
iref vdd iref 1u
rext rext 0 1meg
cext rext 0 20p

* code held, cal_en, strobe and settle low
vcode5 code_lv5 0 {bit5}
vcode4 code_lv4 0 {bit4}
vcode3 code_lv3 0 {bit3}
vcode2 code_lv2 0 {bit2}
vcode1 code_lv1 0 {bit1}
vcode0 code_lv0 0 {bit0}
vcal cal_en 0 0
vstrobe strobe 0 0
vsettle settle_lv 0 0

xdut inp inn outp outn iref rext cal_en strobe cmp code_lv5 code_lv4 code_lv3 code_lv2 code_lv1 code_lv0 settle_lv lfp vdd vddd 0 channel_core
ccmp cmp 0 20f

* adc load
cloadp outp 0 2p
cloadn outn 0 2p

* Gmin stepping from the default 1e-12 S never settles the summing nodes, which only the
* pseudo-resistors hold at DC, so the operating point starts lower and takes more iterations.
.option gmin=1e-14 itl1=1000

* DC aids. A 1e24 H inductor ties each summing node of the input amplifier to the output that
* its pseudo-resistor returns to, which is where the pseudo-resistor holds it at DC, and is open
* at every frequency analysed. The off legs of cal and the pseudo-resistor chains are held only
* by leakage, so every node also gets a shunt to ground. At 1e16 ohm those nodes sat near
* 1e-16 S, below the sparse solver's pivot threshold, and Newton ended in NaN at cold corners.
* The shunt's own noise and its pull on the chains are stated in the operating-point note.
.option rshunt=1e14
lholdp xdut.xlna.sumn xdut.lna_outp 1e24
lholdn xdut.xlna.sump xdut.lna_outn 1e24
