.. Written by measure/crossings.py (make crossings); do not edit by hand.

Popsca crossing runs
====================

Each block's shortest bench was run once, outside CI, at the corners below,
with the CSA core extracted from its layout (capacitance only) and the other
cells on the schematic. Row verdicts are those that `signoff sim` printed for
the specification's and the project's own rows, except rows that the
configuration holds at named corners only. A run that printed no figures or
ended in an error is listed as failed, and a missed row as missed. The runs
were made by `make crossings` on commit 3d2379b with uncommitted changes.

1 Corners
---------

The crossing corners are listed in the following table.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply (V)
     - temperature (C)
     - passives
     - crosses
   * - slow_hot_low
     - ss
     - 1.08
     - 85
     - typ
     - slow transistors, hot, low supply
   * - fast_cold_high
     - ff
     - 1.32
     - -40
     - typ
     - fast transistors, cold, high supply
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - typ
     - fast transistors, hot, low supply
   * - slow_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
     - slow cold transistors, low-value passives
   * - fast_hot_wcs
     - ff
     - 1.32
     - 85
     - wcs
     - fast hot transistors, high-value passives

2 Results
---------

The figures each bench printed, and each row's verdict, are listed by bench.

bias and csa, bench csa_loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- slow_hot_low (ran, run folder build/crossings/runs/csa_loop.slow_hot_low): mf_vg=0.42588, mf_vsg=0.26517, mf_vds=0.029882, in_vsg=0.38895, out_v=0.66116, csa_ua=431.5, rf_static_mohm=29.882, rfb_kohm_reset=1031.2, pm_deg_reset=76.897, ugf_mhz_reset=9.7945, loop_gain_db_reset=76.677, rfb_kohm_armed=19169, pm_deg_armed=72.678, ugf_mhz_armed=18.187, loop_gain_db_armed=73.807, pm_deg=72.678, ugf_mhz=18.187, loop_gain_db=73.807, rf_mohm=19.169, outbase=0.66116, outfirst=0.6582, tlevel=4.5307e-06, tail_mv=2.9572, tauf_us=2.0307
  Row csa_phase_margin: met on the schematic: 72.678 deg (at least 55) at slow_hot_low
  Row tauf: met on the schematic: 2.03071 us (at most 7) at slow_hot_low
- fast_cold_high (ran, run folder build/crossings/runs/csa_loop.fast_cold_high): mf_vg=0.66878, mf_vsg=0.27761, mf_vds=0.01817, in_vsg=0.37361, out_v=0.92822, csa_ua=442.09, rf_static_mohm=18.17, rfb_kohm_reset=449.91, pm_deg_reset=67.879, ugf_mhz_reset=14.498, loop_gain_db_reset=83.197, rfb_kohm_armed=11997, pm_deg_armed=63.477, ugf_mhz_armed=27.088, loop_gain_db_armed=82.753, pm_deg=63.477, ugf_mhz=27.088, loop_gain_db=82.753, rf_mohm=11.997, outbase=0.92823, outfirst=0.92648, tlevel=3.5316e-06, tail_mv=1.7453, tauf_us=1.0316
  Row csa_phase_margin: met on the schematic: 63.477 deg (at least 55) at fast_cold_high
  Row tauf: met on the schematic: 1.03159 us (at most 7) at fast_cold_high
- fast_hot_low (ran, run folder build/crossings/runs/csa_loop.fast_hot_low): mf_vg=0.62113, mf_vsg=0.17074, mf_vds=0.023048, in_vsg=0.28813, out_v=0.76882, csa_ua=426.78, rf_static_mohm=23.048, rfb_kohm_reset=748.7, pm_deg_reset=69.762, ugf_mhz_reset=7.1375, loop_gain_db_reset=57.57, rfb_kohm_armed=16386, pm_deg_armed=72.339, ugf_mhz_armed=12.7, loop_gain_db_armed=48.567, pm_deg=69.762, ugf_mhz=12.7, loop_gain_db=48.567, rf_mohm=16.386, outbase=0.76882, outfirst=0.76644, tlevel=4.054e-06, tail_mv=2.3817, tauf_us=1.554
  Row csa_phase_margin: met on the schematic: 69.7621 deg (at least 55) at fast_hot_low
  Row tauf: met on the schematic: 1.55398 us (at most 7) at fast_hot_low
- slow_cold_bcs (ran, run folder build/crossings/runs/csa_loop.slow_cold_bcs): mf_vg=0.23605, mf_vsg=0.37315, mf_vds=0.021938, in_vsg=0.4708, out_v=0.58726, csa_ua=439.34, rf_static_mohm=21.938, rfb_kohm_reset=741.49, pm_deg_reset=74.539, ugf_mhz_reset=13.649, loop_gain_db_reset=80.731, rfb_kohm_armed=13630, pm_deg_armed=68.213, ugf_mhz_armed=24.875, loop_gain_db_armed=82.681, pm_deg=68.213, ugf_mhz=24.875, loop_gain_db=82.681, rf_mohm=13.63, outbase=0.58726, outfirst=0.58498, tlevel=3.6285e-06, tail_mv=2.2778, tauf_us=1.1285
  Row csa_phase_margin: met on the schematic: 68.2128 deg (at least 55) at slow_cold_bcs
  Row tauf: met on the schematic: 1.1285 us (at most 7) at slow_cold_bcs
- fast_hot_wcs (ran, run folder build/crossings/runs/csa_loop.fast_hot_wcs): mf_vg=0.87111, mf_vsg=0.16134, mf_vds=0.013443, in_vsg=0.28755, out_v=1.019, csa_ua=438.06, rf_static_mohm=13.443, rfb_kohm_reset=653.28, pm_deg_reset=68.245, ugf_mhz_reset=7.3466, loop_gain_db_reset=55.626, rfb_kohm_armed=19925, pm_deg_armed=73.223, ugf_mhz_armed=11.985, loop_gain_db_armed=44.163, pm_deg=68.245, ugf_mhz=11.985, loop_gain_db=44.163, rf_mohm=19.925, outbase=1.019, outfirst=1.0166, tlevel=4.6276e-06, tail_mv=2.417, tauf_us=2.1276
  Row csa_phase_margin: met on the schematic: 68.2454 deg (at least 55) at fast_hot_wcs
  Row tauf: met on the schematic: 2.12757 us (at most 7) at fast_hot_wcs

csa booster, bench csa_boost_loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- slow_hot_low (ran, run folder build/crossings/runs/csa_boost_loop.slow_hot_low): pm_deg=78.757, ugf_mhz=8.9769, loop_gain_db=23.94
  Row csa_boost_phase_margin: met on the schematic: 78.7566 deg (at least 55) at slow_hot_low
- fast_cold_high (ran, run folder build/crossings/runs/csa_boost_loop.fast_cold_high): pm_deg=68.188, ugf_mhz=16.951, loop_gain_db=32.386
  Row csa_boost_phase_margin: met on the schematic: 68.1881 deg (at least 55) at fast_cold_high
- fast_hot_low (ran, run folder build/crossings/runs/csa_boost_loop.fast_hot_low): pm_deg=71.759, ugf_mhz=8.4854, loop_gain_db=29.282
  Row csa_boost_phase_margin: met on the schematic: 71.7589 deg (at least 55) at fast_hot_low
- slow_cold_bcs (ran, run folder build/crossings/runs/csa_boost_loop.slow_cold_bcs): pm_deg=75.215, ugf_mhz=14.625, loop_gain_db=22.88
  Row csa_boost_phase_margin: met on the schematic: 75.2145 deg (at least 55) at slow_cold_bcs
- fast_hot_wcs (ran, run folder build/crossings/runs/csa_boost_loop.fast_hot_wcs): pm_deg=70.995, ugf_mhz=8.1026, loop_gain_db=30.581
  Row csa_boost_phase_margin: met on the schematic: 70.9953 deg (at least 55) at fast_hot_wcs

start-up, bench startup
~~~~~~~~~~~~~~~~~~~~~~~

- slow_hot_low (ran, run folder build/crossings/runs/startup.slow_hot_low): vgfrelease=0.35671, outend=0.66115, outlow=0.65702, outhigh=0.69189, out_dip_mv=4.1276, out_rise_mv=30.738, vgfend=0.42586, shoend=0.34979, vgfearly=0.42588, shoearly=0.34978, vgf_creep_mv=0.0203, sho_creep_mv=0.0086, vgf_settle_us=25.15, sho_settle_us=34.65, settled=1, settle_us=34.65
  Row startup: met on the schematic: 34.6498 us (at most 50) at slow_hot_low
- fast_cold_high (ran, run folder build/crossings/runs/startup.fast_cold_high): vgfrelease=0.61651, outend=0.92823, outlow=0.82233, outhigh=0.95126, out_dip_mv=105.91, out_rise_mv=23.029, vgfend=0.66879, shoend=0.34972, vgfearly=0.66879, shoearly=0.34971, vgf_creep_mv=0.0005, sho_creep_mv=0.013, vgf_settle_us=24.005, sho_settle_us=29.632, settled=1, settle_us=29.632
  Row startup: met on the schematic: 29.6319 us (at most 50) at fast_cold_high
- fast_hot_low (ran, run folder build/crossings/runs/startup.fast_hot_low): vgfrelease=0.55393, outend=0.76883, outlow=0.69612, outhigh=0.79525, out_dip_mv=72.715, out_rise_mv=26.424, vgfend=0.62115, shoend=0.34958, vgfearly=0.62115, shoearly=0.34957, vgf_creep_mv=0.0003, sho_creep_mv=0.0032, vgf_settle_us=25.113, sho_settle_us=33.77, settled=1, settle_us=33.77
  Row startup: met on the schematic: 33.7702 us (at most 50) at fast_hot_low
- slow_cold_bcs (ran, run folder build/crossings/runs/startup.slow_cold_bcs): vgfrelease=0.18504, outend=0.58725, outlow=0.58451, outhigh=0.6087, out_dip_mv=2.7414, out_rise_mv=21.451, vgfend=0.23604, shoend=0.34989, vgfearly=0.23606, shoearly=0.3499, vgf_creep_mv=0.0126, sho_creep_mv=0.0119, vgf_settle_us=30.916, sho_settle_us=34.416, settled=1, settle_us=34.416
  Row startup: met on the schematic: 34.4162 us (at most 50) at slow_cold_bcs
- fast_hot_wcs (ran, run folder build/crossings/runs/startup.fast_hot_wcs): vgfrelease=0.79608, outend=1.019, outlow=0.88739, outhigh=1.0409, out_dip_mv=131.58, out_rise_mv=21.924, vgfend=0.87107, shoend=0.34954, vgfearly=0.87107, shoearly=0.34954, vgf_creep_mv=0.0001, sho_creep_mv=0.0008, vgf_settle_us=26.3, sho_settle_us=29, settled=1, settle_us=29
  Row startup: met on the schematic: 28.9999 us (at most 50) at fast_hot_wcs

shaper, bench shaper_loop
~~~~~~~~~~~~~~~~~~~~~~~~~

- slow_hot_low (ran, run folder build/crossings/runs/shaper_loop.slow_hot_low): ugf=2.9267e+07, phase=-99.071, pm_deg=80.929, ugf_mhz=29.267
  Row shaper_phase_margin: met on the schematic: 80.9292 deg (at least 55) at slow_hot_low
- fast_cold_high (ran, run folder build/crossings/runs/shaper_loop.fast_cold_high): ugf=4.4811e+07, phase=-108.87, pm_deg=71.132, ugf_mhz=44.811
  Row shaper_phase_margin: met on the schematic: 71.1315 deg (at least 55) at fast_cold_high
- fast_hot_low (ran, run folder build/crossings/runs/shaper_loop.fast_hot_low): ugf=3.0456e+07, phase=-105.45, pm_deg=74.549, ugf_mhz=30.456
  Row shaper_phase_margin: met on the schematic: 74.5494 deg (at least 55) at fast_hot_low
- slow_cold_bcs (ran, run folder build/crossings/runs/shaper_loop.slow_cold_bcs): ugf=4.5265e+07, phase=-95.308, pm_deg=84.692, ugf_mhz=45.265
  Row shaper_phase_margin: met on the schematic: 84.6919 deg (at least 55) at slow_cold_bcs
- fast_hot_wcs (ran, run folder build/crossings/runs/shaper_loop.fast_hot_wcs): ugf=3.0671e+07, phase=-110.9, pm_deg=69.097, ugf_mhz=30.671
  Row shaper_phase_margin: met on the schematic: 69.0971 deg (at least 55) at fast_hot_wcs

front end, bench peaking
~~~~~~~~~~~~~~~~~~~~~~~~

- slow_hot_low (ran, run folder build/crossings/runs/peaking.slow_hot_low): tpk=1.4997e-06, shob=0.34975, shop=0.57997, pdob=0.35337, pdop=0.58336, outb=0.66116, out1=0.62401, out2=0.62493, icref=-1.0001e-07, tpeak_ns=499.68, csa_step_ratio=0.94064, hold_mv_per_fc=57.498, shaper_mv_per_fc=57.556
  Row peaking_time: met on the schematic: 499.681 ns (at least 375, at most 625) at slow_hot_low
- fast_cold_high (ran, run folder build/crossings/runs/peaking.fast_cold_high): tpk=1.4453e-06, shob=0.34962, shop=0.58638, pdob=0.35477, pdop=0.59099, outb=0.92822, out1=0.89087, out2=0.8928, icref=-9.9962e-08, tpeak_ns=445.28, csa_step_ratio=0.95844, hold_mv_per_fc=59.054, shaper_mv_per_fc=59.191
  Row peaking_time: met on the schematic: 445.279 ns (at least 375, at most 625) at fast_cold_high
- fast_hot_low (ran, run folder build/crossings/runs/peaking.fast_hot_low): tpk=1.4801e-06, shob=0.34952, shop=0.57662, pdob=0.35346, pdop=0.58056, outb=0.76882, out1=0.73173, out2=0.73317, icref=-1.0001e-07, tpeak_ns=480.08, csa_step_ratio=0.94562, hold_mv_per_fc=56.773, shaper_mv_per_fc=56.775
  Row peaking_time: met on the schematic: 480.077 ns (at least 375, at most 625) at fast_hot_low
- slow_cold_bcs (ran, run folder build/crossings/runs/peaking.slow_cold_bcs): tpk=1.389e-06, shob=0.34982, shop=0.61207, pdob=0.3546, pdop=0.61627, outb=0.58726, out1=0.54645, out2=0.54798, icref=-9.0149e-08, tpeak_ns=389.04, csa_step_ratio=0.93759, hold_mv_per_fc=65.417, shaper_mv_per_fc=65.561
  Row peaking_time: met on the schematic: 389.044 ns (at least 375, at most 625) at slow_cold_bcs
- fast_hot_wcs (ran, run folder build/crossings/runs/peaking.fast_hot_wcs): tpk=1.5628e-06, shob=0.34948, shop=0.55647, pdob=0.35427, pdop=0.56156, outb=1.019, out1=0.98511, out2=0.98625, icref=-1.0982e-07, tpeak_ns=562.84, csa_step_ratio=0.94665, hold_mv_per_fc=51.824, shaper_mv_per_fc=51.746
  Row peaking_time: met on the schematic: 562.842 ns (at least 375, at most 625) at fast_hot_wcs

pdh, bench pdh_loop
~~~~~~~~~~~~~~~~~~~

- slow_hot_low (ran, run folder build/crossings/runs/pdh_loop.slow_hot_low): sho_v_1000na_350mv=0.34978, charger_na_1000na_350mv=969.64, track_offset_mv_1000na_350mv=-13.026, pm_deg_1000na_350mv=63.841, ugf_mhz_1000na_350mv=6.3049, sho_v_1000na_600mv=0.6008, charger_na_1000na_600mv=1067.9, track_offset_mv_1000na_600mv=-15.015, pm_deg_1000na_600mv=65.561, ugf_mhz_1000na_600mv=6.271, sho_v_1000na_850mv=0.85973, charger_na_1000na_850mv=1138.2, track_offset_mv_1000na_850mv=-61.932, pm_deg_1000na_850mv=82.534, ugf_mhz_1000na_850mv=2.3579, sho_v_500na_350mv=0.34978, charger_na_500na_350mv=407.61, track_offset_mv_500na_350mv=-4.653, pm_deg_500na_350mv=61.17, ugf_mhz_500na_350mv=5.8852, sho_v_500na_600mv=0.6008, charger_na_500na_600mv=450.72, track_offset_mv_500na_600mv=-5.6034, pm_deg_500na_600mv=62.898, ugf_mhz_500na_600mv=5.8357, sho_v_500na_850mv=0.85973, charger_na_500na_850mv=484.64, track_offset_mv_500na_850mv=-29.942, pm_deg_500na_850mv=83.844, ugf_mhz_500na_850mv=1.507 and 54 more
  Row pdh_phase_margin: met on the schematic: 60.3143 deg (at least 45) at slow_hot_low
- fast_cold_high (ran, run folder build/crossings/runs/pdh_loop.fast_cold_high): sho_v_1000na_350mv=0.3497, charger_na_1000na_350mv=972.56, track_offset_mv_1000na_350mv=-4.6694, pm_deg_1000na_350mv=54.859, ugf_mhz_1000na_350mv=10.964, sho_v_1000na_600mv=0.5995, charger_na_1000na_600mv=1089.4, track_offset_mv_1000na_600mv=-5.3413, pm_deg_1000na_600mv=54.563, ugf_mhz_1000na_600mv=11.553, sho_v_1000na_850mv=0.84994, charger_na_1000na_850mv=1188, track_offset_mv_1000na_850mv=-6.1791, pm_deg_1000na_850mv=56.716, ugf_mhz_1000na_850mv=11.24, sho_v_500na_350mv=0.3497, charger_na_500na_350mv=407.94, track_offset_mv_500na_350mv=-0.023712, pm_deg_500na_350mv=51.542, ugf_mhz_500na_350mv=10.098, sho_v_500na_600mv=0.5995, charger_na_500na_600mv=458.21, track_offset_mv_500na_600mv=-0.33576, pm_deg_500na_600mv=51.162, ugf_mhz_500na_600mv=10.7, sho_v_500na_850mv=0.84994, charger_na_500na_850mv=500.78, track_offset_mv_500na_850mv=-0.55161, pm_deg_500na_850mv=53.204, ugf_mhz_500na_850mv=10.481 and 54 more
  Row pdh_phase_margin: met on the schematic: 49.7043 deg (at least 45) at fast_cold_high
- fast_hot_low (ran, run folder build/crossings/runs/pdh_loop.fast_hot_low): sho_v_1000na_350mv=0.34957, charger_na_1000na_350mv=1018.5, track_offset_mv_1000na_350mv=-12.094, pm_deg_1000na_350mv=61.558, ugf_mhz_1000na_350mv=7.1297, sho_v_1000na_600mv=0.59966, charger_na_1000na_600mv=1116.3, track_offset_mv_1000na_600mv=-13.511, pm_deg_1000na_600mv=62.51, ugf_mhz_1000na_600mv=7.1882, sho_v_1000na_850mv=0.85497, charger_na_1000na_850mv=1192.2, track_offset_mv_1000na_850mv=-37.572, pm_deg_1000na_850mv=79.829, ugf_mhz_1000na_850mv=3.1916, sho_v_500na_350mv=0.34957, charger_na_500na_350mv=456.27, track_offset_mv_500na_350mv=-4.7277, pm_deg_500na_350mv=59.181, ugf_mhz_500na_350mv=6.6146, sho_v_500na_600mv=0.59966, charger_na_500na_600mv=500.99, track_offset_mv_500na_600mv=-5.416, pm_deg_500na_600mv=60.067, ugf_mhz_500na_600mv=6.709, sho_v_500na_850mv=0.85497, charger_na_500na_850mv=537.55, track_offset_mv_500na_850mv=-15.623, pm_deg_500na_850mv=80.292, ugf_mhz_500na_850mv=2.4052 and 54 more
  Row pdh_phase_margin: met on the schematic: 58.9795 deg (at least 45) at fast_hot_low
- slow_cold_bcs (ran, run folder build/crossings/runs/pdh_loop.slow_cold_bcs): sho_v_1000na_350mv=0.34988, charger_na_1000na_350mv=910.2, track_offset_mv_1000na_350mv=-7.7919, pm_deg_1000na_350mv=60.355, ugf_mhz_1000na_350mv=8.3469, sho_v_1000na_600mv=0.6012, charger_na_1000na_600mv=1025.4, track_offset_mv_1000na_600mv=-9.0974, pm_deg_1000na_600mv=60.911, ugf_mhz_1000na_600mv=8.9419, sho_v_1000na_850mv=0.85844, charger_na_1000na_850mv=1121.1, track_offset_mv_1000na_850mv=-20.803, pm_deg_1000na_850mv=76.157, ugf_mhz_1000na_850mv=4.9217, sho_v_500na_350mv=0.34988, charger_na_500na_350mv=346, track_offset_mv_500na_350mv=-1.0365, pm_deg_500na_350mv=56.576, ugf_mhz_500na_350mv=7.8646, sho_v_500na_600mv=0.6012, charger_na_500na_600mv=392.15, track_offset_mv_500na_600mv=-1.7804, pm_deg_500na_600mv=57.188, ugf_mhz_500na_600mv=8.2737, sho_v_500na_850mv=0.85844, charger_na_500na_850mv=431.69, track_offset_mv_500na_850mv=-5.7543, pm_deg_500na_850mv=74.718, ugf_mhz_500na_850mv=4.5279 and 54 more
  Row pdh_phase_margin: met on the schematic: 54.8646 deg (at least 45) at slow_cold_bcs
- fast_hot_wcs (ran, run folder build/crossings/runs/pdh_loop.fast_hot_wcs): sho_v_1000na_350mv=0.34953, charger_na_1000na_350mv=1021.4, track_offset_mv_1000na_350mv=-9.7996, pm_deg_1000na_350mv=61.175, ugf_mhz_1000na_350mv=7.269, sho_v_1000na_600mv=0.59926, charger_na_1000na_600mv=1119.2, track_offset_mv_1000na_600mv=-10.804, pm_deg_1000na_600mv=61.468, ugf_mhz_1000na_600mv=7.4783, sho_v_1000na_850mv=0.84953, charger_na_1000na_850mv=1200.4, track_offset_mv_1000na_850mv=-11.991, pm_deg_1000na_850mv=62.866, ugf_mhz_1000na_850mv=7.3249, sho_v_500na_350mv=0.34953, charger_na_500na_350mv=457.47, track_offset_mv_500na_350mv=-3.1465, pm_deg_500na_350mv=58.728, ugf_mhz_500na_350mv=6.7158, sho_v_500na_600mv=0.59926, charger_na_500na_600mv=502.16, track_offset_mv_500na_600mv=-3.6452, pm_deg_500na_600mv=59.028, ugf_mhz_500na_600mv=6.9325, sho_v_500na_850mv=0.84953, charger_na_500na_850mv=539.38, track_offset_mv_500na_850mv=-4.1292, pm_deg_500na_850mv=60.375, ugf_mhz_500na_850mv=6.8329 and 54 more
  Row pdh_phase_margin: met on the schematic: 58.5189 deg (at least 45) at fast_hot_wcs

pdh, bench pdh_hold
~~~~~~~~~~~~~~~~~~~

- slow_hot_low (ran, run folder build/crossings/runs/pdh_hold.slow_hot_low): shopk1=0.37809, pdoh1=0.38216, pdoe1=0.38214, hold_error_mv_1=4.0662, droop_mv_1=0.0199, shopk2=0.58097, pdoh2=0.583, pdoe2=0.58272, hold_error_mv_2=2.0304, droop_mv_2=0.2791, shopk3=0.78841, pdoh3=0.79092, pdoe3=0.79045, hold_error_mv_3=2.5128, droop_mv_3=0.4736
- fast_cold_high (ran, run folder build/crossings/runs/pdh_hold.fast_cold_high): shopk1=0.37802, pdoh1=0.38253, pdoe1=0.38262, hold_error_mv_1=4.5121, droop_mv_1=-0.086, shopk2=0.5875, pdoh2=0.5903, pdoe2=0.59024, hold_error_mv_2=2.8026, droop_mv_2=0.0579, shopk3=0.80867, pdoh3=0.81112, pdoe3=0.8108, hold_error_mv_3=2.4535, droop_mv_3=0.3252
- fast_hot_low (ran, run folder build/crossings/runs/pdh_hold.fast_hot_low): shopk1=0.37722, pdoh1=0.3833, pdoe1=0.38361, hold_error_mv_1=6.0793, droop_mv_1=-0.3171, shopk2=0.57764, pdoh2=0.58017, pdoe2=0.58025, hold_error_mv_2=2.5304, droop_mv_2=-0.0797, shopk3=0.78579, pdoh3=0.78882, pdoe3=0.78868, hold_error_mv_3=3.0307, droop_mv_3=0.1384
- slow_cold_bcs (ran, run folder build/crossings/runs/pdh_hold.slow_cold_bcs): shopk1=0.38172, pdoh1=0.38578, pdoe1=0.38584, hold_error_mv_1=4.0562, droop_mv_1=-0.0607, shopk2=0.6133, pdoh2=0.61594, pdoe2=0.61583, hold_error_mv_2=2.6428, droop_mv_2=0.1183, shopk3=0.8515, pdoh3=0.85454, pdoe3=0.85429, hold_error_mv_3=3.0391, droop_mv_3=0.25
- fast_hot_wcs (ran, run folder build/crossings/runs/pdh_hold.fast_hot_wcs): shopk1=0.37468, pdoh1=0.38214, pdoe1=0.3824, hold_error_mv_1=7.46, droop_mv_1=-0.265, shopk2=0.55731, pdoh2=0.56139, pdoe2=0.56126, hold_error_mv_2=4.0816, droop_mv_2=0.1326, shopk3=0.7483, pdoh3=0.7515, pdoe3=0.75122, hold_error_mv_3=3.1954, droop_mv_3=0.2734

inject, bench inject
~~~~~~~~~~~~~~~~~~~~

- slow_hot_low (ran, run folder build/crossings/runs/inject.slow_hot_low): refb=0.34974, refp=0.57954, injb=0.34989, injp=0.57967, tpb=0.60034, tpp=0.6397, charge_fc=3.9997, charge_error_pct=-0.0063969, plate_step_mv=39.353
  Row inject_charge: met on the schematic: 3.99974 fC (at least 3.92, at most 4.08) at slow_hot_low
- fast_cold_high (ran, run folder build/crossings/runs/inject.fast_cold_high): refb=0.34962, refp=0.58683, injb=0.34981, injp=0.58805, tpb=0.60021, tpp=0.64001, charge_fc=4.0173, charge_error_pct=0.43324, plate_step_mv=39.793
  Row inject_charge: met on the schematic: 4.01733 fC (at least 3.92, at most 4.08) at fast_cold_high
- fast_hot_low (ran, run folder build/crossings/runs/inject.fast_hot_low): refb=0.34952, refp=0.57704, injb=0.34967, injp=0.57666, tpb=0.60035, tpp=0.63978, charge_fc=3.9907, charge_error_pct=-0.23203, plate_step_mv=39.436
  Row inject_charge: met on the schematic: 3.99072 fC (at least 3.92, at most 4.08) at fast_hot_low
- slow_cold_bcs (ran, run folder build/crossings/runs/inject.slow_cold_bcs): refb=0.34984, refp=0.61257, injb=0.34994, injp=0.61123, tpb=0.60031, tpp=0.64393, charge_fc=3.9782, charge_error_pct=-0.54612, plate_step_mv=43.62
  Row inject_charge: met on the schematic: 3.97816 fC (at least 3.92, at most 4.08) at slow_cold_bcs
- fast_hot_wcs (ran, run folder build/crossings/runs/inject.fast_hot_wcs): refb=0.34948, refp=0.55686, injb=0.3498, injp=0.55903, tpb=0.60026, tpp=0.6366, charge_fc=4.0359, charge_error_pct=0.8978, plate_step_mv=36.343
  Row inject_charge: met on the schematic: 4.03591 fC (at least 3.92, at most 4.08) at fast_hot_wcs

ramp, bench ramp
~~~~~~~~~~~~~~~~

- slow_hot_low (ran, run folder build/crossings/runs/ramp.slow_hot_low): ta=1.3033e-06..1.4914e-06, tb=2.8569e-06..3.9916e-06, istart=1.102e-06, iarm=-8.2305e-06, tc=1.8454e-06, td=3.0334e-06, te=3.5111e-06, slope_v_us=0.21055, slope_trim0_v_us=0.15998, slope_trim31_v_us=0.25746, trim0_pct=75.982, trim31_pct=122.28, i_trim16_ua=1.102, slope_droop_pct=0.90045, linear_top_v=0.86691, iq_ua=8.2305
- fast_cold_high (ran, run folder build/crossings/runs/ramp.fast_cold_high): ta=1.2715e-06..1.4447e-06, tb=2.6524e-06..3.6906e-06, istart=1.2277e-06, iarm=-8.5849e-06, tc=1.7587e-06, td=2.8213e-06, te=3.2456e-06, slope_v_us=0.23553, slope_trim0_v_us=0.1781, slope_trim31_v_us=0.28966, trim0_pct=75.619, trim31_pct=122.99, i_trim16_ua=1.2277, slope_droop_pct=0.169, linear_top_v=1.1619, iq_ua=8.5849
- fast_hot_low (ran, run folder build/crossings/runs/ramp.fast_hot_low): ta=1.2864e-06..1.4556e-06, tb=2.7507e-06..3.778e-06, istart=1.1822e-06, iarm=-8.4356e-06, tc=1.789e-06, td=2.899e-06, te=3.346e-06, slope_v_us=0.22541, slope_trim0_v_us=0.17224, slope_trim31_v_us=0.27317, trim0_pct=76.41, trim31_pct=121.19, i_trim16_ua=1.1822, slope_droop_pct=1.2398, linear_top_v=0.85398, iq_ua=8.4356
- slow_cold_bcs (ran, run folder build/crossings/runs/ramp.slow_cold_bcs): ta=1.2789e-06..1.4525e-06, tb=2.709e-06..3.7575e-06, istart=1.0797e-06, iarm=-8.1623e-06, tc=1.779e-06, td=2.8733e-06, te=3.312e-06, slope_v_us=0.22857, slope_trim0_v_us=0.17353, slope_trim31_v_us=0.2797, trim0_pct=75.921, trim31_pct=122.37, i_trim16_ua=1.0797, slope_droop_pct=0.46028, linear_top_v=0.92678, iq_ua=8.1623
- fast_hot_wcs (ran, run folder build/crossings/runs/ramp.fast_hot_wcs): ta=1.3018e-06..1.4791e-06, tb=2.836e-06..3.9073e-06, istart=1.236e-06, iarm=-8.5942e-06, tc=1.8282e-06, td=2.99e-06, te=3.4551e-06, slope_v_us=0.21542, slope_trim0_v_us=0.16473, slope_trim31_v_us=0.26073, trim0_pct=76.47, trim31_pct=121.03, i_trim16_ua=1.236, slope_droop_pct=0.55756, linear_top_v=1.0856, iq_ua=8.5942

comparator, bench comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- slow_hot_low (ran, run folder build/crossings/runs/comparator.slow_hot_low): tx1=5.2737e-07, tx2=5.2737e-07, tx3=5.2735e-07, tc1=5.4402e-07, tc2=5.4081e-07, tc3=5.2356e-07, delay_ns_035=16.655, delay_ns_060=13.45, delay_ns_085=-3.7926, delay_ns=16.655, delay_spread_ns=20.447, comp_edges=3, ivdd=-0.0001039, iq_ua=34.633
- fast_cold_high (ran, run folder build/crossings/runs/comparator.fast_cold_high): tx1=5.2738e-07, tx2=5.2738e-07, tx3=5.2738e-07, tc1=5.4257e-07, tc2=5.4178e-07, tc3=5.4199e-07, delay_ns_035=15.194, delay_ns_060=14.406, delay_ns_085=14.611, delay_ns=15.194, delay_spread_ns=0.7879, comp_edges=3, ivdd=-0.00011842, iq_ua=39.472
- fast_hot_low (ran, run folder build/crossings/runs/comparator.fast_hot_low): tx1=5.2737e-07, tx2=5.2737e-07, tx3=5.2736e-07, tc1=5.3523e-07, tc2=5.3395e-07, tc3=5.2425e-07, delay_ns_035=7.86, delay_ns_060=6.5784, delay_ns_085=-3.1158, delay_ns=7.86, delay_spread_ns=10.976, comp_edges=3, ivdd=-0.00011674, iq_ua=38.914
- slow_cold_bcs (ran, run folder build/crossings/runs/comparator.slow_cold_bcs): tx1=5.2737e-07, tx2=5.2737e-07, tx3=5.2734e-07, tc1=5.5678e-07, tc2=5.5105e-07, tc3=5.6371e-07, delay_ns_035=29.416, delay_ns_060=23.683, delay_ns_085=36.37, delay_ns=36.37, delay_spread_ns=12.686, comp_edges=3, ivdd=-8.8868e-05, iq_ua=29.622
- fast_hot_wcs (ran, run folder build/crossings/runs/comparator.fast_hot_wcs): tx1=5.2737e-07, tx2=5.2737e-07, tx3=5.2737e-07, tc1=5.3553e-07, tc2=5.3448e-07, tc3=5.3383e-07, delay_ns_035=8.1574, delay_ns_060=7.1129, delay_ns_085=6.4553, delay_ns=8.1574, delay_spread_ns=1.7021, comp_edges=3, ivdd=-0.00012719, iq_ua=42.398

