* ============================================================================
* wurfold_stage.spice: 1.5-bit MDAC stage, top level
* ============================================================================

* ----------------------------------------------------------------------------
* Stage core with its loop-break points as ports
* ----------------------------------------------------------------------------
* The summing nodes (sampler side topp, topn and OTA gate side gatep, gaten)
* and the common-mode control (CMFB side cmo, balancing-source side cmi) are
* split here so that the AC testbenches can break both loops. The comparator
* clock compclk is apart from phi1eb so that those testbenches can hold the
* comparators in reset, because a DC solution of a StrongARM in evaluation
* is metastable. The stage below joins them.

.subckt wurfold_core vinp vinn voutp voutn vrefp vrefn ladder_top ladder_bottom
+ phi1 phi1b phi1e phi1eb phi2 phi2b d1 d0 vdd vss topp topn gatep gaten cmo cmi compclk

* bias and thresholds
xbias   vdd vss vbp vbpc vbnc vbcm vcmi                              bias
xladder ladder_top ladder_bottom t3 t4 t5 vss                        ladder

* sub-ADC
xcomph  vdd vss vinp vinn t5 t3 compclk h hb                          comparator
xcompl  vdd vss vinp vinn t3 t5 compclk l lb                          comparator
xdecode vdd vss h l phi2 dacp dacpb dacn dacnb dacz daczb d1 d0      decode

* capacitor network, P side takes vrefp for code +1
xsamp   vdd vss vinp topp voutp vrefp vrefn zero vcmi phi1 phi1b phi1e phi1eb phi2 phi2b
+       dacp dacpb dacn dacnb dacz daczb                             sampler
xsamn   vdd vss vinn topn voutn vrefn vrefp zero vcmi phi1 phi1b phi1e phi1eb phi2 phi2b
+       dacp dacpb dacn dacnb dacz daczb                             sampler

* amplifier, P-side summing node on the inverting input
* The amplifier's output short and CMFB switches take phi2 and phi2b
* through 10 kohm, about 1 ns with the short's gates, so that at the end
* of phi2 the flip switches open before the short closes. With the short
* first, a full-scale output collapsed while the flip switch of the low
* output still conducted, Cf carried 0.12 V of it onto that summing node,
* and the open-loop amplifier rang through the gap: the output common mode
* fell 185 mV below t4 at ss_cold against the testbench's 150 mV window.
xrshn   phi2b   phi2bs  vss  sky130_fd_pr__res_high_po  w=1  l=29.5  $ 10 kohm, delays the short's native gate
xrshp   phi2    phi2s   vss  sky130_fd_pr__res_high_po  w=1  l=29.5  $ matches xrshn, on the short's pfet gate
xota    vdd vss gaten gatep voutp voutn t4 vbp vbpc vbnc cmo cmi
+       phi1 phi1b phi2s phi2bs                                      ota_core

* wire estimates, the summing-node route being the sampler's own cwtop
cwoutp  voutp vss 25f
cwoutn  voutn vss 25f
cwzero  zero  vss 10f
cwt3    t3    vss 20f
cwt5    t5    vss 20f
cwt4    t4    vss 20f
cwvcmi  vcmi  vss 30f
.ends wurfold_core

* ----------------------------------------------------------------------------
* Stage
* ----------------------------------------------------------------------------

.subckt wurfold_stage vinp vinn voutp voutn vrefp vrefn ladder_top ladder_bottom
+ phi1 phi1b phi1e phi1eb phi2 phi2b d1 d0 vdd vss
xcore vinp vinn voutp voutn vrefp vrefn ladder_top ladder_bottom
+     phi1 phi1b phi1e phi1eb phi2 phi2b d1 d0 vdd vss sump sumn sump sumn cmfb cmfb phi1eb
+     wurfold_core
.ends wurfold_stage
