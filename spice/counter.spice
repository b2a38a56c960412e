* Programmable counter, four 2/3 cells

* Modulus 16 + nsel. fb is the modout of the first cell, so its rising edge
* is retimed by the first cell's own clock. The cells reset to q = 0,
* swallow state high and modout low. With div2's synchroniser, that state
* makes the first fb edge after reset come one reference period after the
* refi edge that releases rst_retime.
.subckt counter in nsel3 nsel2 nsel1 nsel0 rst fb vdd vss
xc1 in mod2 nsel0 rst f1 fb vdd vss div23
xc2 f1 mod3 nsel1 rst f2 mod2 vdd vss div23
xc3 f2 mod4 nsel2 rst f3 mod3 vdd vss div23
xc4 f3 vdd nsel3 rst f4 mod4 vdd vss div23
cw_fb fb vss 5f
.ends
