* ota_core: test input of tests/test_netlist.py, a two-level cell in the layout of ip/ota_core.sp
.include cells/amp.sp
.include 'cells/Cap_Pair.sp'
.SUBCKT OTA_Core VDD vss inp inn outp outn
+ vb
xa vdd vss inp inn outp outn vb amp
* a comment between an instance and its continuation
+ m=1
xc outp outn inp inn cap_pair w=3.5 l = 4
.ends ota_core
