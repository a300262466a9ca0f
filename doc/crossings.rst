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

The tables are the content of build/crossings/results.txt of ``make
crossings`` on d658665, grouped by block by scripts/crossings_table.py,
whose output stands between this paragraph and the notes.
A verdict is the testbench's own: ota_op fails below 0 mV of margin above
saturation at full swing or above 0.60 mV of static error, bias_op when its
probes' currents differ by more than 10 % or a probe unit leaves
saturation, switch_ron, ladder_taps, comparator_timing and decode_truth on
their own limits. Every miss stands in signoff/pending under a key that
starts with crossing.

.. make crossings on d658665, schematic

ota_core (ota_op)
=================

=============  =======  ======================================================
Corner         Verdict  Figures
=============  =======  ======================================================
tt_1p62v_85c   pass     worst_vds_margin_mv=15.5009 static_error_mv=0.394255
ss_1p62v_85c   fail     worst_vds_margin_mv=-75.0341 static_error_mv=0.457335
ff_1p62v_85c   pass     worst_vds_margin_mv=4.29749 static_error_mv=0.450533
sf_1p62v_85c   fail     worst_vds_margin_mv=-0.814723 static_error_mv=0.495127
fs_1p62v_85c   fail     worst_vds_margin_mv=-19.4581 static_error_mv=0.477966
tt_1p98v_m40c  pass     worst_vds_margin_mv=48.8647 static_error_mv=0.119459
ss_1p98v_m40c  pass     worst_vds_margin_mv=53.6302 static_error_mv=0.123223
ff_1p98v_m40c  pass     worst_vds_margin_mv=48.1811 static_error_mv=0.122127
sf_1p98v_m40c  pass     worst_vds_margin_mv=45.4773 static_error_mv=0.117911
fs_1p98v_m40c  pass     worst_vds_margin_mv=53.7646 static_error_mv=0.126466
=============  =======  ======================================================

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
tt_1p62v_85c   pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.319899
ss_1p62v_85c   pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.366817
ff_1p62v_85c   pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.282788
sf_1p62v_85c   pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.33361
fs_1p62v_85c   pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.309981
tt_1p98v_m40c  pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.249193
ss_1p98v_m40c  pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.278267
ff_1p98v_m40c  pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.227925
sf_1p98v_m40c  pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.263422
fs_1p98v_m40c  pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.238416
=============  =======  =============================================================

stage (stage)
=============

============  =======  =========================================================================================
Corner        Verdict  Figures
============  =======  =========================================================================================
ff_1p62v_85c  figures  residue_error_mv=4.084 settle_error_mv=4.138 power_mw=1.0147 ripple_settle_error_mv=5.085
sf_1p62v_85c  figures  residue_error_mv=5.219 settle_error_mv=5.262 power_mw=1.0681 ripple_settle_error_mv=6.59
============  =======  =========================================================================================

Notes
=====

ota_op now fails at ss, sf and fs with 1.62 V and 85 C, and passes at ff
there: at ss, with the resistors low, the bias current rises to 350 uA in
the tail, which runs 75 mV into triode, and at sf the tail is 0.8 mV into
triode at 277 uA; at fs xm7 and xm8 run 19 mV into triode at full swing. The stage at ff and sf with 1.62 V and 85 C prints its
figures, 4.14 mV and 5.26 mV of settling error against 1.6 mV: the error
is in proportion to the residue (4.1 mV and 5.2 mV at full scale, 1.3 mV
and 1.5 mV at 0.38 V) and steady over the last 2 ns, as a loop gain near
46 dB would give, while ota_op there shows 0.45 mV and 0.50 mV of static
error. With the output short replaced by an ideal switch, which removes
its leakage, the stage at ff gave 3.69 mV (scratch run), so the short's
leakage is a small part. The gain testbench on the same corners gives
77.6 dB at mid-scale but 47.9 dB and 50.8 dB at plus and minus 0.4 V per
side at ff, and 78.8 dB, 43.6 dB and 46.0 dB at sf (``signoff sim`` on
build/crossings/wurfold.toml, d658665's cells), so the loop gain falls at
full swing with the fast PMOS. In the stage at full scale at ff the upper
mirrors xm9 and xm10 have 0.17 V to 0.18 V from source to drain at about
0.97 V of source-gate voltage (scratch run); which device limits the gain
has not been traced further. The bias_op verdict
also fails at tt, so its misses here are not the crossings' own.
