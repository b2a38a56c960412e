* Written for the tests: a shortened div23_first with the counter's output
* stage, one device continued on a second line, and other devices and cells
* around it that the bench must not take.
.subckt div23 fin modin p rst fout modout vdd vss
XMPzo net1 ym vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9 nf=1
.ends
.subckt div23_first fin modin p rst fout modout vdd vss
XMPym ym fin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMPzo net13 ym vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMNzoc net13 fin net14 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMNzo net14 ym vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1
XMPor net13 rstb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMPfb modout net13 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 ad='W*0.29'
+ as='W*0.29' nrd=0 nrs=0
XMNfb modout net13 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1
.ends
