* ota_core cut off before its .ends

.subckt ota_core vdd vss inp inn outp outn vcmo vbp vbpc vbnc cmo cmi
+ phi1 phi1b phi2 phi2b
xm11   tail   vbp  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=56   l=0.5  nf=14
xm1    fold1  inp  tail   vdd  sky130_fd_pr__pfet_01v8_lvt  w=60   l=0.5  nf=10
