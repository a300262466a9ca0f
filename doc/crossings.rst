=========================================
wurfold at the crossings of its ranges
=========================================

``make crossings`` runs the shortest testbench of each block once at each
process corner of the kit, at 1.62 V with 85 C and at 1.98 V with -40 C,
with the passives high against fast transistors and low against slow ones
(scripts/crossings.toml), and the stage testbench at all ten of these
crossings, each with and without the supply ripple. The block testbenches
are the schematic design testbenches of benches/design/; the stage runs
with ota_core extracted from its drawn layout. It runs outside CI.

The tables are the content of build/crossings/results.txt of ``make
crossings`` on d97829a, grouped by block by scripts/crossings_table.py,
whose output stands between this paragraph and the notes.
A verdict is the testbench's own: ota_op fails below 80 mV of margin above
saturation at full swing or above 0.52 mV of static error, bias_op when its
probes' currents differ by more than 10 % or a probe unit has less than
80 mV above saturation, switch_ron on its on-resistances (the top-plate
reset at the corner's own vcmi) and the output short's leakage,
ladder_taps, comparator_timing and decode_truth on their own limits. The
stage's line gives its residue error, settling error and power without
the ripple, and its settling error with it; a stage run that prints no
figure is a fail. Every miss stands in signoff/pending.

.. make crossings on d97829a, schematic

ota_core (ota_op)
=================

=============  =======  ====================================================
Corner         Verdict  Figures
=============  =======  ====================================================
tt_1p62v_85c   fail     worst_vds_margin_mv=79.5941 static_error_mv=0.371966
ss_1p62v_85c   fail     worst_vds_margin_mv=47.9605 static_error_mv=0.398935
ff_1p62v_85c   pass     worst_vds_margin_mv=89.2411 static_error_mv=0.366182
sf_1p62v_85c   pass     worst_vds_margin_mv=81.7575 static_error_mv=0.362465
fs_1p62v_85c   fail     worst_vds_margin_mv=43.1843 static_error_mv=0.409339
tt_1p98v_m40c  fail     worst_vds_margin_mv=79.9713 static_error_mv=0.209495
ss_1p98v_m40c  pass     worst_vds_margin_mv=83.4542 static_error_mv=0.202329
ff_1p98v_m40c  fail     worst_vds_margin_mv=78.9516 static_error_mv=0.218546
sf_1p98v_m40c  fail     worst_vds_margin_mv=77.9228 static_error_mv=0.203452
fs_1p98v_m40c  pass     worst_vds_margin_mv=82.3402 static_error_mv=0.218679
=============  =======  ====================================================

bias (bias_op)
==============

=============  =======  ====================================================================================================================
Corner         Verdict  Figures
=============  =======  ====================================================================================================================
tt_1p62v_85c   pass     pload_ua=12.5592 nload_ua=11.7976 nmargin_mv=585.981 tail_margin_mv=343.428 pmargin_mv=335.028 kick_40ns_mv=-72.0196
ss_1p62v_85c   pass     pload_ua=16.505 nload_ua=15.3077 nmargin_mv=556.036 tail_margin_mv=355.054 pmargin_mv=267.061 kick_40ns_mv=-56.4926
ff_1p62v_85c   pass     pload_ua=10.7156 nload_ua=10.153 nmargin_mv=602.689 tail_margin_mv=358.614 pmargin_mv=395.415 kick_40ns_mv=-77.8372
sf_1p62v_85c   pass     pload_ua=12.0954 nload_ua=11.3343 nmargin_mv=589.814 tail_margin_mv=331.839 pmargin_mv=281.072 kick_40ns_mv=-70.8136
fs_1p62v_85c   pass     pload_ua=14.8367 nload_ua=13.804 nmargin_mv=570.452 tail_margin_mv=403.893 pmargin_mv=367.424 kick_40ns_mv=-71.0489
tt_1p98v_m40c  pass     pload_ua=8.95287 nload_ua=8.65703 nmargin_mv=854.506 tail_margin_mv=281.381 pmargin_mv=408.968 kick_40ns_mv=-70.6075
ss_1p98v_m40c  pass     pload_ua=11.6132 nload_ua=11.0761 nmargin_mv=837.311 tail_margin_mv=292.011 pmargin_mv=343.68 kick_40ns_mv=-59.4104
ff_1p98v_m40c  pass     pload_ua=7.30917 nload_ua=7.1778 nmargin_mv=866.506 tail_margin_mv=278.236 pmargin_mv=472.547 kick_40ns_mv=-76.324
sf_1p98v_m40c  pass     pload_ua=8.95121 nload_ua=8.5596 nmargin_mv=854.998 tail_margin_mv=280.728 pmargin_mv=341.156 kick_40ns_mv=-70.2843
fs_1p98v_m40c  pass     pload_ua=8.95336 nload_ua=8.79799 nmargin_mv=853.616 tail_margin_mv=279.507 pmargin_mv=473.678 kick_40ns_mv=-71.019
=============  =======  ====================================================================================================================

sampler (switch_ron)
====================

=============  =======  ==================================================================================================================
Corner         Verdict  Figures
=============  =======  ==================================================================================================================
tt_1p62v_85c   pass     ronin_max_ohm=338.197 roncf_max_ohm=696.937 ronlong_max_ohm=359.698 ronreset_ohm=264.819 short_leak_na=0.180007
ss_1p62v_85c   pass     ronin_max_ohm=390.39 roncf_max_ohm=795.46 ronlong_max_ohm=411.534 ronreset_ohm=199.91 short_leak_na=0.0788548
ff_1p62v_85c   pass     ronin_max_ohm=296.048 roncf_max_ohm=619.191 ronlong_max_ohm=319.892 ronreset_ohm=348.958 short_leak_na=0.423386
sf_1p62v_85c   pass     ronin_max_ohm=328.544 roncf_max_ohm=725.188 ronlong_max_ohm=351.889 ronreset_ohm=177.49 short_leak_na=0.988253
fs_1p62v_85c   pass     ronin_max_ohm=351.532 roncf_max_ohm=674.905 ronlong_max_ohm=373.247 ronreset_ohm=336.432 short_leak_na=0.0775381
tt_1p98v_m40c  pass     ronin_max_ohm=182.092 roncf_max_ohm=392.114 ronlong_max_ohm=168.959 ronreset_ohm=223.086 short_leak_na=0.000799916
ss_1p98v_m40c  pass     ronin_max_ohm=207.574 roncf_max_ohm=448.994 ronlong_max_ohm=190.009 ronreset_ohm=165.922 short_leak_na=0.000799916
ff_1p98v_m40c  pass     ronin_max_ohm=161.625 roncf_max_ohm=348.4 ronlong_max_ohm=152.612 ronreset_ohm=328.461 short_leak_na=0.000799916
sf_1p98v_m40c  pass     ronin_max_ohm=179.619 roncf_max_ohm=410.475 ronlong_max_ohm=167.105 ronreset_ohm=119.49 short_leak_na=0.000799916
fs_1p98v_m40c  pass     ronin_max_ohm=186.712 roncf_max_ohm=378.301 ronlong_max_ohm=173.599 ronreset_ohm=602.646 short_leak_na=0.000799916
=============  =======  ==================================================================================================================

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
tt_1p62v_85c   pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.319982
ss_1p62v_85c   pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.366856
ff_1p62v_85c   pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.282909
sf_1p62v_85c   pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.333636
fs_1p62v_85c   pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.315682
tt_1p98v_m40c  pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.249198
ss_1p98v_m40c  pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.278274
ff_1p98v_m40c  pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.22794
sf_1p98v_m40c  pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.263434
fs_1p98v_m40c  pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.238451
=============  =======  =============================================================

stage (stage)
=============

=============  =======  ==========================================================================================
Corner         Verdict  Figures
=============  =======  ==========================================================================================
tt_1p62v_85c   figures  residue_error_mv=0.476 settle_error_mv=0.502 power_mw=1.0115 ripple_settle_error_mv=2.507
ss_1p62v_85c   figures  residue_error_mv=0.502 settle_error_mv=0.547 power_mw=1.3115 ripple_settle_error_mv=3.515
ff_1p62v_85c   figures  residue_error_mv=0.521 settle_error_mv=0.541 power_mw=0.87251 ripple_settle_error_mv=1.926
sf_1p62v_85c   figures  residue_error_mv=0.518 settle_error_mv=0.571 power_mw=0.97301 ripple_settle_error_mv=2.902
fs_1p62v_85c   figures  residue_error_mv=0.551 settle_error_mv=0.551 power_mw=1.1828 ripple_settle_error_mv=2.221
tt_1p98v_m40c  figures  residue_error_mv=0.228 settle_error_mv=0.293 power_mw=0.89511 ripple_settle_error_mv=1.978
ss_1p98v_m40c  figures  residue_error_mv=0.217 settle_error_mv=0.284 power_mw=1.1427 ripple_settle_error_mv=2.767
ff_1p98v_m40c  figures  residue_error_mv=0.388 settle_error_mv=0.47 power_mw=0.74328 ripple_settle_error_mv=1.662
sf_1p98v_m40c  figures  residue_error_mv=0.287 settle_error_mv=0.32 power_mw=0.89166 ripple_settle_error_mv=2.392
fs_1p98v_m40c  figures  residue_error_mv=0.248 settle_error_mv=0.299 power_mw=0.90318 ripple_settle_error_mv=1.788
=============  =======  ==========================================================================================

Notes
=====

The stage prints its figures at all ten crossings and meets settling and
function at each: 0.57 mV of settling error at most (sf, 1.62 V, 85 C),
against 1.6 mV, with its gap windows held. With the ripple it misses
settling at every crossing, 1.66 mV to 3.52 mV, as at tt (settling_ripple
in signoff/pending). bias_op, switch_ron, ladder_taps, comparator_timing
and decode_truth pass at every crossing; switch_ron judges the top-plate
reset at the vcmi that the bias cell gives there (design failure 53).

ota_op fails its 80 mV margin at six crossings: the cascodes xm7 and xm8
have 43.2 mV at fs, 48.0 mV at ss and 79.6 mV at tt with 1.62 V and 85 C,
and the upper mirrors xm9 and xm10 77.9 mV to 80.0 mV at tt, ff and sf
with 1.98 V and -40 C. Its static error
stays within 0.52 mV everywhere. The three attempts on the stack margins
are design failure 44, and the item stands in signoff/pending
(crossing_ota_op and stack_margin).

The loop and gain testbenches do not run here. Scratch runs of both on
d97829a with the core extracted at the ten crossings give phase margins
of 61.8 deg to 77.0 deg, and full-swing gains of 66.5 dB to 69.2 dB at the
1.62 V, 85 C crossings (none printed at ss and sf there) and 76.5 dB to
77.4 dB at the 1.98 V, -40 C ones (datasheet section 4; full_swing_gain in
signoff/pending).
