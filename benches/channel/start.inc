* channel from a supply ramp with its clock, reset and reference
* The deck sets the parameters supply and logic_supply. The whole channel starts from a ramp, as
* on the chip, because the DC operating point of the calibrating channel does not converge from
* ngspice's own start. The logic supply comes up first here; the start-up bench covers the others.

vddd vddd 0 pwl(0 0 10u {logic_supply})
vdd vdd 0 pwl(0 0 10u 0 30u {supply})
iref vdd iref pwl(0 0 10u 0 30u 1u)
rext rext 0 1meg
cext rext 0 20p

* clock and reset through 1 kohm
vclk clock 0 pulse(0 {logic_supply} 5u 20n 20n 4.98u 10u)
rclk clock clk 1k
vrst reset 0 pwl(0 0 40u 0 40.02u {logic_supply})
rrst reset rst_n 1k

* spike setting
vlfp lfp 0 0

xdut inp inn outp outn iref rext clk rst_n lfp vdd vddd 0 channel

* Gmin stepping from the default 1e-12 S never settles the summing nodes, which only the
* pseudo-resistors hold at DC, so the operating point starts lower and takes more iterations.
.option gmin=1e-14 itl1=1000

* KLU: the extracted op-amp's coupling capacitors slow the sparse solver, and these decks
* run no .noise
.option klu
