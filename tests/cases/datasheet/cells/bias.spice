* bias
.subckt bias vdd vss ib
XM1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=1 as=1 pd=5 ps=5
.ends
