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
crossings`` on 29be51a, whose cells and testbenches are those of 3e85a67,
grouped by block by scripts/crossings_table.py,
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

.. make crossings on 29be51a, schematic

ota_core (ota_op)
=================

=============  =======  ====================================================
Corner         Verdict  Figures
=============  =======  ====================================================
tt_1p62v_85c   fail     worst_vds_margin_mv=79.5993 static_error_mv=0.371942
ss_1p62v_85c   fail     worst_vds_margin_mv=47.9855 static_error_mv=0.398786
ff_1p62v_85c   pass     worst_vds_margin_mv=89.2313 static_error_mv=0.366222
sf_1p62v_85c   pass     worst_vds_margin_mv=81.7419 static_error_mv=0.362531
fs_1p62v_85c   fail     worst_vds_margin_mv=43.2162 static_error_mv=0.409069
tt_1p98v_m40c  fail     worst_vds_margin_mv=79.9773 static_error_mv=0.209487
ss_1p98v_m40c  pass     worst_vds_margin_mv=83.481 static_error_mv=0.202292
ff_1p98v_m40c  fail     worst_vds_margin_mv=78.9379 static_error_mv=0.218565
sf_1p98v_m40c  fail     worst_vds_margin_mv=77.8993 static_error_mv=0.203486
fs_1p98v_m40c  pass     worst_vds_margin_mv=82.3707 static_error_mv=0.218638
=============  =======  ====================================================

bias (bias_op)
==============

=============  =======  ================================================================================================================================================================
Corner         Verdict  Figures
=============  =======  ================================================================================================================================================================
tt_1p62v_85c   pass     pload_ua=12.5583 nload_ua=11.7976 nmargin_mv=585.981 tail_margin_mv=343.212 pmargin_mv=335.02 buffer_margin_mv=306.934 kick_40ns_mv=-0.0682 kick_tail_mv=0.0682
ss_1p62v_85c   pass     pload_ua=16.5006 nload_ua=15.3077 nmargin_mv=556.036 tail_margin_mv=354.157 pmargin_mv=267.061 buffer_margin_mv=221.167 kick_40ns_mv=-0.1036 kick_tail_mv=0.1036
ff_1p62v_85c   pass     pload_ua=10.718 nload_ua=10.153 nmargin_mv=602.689 tail_margin_mv=359.259 pmargin_mv=395.41 buffer_margin_mv=335.993 kick_40ns_mv=-0.0656 kick_tail_mv=0.0656
sf_1p62v_85c   pass     pload_ua=12.0979 nload_ua=11.3343 nmargin_mv=589.814 tail_margin_mv=332.427 pmargin_mv=281.072 buffer_margin_mv=304.54 kick_40ns_mv=-0.071 kick_tail_mv=0.071
fs_1p62v_85c   pass     pload_ua=14.8326 nload_ua=13.804 nmargin_mv=570.452 tail_margin_mv=402.867 pmargin_mv=367.423 buffer_margin_mv=148.626 kick_40ns_mv=-0.0541 kick_tail_mv=0.0541
tt_1p98v_m40c  pass     pload_ua=8.95201 nload_ua=8.65703 nmargin_mv=854.506 tail_margin_mv=281.201 pmargin_mv=408.969 buffer_margin_mv=253.652 kick_40ns_mv=-0.0248 kick_tail_mv=0.0248
ss_1p98v_m40c  pass     pload_ua=11.6088 nload_ua=11.0761 nmargin_mv=837.311 tail_margin_mv=291.223 pmargin_mv=343.684 buffer_margin_mv=277.01 kick_40ns_mv=-0.0214 kick_tail_mv=0.0214
ff_1p98v_m40c  pass     pload_ua=7.3109 nload_ua=7.1778 nmargin_mv=866.506 tail_margin_mv=278.655 pmargin_mv=472.547 buffer_margin_mv=238.69 kick_40ns_mv=-0.024 kick_tail_mv=0.024
sf_1p98v_m40c  pass     pload_ua=8.95448 nload_ua=8.5596 nmargin_mv=854.998 tail_margin_mv=281.362 pmargin_mv=341.156 buffer_margin_mv=262.542 kick_40ns_mv=-0.0194 kick_tail_mv=0.0194
fs_1p98v_m40c  pass     pload_ua=8.94894 nload_ua=8.79799 nmargin_mv=853.616 tail_margin_mv=278.504 pmargin_mv=473.678 buffer_margin_mv=243.156 kick_40ns_mv=-0.032 kick_tail_mv=0.032
=============  =======  ================================================================================================================================================================

sampler (switch_ron)
====================

=============  =======  ============================================================================================================================================
Corner         Verdict  Figures
=============  =======  ============================================================================================================================================
tt_1p62v_85c   pass     ronin_max_ohm=338.197 roncf_max_ohm=696.937 ronlong_max_ohm=359.698 ronreset_ohm=687.819 short_leak_na=0.180007 reset_leak_na=0.000527516
ss_1p62v_85c   pass     ronin_max_ohm=390.39 roncf_max_ohm=795.46 ronlong_max_ohm=411.534 ronreset_ohm=638.489 short_leak_na=0.0788548 reset_leak_na=0.0370414
ff_1p62v_85c   pass     ronin_max_ohm=296.048 roncf_max_ohm=619.191 ronlong_max_ohm=319.892 ronreset_ohm=712.113 short_leak_na=0.423386 reset_leak_na=0.00110976
sf_1p62v_85c   pass     ronin_max_ohm=328.544 roncf_max_ohm=725.188 ronlong_max_ohm=351.889 ronreset_ohm=583.148 short_leak_na=0.988253 reset_leak_na=0.0999867
fs_1p62v_85c   pass     ronin_max_ohm=351.532 roncf_max_ohm=674.905 ronlong_max_ohm=373.247 ronreset_ohm=763.454 short_leak_na=0.0775381 reset_leak_na=0.00103319
tt_1p98v_m40c  pass     ronin_max_ohm=182.092 roncf_max_ohm=392.114 ronlong_max_ohm=168.959 ronreset_ohm=436.988 short_leak_na=0.000799916 reset_leak_na=0.00086868
ss_1p98v_m40c  pass     ronin_max_ohm=207.574 roncf_max_ohm=448.994 ronlong_max_ohm=190.009 ronreset_ohm=406.481 short_leak_na=0.000799916 reset_leak_na=0.000738534
ff_1p98v_m40c  pass     ronin_max_ohm=161.625 roncf_max_ohm=348.4 ronlong_max_ohm=152.612 ronreset_ohm=468.845 short_leak_na=0.000799916 reset_leak_na=0.000981465
sf_1p98v_m40c  pass     ronin_max_ohm=179.619 roncf_max_ohm=410.475 ronlong_max_ohm=167.105 ronreset_ohm=353.694 short_leak_na=0.000799916 reset_leak_na=0.000739797
fs_1p98v_m40c  pass     ronin_max_ohm=186.712 roncf_max_ohm=378.301 ronlong_max_ohm=173.599 ronreset_ohm=581.904 short_leak_na=0.000799916 reset_leak_na=0.00099791
=============  =======  ============================================================================================================================================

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
tt_1p62v_85c   pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.379624
ss_1p62v_85c   pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.430875
ff_1p62v_85c   pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.339173
sf_1p62v_85c   pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.392904
fs_1p62v_85c   pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.369886
tt_1p98v_m40c  pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.289889
ss_1p98v_m40c  pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.320073
ff_1p98v_m40c  pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.267197
sf_1p98v_m40c  pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.302672
fs_1p98v_m40c  pass     wrong_outputs=0 positions_on_max=1 slowest_select_ns=0.280492
=============  =======  =============================================================

stage (stage)
=============

=============  =======  ==========================================================================================
Corner         Verdict  Figures
=============  =======  ==========================================================================================
tt_1p62v_85c   figures  residue_error_mv=0.48 settle_error_mv=0.491 power_mw=1.1341 ripple_settle_error_mv=1.373
ss_1p62v_85c   figures  residue_error_mv=0.539 settle_error_mv=0.549 power_mw=1.4668 ripple_settle_error_mv=1.988
ff_1p62v_85c   figures  residue_error_mv=0.456 settle_error_mv=0.461 power_mw=0.97897 ripple_settle_error_mv=1.296
sf_1p62v_85c   figures  residue_error_mv=0.506 settle_error_mv=0.522 power_mw=1.092 ripple_settle_error_mv=1.187
fs_1p62v_85c   figures  residue_error_mv=0.538 settle_error_mv=0.539 power_mw=1.3228 ripple_settle_error_mv=2.269
tt_1p98v_m40c  figures  residue_error_mv=0.232 settle_error_mv=0.275 power_mw=1.0038 ripple_settle_error_mv=0.613
ss_1p98v_m40c  figures  residue_error_mv=0.229 settle_error_mv=0.282 power_mw=1.2811 ripple_settle_error_mv=0.66
ff_1p98v_m40c  figures  residue_error_mv=0.272 settle_error_mv=0.324 power_mw=0.83363 ripple_settle_error_mv=0.541
sf_1p98v_m40c  figures  residue_error_mv=0.25 settle_error_mv=0.285 power_mw=1.002 ripple_settle_error_mv=0.899
fs_1p98v_m40c  figures  residue_error_mv=0.255 settle_error_mv=0.291 power_mw=1.0069 ripple_settle_error_mv=0.476
=============  =======  ==========================================================================================

Notes
=====

The stage prints its figures at all ten crossings and meets settling and
function at each: 0.549 mV of settling error at most (ss, 1.62 V, 85 C),
against 1.6 mV, with its gap windows held. Its ripple run gives 0.476 mV
to 2.269 mV there, above 1.6 mV at ss and fs with 1.62 V and 85 C (1.988 mV
and 2.269 mV), where the nfet and pfet of the reference positions no
longer show the same resistance (design failure 60). The specification
holds the ripple row at typical, where it is met with 0.606 mV
(datasheet section 4), so these runs judge nothing.

bias_op, switch_ron, ladder_taps, comparator_timing and decode_truth pass
at every crossing. switch_ron judges the top-plate reset at the vcmi that
the bias cell gives there and its off-leakage, and bias_op the recovery
of vcmi from a reset kick (design failures 11, 53 and 56). decode_truth's
slowest select is 0.43 ns (ss, 1.62 V, 85 C) with the wider reference
pfets.

ota_op fails its 80 mV margin at six crossings: the cascodes xm7 and xm8
have 43.2 mV at fs, 48.0 mV at ss and 79.6 mV at tt with 1.62 V and 85 C,
and the upper mirrors xm9 and xm10 77.9 mV to 80.0 mV at tt, ff and sf
with 1.98 V and -40 C. Its static error stays within 0.41 mV everywhere.
The attempts on the stack margins are design failure 44, and the item
stands in signoff/pending (crossing_ota_op and stack_margin).

The loop and gain testbenches do not run here. Scratch runs of both on
612bca5 with the core extracted at the ten crossings give phase margins
of 61.9 deg to 73.1 deg, the lower mirror's pair 3.14 to 5.42 times the
crossover, beta 0.4014 to 0.4273, and full-swing gains of 66.2 dB to
68.9 dB at the 1.62 V, 85 C crossings and 76.4 dB to 77.2 dB at the
1.98 V, -40 C ones (datasheet section 4; full_swing_gain in
signoff/pending).
