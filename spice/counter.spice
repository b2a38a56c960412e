* Programmable counter, four 2/3 cells

* Modulus 16 + nsel. fb is the first cell's modout, retimed by that cell's
* clock. Reset holds every q low and every swallow state armed, with fb low.
* The later cells' modout is their swallow state and so is high in reset, which
* the count does not see while q is low. The first fb edge then comes
* 15 + nsel first-cell clocks after the first one, and with div2's synchroniser
* that is one reference period after the refi edge that releases rst_retime.
.subckt counter in nsel3 nsel2 nsel1 nsel0 rst fb vdd vss
xc1 in mod2 nsel0 rst f1 fb vdd vss div23_first
xc2 f1 mod3 nsel1 rst f2 mod2 vdd vss div23
xc3 f2 mod4 nsel2 rst f3 mod3 vdd vss div23
xc4 f3 vdd nsel3 rst f4 mod4 vdd vss div23
cw_fb fb vss 5f
.ends
