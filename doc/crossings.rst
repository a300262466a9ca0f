=========================================
wurfold at the crossings of its ranges
=========================================

``make crossings`` runs the shortest testbench of each block once at each
process corner of the kit, at 1.62 V with 85 C and at 1.98 V with -40 C,
with the passives high against fast transistors and low against slow ones
(scripts/crossings.toml), and the stage testbench at ff and sf with 1.62 V
and 85 C. The block testbenches are the schematic design testbenches of
benches/design/; the stage runs with ota_core extracted from its drawn
layout. It runs outside CI.

The table is the content of build/crossings/results.txt of ``make
crossings`` on ad161b5, copied by a one-off script and grouped by block.
A verdict is the testbench's own: ota_op fails below 0 mV of margin above
saturation at full swing or above 0.60 mV of static error, bias_op when its
probes' currents differ by more than 10 % or a probe unit leaves
saturation, switch_ron, ladder_taps, comparator_timing and decode_truth on
their own limits. Every miss stands in signoff/pending under a key that
starts with crossing.

ota_core (ota_op)
=================

=============  =======  =====================================================
Corner         Verdict  Figures                                              
=============  =======  =====================================================
tt_1p62v_85c   pass     worst_vds_margin_mv=10.3277 static_error_mv=0.545273 
ss_1p62v_85c   fail     worst_vds_margin_mv=-70.7187 static_error_mv=0.767528
ff_1p62v_85c   fail     worst_vds_margin_mv=17.0751 static_error_mv=0.647925 
sf_1p62v_85c   fail     worst_vds_margin_mv=3.64238 static_error_mv=0.72121  
fs_1p62v_85c   fail     worst_vds_margin_mv=-16.1577 static_error_mv=0.68389 
tt_1p98v_m40c  pass     worst_vds_margin_mv=17.2103 static_error_mv=0.154877 
ss_1p98v_m40c  pass     worst_vds_margin_mv=16.9814 static_error_mv=0.165116 
ff_1p98v_m40c  pass     worst_vds_margin_mv=20.0809 static_error_mv=0.152524 
sf_1p98v_m40c  pass     worst_vds_margin_mv=13.4929 static_error_mv=0.153522 
fs_1p98v_m40c  pass     worst_vds_margin_mv=22.5346 static_error_mv=0.162593 
=============  =======  =====================================================

bias (bias_op)
==============

=============  =======  =====================================================================================================================
Corner         Verdict  Figures                                                                                                              
=============  =======  =====================================================================================================================
tt_1p62v_85c   fail     pload_ua=7.66134 nload_ua=10.518 nmargin_mv=-25.228 tail_margin_mv=369.747 pmargin_mv=362.567 kick_40ns_mv=-94.9126  
ss_1p62v_85c   fail     pload_ua=9.86488 nload_ua=13.9235 nmargin_mv=-42.9383 tail_margin_mv=209.887 pmargin_mv=291.587 kick_40ns_mv=-87.7364
ff_1p62v_85c   fail     pload_ua=6.60948 nload_ua=8.97697 nmargin_mv=-9.3942 tail_margin_mv=491.986 pmargin_mv=407.169 kick_40ns_mv=-96.5468 
sf_1p62v_85c   fail     pload_ua=7.25294 nload_ua=10.1787 nmargin_mv=-21.3515 tail_margin_mv=301.817 pmargin_mv=328.012 kick_40ns_mv=-94.9102
fs_1p62v_85c   fail     pload_ua=8.84664 nload_ua=12.3507 nmargin_mv=-22.6373 tail_margin_mv=397.507 pmargin_mv=353.131 kick_40ns_mv=-94.8486
tt_1p98v_m40c  fail     pload_ua=6.21349 nload_ua=8.05431 nmargin_mv=42.7286 tail_margin_mv=650.98 pmargin_mv=447.789 kick_40ns_mv=-91.5535  
ss_1p98v_m40c  fail     pload_ua=7.74837 nload_ua=10.6462 nmargin_mv=33.4978 tail_margin_mv=519.496 pmargin_mv=388.086 kick_40ns_mv=-83.5039 
ff_1p98v_m40c  fail     pload_ua=5.28853 nload_ua=6.51812 nmargin_mv=49.8477 tail_margin_mv=765.969 pmargin_mv=507.455 kick_40ns_mv=-93.9746 
sf_1p98v_m40c  fail     pload_ua=5.98996 nload_ua=8.04721 nmargin_mv=51.1083 tail_margin_mv=561.624 pmargin_mv=380.612 kick_40ns_mv=-91.5225 
fs_1p98v_m40c  fail     pload_ua=6.35861 nload_ua=8.09569 nmargin_mv=33.7968 tail_margin_mv=735.335 pmargin_mv=509.854 kick_40ns_mv=-91.592  
=============  =======  =====================================================================================================================

sampler (switch_ron)
====================

=============  =======  ========================================================================
Corner         Verdict  Figures                                                                 
=============  =======  ========================================================================
tt_1p62v_85c   pass     ron8_max_ohm=338.197 ron12_max_ohm=221.629 leak_native_low_a=1.36888E-07
ss_1p62v_85c   pass     ron8_max_ohm=390.39 ron12_max_ohm=255.494 leak_native_low_a=4.13881E-08 
ff_1p62v_85c   pass     ron8_max_ohm=296.048 ron12_max_ohm=194.179 leak_native_low_a=4.4717E-07 
sf_1p62v_85c   pass     ron8_max_ohm=328.544 ron12_max_ohm=215.07 leak_native_low_a=5.499E-07   
fs_1p62v_85c   pass     ron8_max_ohm=351.532 ron12_max_ohm=230.532 leak_native_low_a=3.33682E-08
tt_1p98v_m40c  pass     ron8_max_ohm=182.092 ron12_max_ohm=120.246 leak_native_low_a=5.22699E-11
ss_1p98v_m40c  pass     ron8_max_ohm=207.574 ron12_max_ohm=136.842 leak_native_low_a=9.93654E-12
ff_1p98v_m40c  pass     ron8_max_ohm=161.625 ron12_max_ohm=106.878 leak_native_low_a=2.87459E-10
sf_1p98v_m40c  pass     ron8_max_ohm=179.619 ron12_max_ohm=118.527 leak_native_low_a=4.36457E-10
fs_1p98v_m40c  pass     ron8_max_ohm=186.712 ron12_max_ohm=123.357 leak_native_low_a=6.90935E-12
=============  =======  ========================================================================

ladder (ladder_taps)
====================

=============  =======  ==============================================================
Corner         Verdict  Figures                                                       
=============  =======  ==============================================================
tt_1p62v_85c   pass     spread_mv=199.905 t4_offset_mv=-1.40998E-11 current_ua=19.0372
ss_1p62v_85c   pass     spread_mv=199.887 t4_offset_mv=-2.60902E-11 current_ua=22.5438
ff_1p62v_85c   pass     spread_mv=199.917 t4_offset_mv=-2.04281E-11 current_ua=16.5513
sf_1p62v_85c   pass     spread_mv=199.905 t4_offset_mv=-1.40998E-11 current_ua=19.0372
fs_1p62v_85c   pass     spread_mv=199.905 t4_offset_mv=-1.40998E-11 current_ua=19.0372
tt_1p98v_m40c  pass     spread_mv=199.899 t4_offset_mv=3.9968E-12 current_ua=20.1792  
ss_1p98v_m40c  pass     spread_mv=199.881 t4_offset_mv=1.37668E-11 current_ua=23.8937 
ff_1p98v_m40c  pass     spread_mv=199.912 t4_offset_mv=-8.21565E-12 current_ua=17.545 
sf_1p98v_m40c  pass     spread_mv=199.899 t4_offset_mv=3.9968E-12 current_ua=20.1792  
fs_1p98v_m40c  pass     spread_mv=199.899 t4_offset_mv=3.9968E-12 current_ua=20.1792  
=============  =======  ==============================================================

comparator (comparator_timing)
==============================

=============  =======  =============================================================
Corner         Verdict  Figures                                                      
=============  =======  =============================================================
tt_1p62v_85c   pass     slowest_output_ns=1.3016 wrong_5mv=0 wrong_1mv=2 unresolved=0
ss_1p62v_85c   pass     slowest_output_ns=1.696 wrong_5mv=0 wrong_1mv=2 unresolved=0 
ff_1p62v_85c   pass     slowest_output_ns=1.0703 wrong_5mv=0 wrong_1mv=2 unresolved=0
sf_1p62v_85c   pass     slowest_output_ns=1.2259 wrong_5mv=0 wrong_1mv=2 unresolved=0
fs_1p62v_85c   pass     slowest_output_ns=1.4816 wrong_5mv=0 wrong_1mv=2 unresolved=0
tt_1p98v_m40c  pass     slowest_output_ns=0.7305 wrong_5mv=0 wrong_1mv=2 unresolved=0
ss_1p98v_m40c  pass     slowest_output_ns=0.8677 wrong_5mv=0 wrong_1mv=2 unresolved=0
ff_1p98v_m40c  pass     slowest_output_ns=0.9186 wrong_5mv=0 wrong_1mv=0 unresolved=0
sf_1p98v_m40c  pass     slowest_output_ns=0.7435 wrong_5mv=0 wrong_1mv=2 unresolved=0
fs_1p98v_m40c  pass     slowest_output_ns=0.7446 wrong_5mv=0 wrong_1mv=2 unresolved=0
=============  =======  =============================================================

decode (decode_truth)
=====================

=============  =======  =============================================================
Corner         Verdict  Figures                                                      
=============  =======  =============================================================
tt_1p62v_85c   pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.319964
ss_1p62v_85c   pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.366871
ff_1p62v_85c   pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.28287 
sf_1p62v_85c   pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.333651
fs_1p62v_85c   pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.310053
tt_1p98v_m40c  pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.249209
ss_1p98v_m40c  pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.278291
ff_1p98v_m40c  pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.227946
sf_1p98v_m40c  pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.263443
fs_1p98v_m40c  pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.238448
=============  =======  =============================================================

stage (stage)
=============

============  =======  =========================================================================================
Corner        Verdict  Figures                                                                                  
============  =======  =========================================================================================
ff_1p62v_85c  figures  residue_error_mv=4.454 settle_error_mv=5.363 power_mw=0.99701 ripple_settle_error_mv=none
sf_1p62v_85c  no       figure (signoff exit 1, build/crossings/stage.sf_1p62v_85c.log)                          
============  =======  =========================================================================================

Notes
=====

The stage at sf with 1.62 V and 85 C printed no figure because its common
mode still moved at conversion 10; its full-scale residues were 4.8 mV to
5.1 mV short at the hold (build/crossings/stage.sf_1p62v_85c). At ff with
1.62 V and 85 C the residue errors grow in proportion to the residue, and
the 100 mVpp ripple run printed no figure. The bias_op verdict also fails
at tt, so its misses here are not the crossings' own.
