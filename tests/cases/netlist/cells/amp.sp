* amp: test input of tests/test_netlist.py (one MOS pair on a tail, one MIM)
.include Cap_Pair.sp
.subckt amp vdd vss inp inn outp outn bias
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ; input pair
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w={4} l=0.5 nf=2 $ the other side
xmt tail bias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ nf=1 m=4 mult=4

xml1 outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=2 mult=2
xcl outp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends amp
