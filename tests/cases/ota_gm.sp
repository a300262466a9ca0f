ota_gm: device gm and short-circuit Gm of ota_core at mid-scale
* ============================================================================
* ota_gm.sp: device gm and short-circuit Gm of ota_core
* ============================================================================

.include hdr.spice
.include ota_core.spice

* ----------------------------------------------------------------------------
* Bias stand-in
* ----------------------------------------------------------------------------

xbp      vbp   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
ibp      vbp   0     10u
vpc      pcs   0     {vdd-0.25}
xbpc     vbpc  vbpc  pcs   vdd  sky130_fd_pr__pfet_01v8      w=4  l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
ibpc     vbpc  0     10u
vnc      ncs   0     0.25
xbnc     vbnc  vbnc  ncs   0    sky130_fd_pr__nfet_01v8      w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
ibnc     vdd   vbnc  10u
vmi      mis   0     {vdd-0.4}
xcmi     vcmi  vcmi  mis   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
icmi     vcmi  0     4u

* ----------------------------------------------------------------------------
* OTA with its outputs held at vcmo
* ----------------------------------------------------------------------------

vsupply  vdd   0     {vdd}
vcmo     vcmo  0     {vdd/2}
vhigh    high  0     {vdd}
vlow     low   0     0

xota     vdd 0 inp inn outp outn vcmo vbp vbpc vbnc cmo cmo
+        low high high low  ota_core
vinp     inp   vcmi  dc 0  ac 0.5
vinn     inn   vcmi  dc 0  ac 0.5  180
voutp    outp  vcmo  0
voutn    outn  vcmo  0

* The held outputs leave cmo no DC path but this one, which puts it at
* vbcmf, the CMFB reference of the core.
rcmo     cmo   xota.vbcmf  1G

.control
set num_threads=1
op
foreach d xm3a xm3b xm3 xm3c
  let g = @m.xota.{$d}.msky130_fd_pr__nfet_01v8[gm]
  echo "gm $d $&g"
end
foreach d xm1 xm1a
  let g = @m.xota.{$d}.msky130_fd_pr__pfet_01v8_lvt[gm]
  echo "gm $d $&g"
end
foreach d xm9a xm9b xm9
  let g = @m.xota.{$d}.msky130_fd_pr__pfet_01v8[gm]
  echo "gm $d $&g"
end
ac lin 1 10k 10k
let gm_total = abs(i(voutp) - i(voutn))
echo "gm total $&gm_total"
.endc

.end
