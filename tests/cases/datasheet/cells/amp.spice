* amp
.subckt amp in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
.ends
