.. Written by measure/crossings.py (make crossings); do not edit by hand.

Popsca crossing runs
====================

Each block's shortest bench was run once, outside CI, at the corners below,
with the CSA core extracted from its layout (capacitance only) and the other
cells on the schematic. Row verdicts are those that `signoff sim` printed for
the specification's and the project's own rows, except rows that the
configuration holds at named corners only. A run that printed no figures or
ended in an error is listed as failed, and a missed row as missed. The runs
were made by `make crossings` on commit a1a255b.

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

- slow_hot_low (ran, run folder build/crossings/runs/csa_loop.slow_hot_low): mf_vg=0.42588, mf_vsg=0.26517, mf_vds=0.029882, in_vsg=0.38895, out_v=0.66116, csa_ua=431.5, rf_static_mohm=29.882, rfb_kohm_reset=1031.2, pm_deg_reset=76.897, ugf_mhz_reset=9.7945, loop_gain_db_reset=76.677, rfb_kohm_armed=19169, pm_deg_armed=72.678, ugf_mhz_armed=18.187, loop_gain_db_armed=73.807, pm_deg=72.678, ugf_mhz=18.187, loop_gain_db=73.807, rf_mohm=19.169, outbase=0.66116, outfirst=0.6582, tlevel=4.5291e-06, tail_mv=2.9571, tauf_us=2.029
  Row csa_phase_margin: met on the schematic: 72.678 deg (at least 55) at slow_hot_low
  Row tauf: met on the schematic: 2.02905 us (at most 7) at slow_hot_low
- fast_cold_high (ran, run folder build/crossings/runs/csa_loop.fast_cold_high): mf_vg=0.66878, mf_vsg=0.27761, mf_vds=0.01817, in_vsg=0.37361, out_v=0.92822, csa_ua=442.09, rf_static_mohm=18.17, rfb_kohm_reset=449.91, pm_deg_reset=67.879, ugf_mhz_reset=14.498, loop_gain_db_reset=83.197, rfb_kohm_armed=11997, pm_deg_armed=63.477, ugf_mhz_armed=27.088, loop_gain_db_armed=82.753, pm_deg=63.477, ugf_mhz=27.088, loop_gain_db=82.753, rf_mohm=11.997, outbase=0.92823, outfirst=0.92648, tlevel=3.529e-06, tail_mv=1.7441, tauf_us=1.029
  Row csa_phase_margin: met on the schematic: 63.477 deg (at least 55) at fast_cold_high
  Row tauf: met on the schematic: 1.02903 us (at most 7) at fast_cold_high
- fast_hot_low (ran, run folder build/crossings/runs/csa_loop.fast_hot_low): mf_vg=0.62113, mf_vsg=0.17073, mf_vds=0.023048, in_vsg=0.28813, out_v=0.76882, csa_ua=426.78, rf_static_mohm=23.048, rfb_kohm_reset=748.7, pm_deg_reset=69.762, ugf_mhz_reset=7.1375, loop_gain_db_reset=57.57, rfb_kohm_armed=16386, pm_deg_armed=72.339, ugf_mhz_armed=12.7, loop_gain_db_armed=48.567, pm_deg=69.762, ugf_mhz=12.7, loop_gain_db=48.567, rf_mohm=16.386, outbase=0.76882, outfirst=0.76644, tlevel=4.0513e-06, tail_mv=2.3805, tauf_us=1.5513
  Row csa_phase_margin: met on the schematic: 69.7621 deg (at least 55) at fast_hot_low
  Row tauf: met on the schematic: 1.55129 us (at most 7) at fast_hot_low
- slow_cold_bcs (ran, run folder build/crossings/runs/csa_loop.slow_cold_bcs): mf_vg=0.23605, mf_vsg=0.37315, mf_vds=0.021938, in_vsg=0.4708, out_v=0.58726, csa_ua=439.34, rf_static_mohm=21.938, rfb_kohm_reset=741.49, pm_deg_reset=74.539, ugf_mhz_reset=13.649, loop_gain_db_reset=80.731, rfb_kohm_armed=13630, pm_deg_armed=68.213, ugf_mhz_armed=24.875, loop_gain_db_armed=82.681, pm_deg=68.213, ugf_mhz=24.875, loop_gain_db=82.681, rf_mohm=13.63, outbase=0.58726, outfirst=0.58498, tlevel=3.625e-06, tail_mv=2.2749, tauf_us=1.125
  Row csa_phase_margin: met on the schematic: 68.2128 deg (at least 55) at slow_cold_bcs
  Row tauf: met on the schematic: 1.12496 us (at most 7) at slow_cold_bcs
- fast_hot_wcs (ran, run folder build/crossings/runs/csa_loop.fast_hot_wcs): mf_vg=0.87111, mf_vsg=0.16134, mf_vds=0.013442, in_vsg=0.28755, out_v=1.019, csa_ua=438.06, rf_static_mohm=13.442, rfb_kohm_reset=653.28, pm_deg_reset=68.245, ugf_mhz_reset=7.3466, loop_gain_db_reset=55.626, rfb_kohm_armed=19925, pm_deg_armed=73.223, ugf_mhz_armed=11.985, loop_gain_db_armed=44.163, pm_deg=68.245, ugf_mhz=11.985, loop_gain_db=44.163, rf_mohm=19.925, outbase=1.019, outfirst=1.0166, tlevel=4.6298e-06, tail_mv=2.414, tauf_us=2.1298
  Row csa_phase_margin: met on the schematic: 68.2454 deg (at least 55) at fast_hot_wcs
  Row tauf: met on the schematic: 2.12981 us (at most 7) at fast_hot_wcs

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

- slow_hot_low (ran, run folder build/crossings/runs/startup.slow_hot_low): vgfrelease=0.35671, outend=0.66115, outlow=0.65702, outhigh=0.69189, out_dip_mv=4.1302, out_rise_mv=30.735, vgfend=0.42586, shoend=0.34978, vgfearly=0.42588, shoearly=0.34978, vgf_creep_mv=0.0205, sho_creep_mv=0, vgf_settle_us=25.145, sho_settle_us=34.645, settled=1, settle_us=34.645
  Row startup: met on the schematic: 34.6452 us (at most 50) at slow_hot_low
- fast_cold_high (ran, run folder build/crossings/runs/startup.fast_cold_high): vgfrelease=0.61651, outend=0.92823, outlow=0.82232, outhigh=0.95126, out_dip_mv=105.91, out_rise_mv=23.028, vgfend=0.66879, shoend=0.34972, vgfearly=0.66879, shoearly=0.34971, vgf_creep_mv=0.0006, sho_creep_mv=0.0118, vgf_settle_us=24.004, sho_settle_us=29.644, settled=1, settle_us=29.644
  Row startup: met on the schematic: 29.6437 us (at most 50) at fast_cold_high
- fast_hot_low (ran, run folder build/crossings/runs/startup.fast_hot_low): vgfrelease=0.55393, outend=0.76884, outlow=0.69612, outhigh=0.79525, out_dip_mv=72.72, out_rise_mv=26.419, vgfend=0.62115, shoend=0.34958, vgfearly=0.62115, shoearly=0.34958, vgf_creep_mv=0.0004, sho_creep_mv=0.0012, vgf_settle_us=25.107, sho_settle_us=33.764, settled=1, settle_us=33.764
  Row startup: met on the schematic: 33.7644 us (at most 50) at fast_hot_low
- slow_cold_bcs (ran, run folder build/crossings/runs/startup.slow_cold_bcs): vgfrelease=0.18504, outend=0.58725, outlow=0.58451, outhigh=0.6087, out_dip_mv=2.7446, out_rise_mv=21.45, vgfend=0.23605, shoend=0.34989, vgfearly=0.23605, shoearly=0.34989, vgf_creep_mv=0.0085, sho_creep_mv=0.0022, vgf_settle_us=30.814, sho_settle_us=34.315, settled=1, settle_us=34.315
  Row startup: met on the schematic: 34.3145 us (at most 50) at slow_cold_bcs
- fast_hot_wcs (ran, run folder build/crossings/runs/startup.fast_hot_wcs): vgfrelease=0.79608, outend=1.019, outlow=0.88739, outhigh=1.0409, out_dip_mv=131.58, out_rise_mv=21.925, vgfend=0.87107, shoend=0.34954, vgfearly=0.87107, shoearly=0.34954, vgf_creep_mv=0.0003, sho_creep_mv=0, vgf_settle_us=26.294, sho_settle_us=28.986, settled=1, settle_us=28.986
  Row startup: met on the schematic: 28.9861 us (at most 50) at fast_hot_wcs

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

- slow_hot_low (ran, run folder build/crossings/runs/peaking.slow_hot_low): tpk=1.4997e-06, shob=0.34974, shop=0.57997, pdob=0.35336, pdop=0.58335, outb=0.66116, out1=0.62401, out2=0.62493, icref=-1.0001e-07, tpeak_ns=499.68, csa_step_ratio=0.94064, hold_mv_per_fc=57.498, shaper_mv_per_fc=57.557
  Row peaking_time: met on the schematic: 499.677 ns (at least 375, at most 625) at slow_hot_low
- fast_cold_high (ran, run folder build/crossings/runs/peaking.fast_cold_high): tpk=1.4453e-06, shob=0.34962, shop=0.58639, pdob=0.35478, pdop=0.59099, outb=0.92822, out1=0.89087, out2=0.8928, icref=-9.9962e-08, tpeak_ns=445.27, csa_step_ratio=0.95843, hold_mv_per_fc=59.054, shaper_mv_per_fc=59.191
  Row peaking_time: met on the schematic: 445.271 ns (at least 375, at most 625) at fast_cold_high
- fast_hot_low (ran, run folder build/crossings/runs/peaking.fast_hot_low): tpk=1.4801e-06, shob=0.34952, shop=0.57662, pdob=0.35346, pdop=0.58056, outb=0.76882, out1=0.73173, out2=0.73317, icref=-1.0001e-07, tpeak_ns=480.07, csa_step_ratio=0.9456, hold_mv_per_fc=56.773, shaper_mv_per_fc=56.774
  Row peaking_time: met on the schematic: 480.067 ns (at least 375, at most 625) at fast_hot_low
- slow_cold_bcs (ran, run folder build/crossings/runs/peaking.slow_cold_bcs): tpk=1.389e-06, shob=0.34984, shop=0.61208, pdob=0.35461, pdop=0.61628, outb=0.58726, out1=0.54645, out2=0.54798, icref=-9.0149e-08, tpeak_ns=389.03, csa_step_ratio=0.93759, hold_mv_per_fc=65.416, shaper_mv_per_fc=65.56
  Row peaking_time: met on the schematic: 389.027 ns (at least 375, at most 625) at slow_cold_bcs
- fast_hot_wcs (ran, run folder build/crossings/runs/peaking.fast_hot_wcs): tpk=1.5629e-06, shob=0.34948, shop=0.55647, pdob=0.35426, pdop=0.56157, outb=1.019, out1=0.98511, out2=0.98625, icref=-1.0982e-07, tpeak_ns=562.85, csa_step_ratio=0.94663, hold_mv_per_fc=51.826, shaper_mv_per_fc=51.748
  Row peaking_time: met on the schematic: 562.852 ns (at least 375, at most 625) at fast_hot_wcs

pdh, bench pdh_loop
~~~~~~~~~~~~~~~~~~~

- slow_hot_low (ran, run folder build/crossings/runs/pdh_loop.slow_hot_low): sho_v_1000na_350mv=0.34978, charger_na_1000na_350mv=969.64, track_offset_mv_1000na_350mv=-13.026, pm_deg_1000na_350mv=63.841, ugf_mhz_1000na_350mv=6.3049, sho_v_1000na_600mv=0.6008, charger_na_1000na_600mv=1067.9, track_offset_mv_1000na_600mv=-15.015, pm_deg_1000na_600mv=65.561, ugf_mhz_1000na_600mv=6.271, sho_v_1000na_850mv=0.85973, charger_na_1000na_850mv=1138.2, track_offset_mv_1000na_850mv=-61.932, pm_deg_1000na_850mv=82.534, ugf_mhz_1000na_850mv=2.3579, sho_v_500na_350mv=0.34978, charger_na_500na_350mv=407.61, track_offset_mv_500na_350mv=-4.653, pm_deg_500na_350mv=61.17, ugf_mhz_500na_350mv=5.8852, sho_v_500na_600mv=0.6008, charger_na_500na_600mv=450.72, track_offset_mv_500na_600mv=-5.6034, pm_deg_500na_600mv=62.898, ugf_mhz_500na_600mv=5.8357, sho_v_500na_850mv=0.85973, charger_na_500na_850mv=484.64, track_offset_mv_500na_850mv=-29.942, pm_deg_500na_850mv=83.844, ugf_mhz_500na_850mv=1.507 and 54 more
  Row pdh_phase_margin: met on the schematic: 60.3143 deg (at least 45) at slow_hot_low
- fast_cold_high (ran, run folder build/crossings/runs/pdh_loop.fast_cold_high): sho_v_1000na_350mv=0.3497, charger_na_1000na_350mv=972.56, track_offset_mv_1000na_350mv=-4.6694, pm_deg_1000na_350mv=54.859, ugf_mhz_1000na_350mv=10.964, sho_v_1000na_600mv=0.5995, charger_na_1000na_600mv=1089.4, track_offset_mv_1000na_600mv=-5.3413, pm_deg_1000na_600mv=54.563, ugf_mhz_1000na_600mv=11.553, sho_v_1000na_850mv=0.84994, charger_na_1000na_850mv=1188, track_offset_mv_1000na_850mv=-6.1791, pm_deg_1000na_850mv=56.716, ugf_mhz_1000na_850mv=11.24, sho_v_500na_350mv=0.3497, charger_na_500na_350mv=407.94, track_offset_mv_500na_350mv=-0.023711, pm_deg_500na_350mv=51.542, ugf_mhz_500na_350mv=10.098, sho_v_500na_600mv=0.5995, charger_na_500na_600mv=458.21, track_offset_mv_500na_600mv=-0.33575, pm_deg_500na_600mv=51.162, ugf_mhz_500na_600mv=10.7, sho_v_500na_850mv=0.84994, charger_na_500na_850mv=500.78, track_offset_mv_500na_850mv=-0.55161, pm_deg_500na_850mv=53.204, ugf_mhz_500na_850mv=10.481 and 54 more
  Row pdh_phase_margin: met on the schematic: 49.7043 deg (at least 45) at fast_cold_high
- fast_hot_low (ran, run folder build/crossings/runs/pdh_loop.fast_hot_low): sho_v_1000na_350mv=0.34957, charger_na_1000na_350mv=1018.5, track_offset_mv_1000na_350mv=-12.094, pm_deg_1000na_350mv=61.558, ugf_mhz_1000na_350mv=7.1297, sho_v_1000na_600mv=0.59966, charger_na_1000na_600mv=1116.3, track_offset_mv_1000na_600mv=-13.511, pm_deg_1000na_600mv=62.51, ugf_mhz_1000na_600mv=7.1882, sho_v_1000na_850mv=0.85497, charger_na_1000na_850mv=1192.2, track_offset_mv_1000na_850mv=-37.572, pm_deg_1000na_850mv=79.829, ugf_mhz_1000na_850mv=3.1916, sho_v_500na_350mv=0.34957, charger_na_500na_350mv=456.27, track_offset_mv_500na_350mv=-4.7277, pm_deg_500na_350mv=59.181, ugf_mhz_500na_350mv=6.6146, sho_v_500na_600mv=0.59966, charger_na_500na_600mv=500.99, track_offset_mv_500na_600mv=-5.416, pm_deg_500na_600mv=60.067, ugf_mhz_500na_600mv=6.709, sho_v_500na_850mv=0.85497, charger_na_500na_850mv=537.55, track_offset_mv_500na_850mv=-15.623, pm_deg_500na_850mv=80.292, ugf_mhz_500na_850mv=2.4052 and 54 more
  Row pdh_phase_margin: met on the schematic: 58.9795 deg (at least 45) at fast_hot_low
- slow_cold_bcs (ran, run folder build/crossings/runs/pdh_loop.slow_cold_bcs): sho_v_1000na_350mv=0.34988, charger_na_1000na_350mv=910.2, track_offset_mv_1000na_350mv=-7.7919, pm_deg_1000na_350mv=60.355, ugf_mhz_1000na_350mv=8.3469, sho_v_1000na_600mv=0.6012, charger_na_1000na_600mv=1025.4, track_offset_mv_1000na_600mv=-9.0974, pm_deg_1000na_600mv=60.911, ugf_mhz_1000na_600mv=8.9419, sho_v_1000na_850mv=0.85844, charger_na_1000na_850mv=1121.1, track_offset_mv_1000na_850mv=-20.803, pm_deg_1000na_850mv=76.157, ugf_mhz_1000na_850mv=4.9217, sho_v_500na_350mv=0.34988, charger_na_500na_350mv=346, track_offset_mv_500na_350mv=-1.0365, pm_deg_500na_350mv=56.576, ugf_mhz_500na_350mv=7.8646, sho_v_500na_600mv=0.6012, charger_na_500na_600mv=392.15, track_offset_mv_500na_600mv=-1.7804, pm_deg_500na_600mv=57.188, ugf_mhz_500na_600mv=8.2737, sho_v_500na_850mv=0.85844, charger_na_500na_850mv=431.69, track_offset_mv_500na_850mv=-5.7543, pm_deg_500na_850mv=74.718, ugf_mhz_500na_850mv=4.5279 and 54 more
  Row pdh_phase_margin: met on the schematic: 54.8646 deg (at least 45) at slow_cold_bcs
- fast_hot_wcs (ran, run folder build/crossings/runs/pdh_loop.fast_hot_wcs): sho_v_1000na_350mv=0.34953, charger_na_1000na_350mv=1021.4, track_offset_mv_1000na_350mv=-9.7996, pm_deg_1000na_350mv=61.175, ugf_mhz_1000na_350mv=7.269, sho_v_1000na_600mv=0.59926, charger_na_1000na_600mv=1119.2, track_offset_mv_1000na_600mv=-10.804, pm_deg_1000na_600mv=61.468, ugf_mhz_1000na_600mv=7.4783, sho_v_1000na_850mv=0.84953, charger_na_1000na_850mv=1200.4, track_offset_mv_1000na_850mv=-11.991, pm_deg_1000na_850mv=62.866, ugf_mhz_1000na_850mv=7.3249, sho_v_500na_350mv=0.34953, charger_na_500na_350mv=457.47, track_offset_mv_500na_350mv=-3.1465, pm_deg_500na_350mv=58.728, ugf_mhz_500na_350mv=6.7158, sho_v_500na_600mv=0.59926, charger_na_500na_600mv=502.16, track_offset_mv_500na_600mv=-3.6452, pm_deg_500na_600mv=59.028, ugf_mhz_500na_600mv=6.9325, sho_v_500na_850mv=0.84953, charger_na_500na_850mv=539.38, track_offset_mv_500na_850mv=-4.1292, pm_deg_500na_850mv=60.375, ugf_mhz_500na_850mv=6.8329 and 54 more
  Row pdh_phase_margin: met on the schematic: 58.5189 deg (at least 45) at fast_hot_wcs

pdh, bench pdh_hold
~~~~~~~~~~~~~~~~~~~

- slow_hot_low (ran, run folder build/crossings/runs/pdh_hold.slow_hot_low): shopk1=0.37809, pdoh1=0.38216, pdoe1=0.38214, hold_error_mv_1=4.0663, droop_mv_1=0.02, shopk2=0.58097, pdoh2=0.583, pdoe2=0.58273, hold_error_mv_2=2.0305, droop_mv_2=0.2791, shopk3=0.78839, pdoh3=0.7909, pdoe3=0.79043, hold_error_mv_3=2.5126, droop_mv_3=0.4734
- fast_cold_high (ran, run folder build/crossings/runs/pdh_hold.fast_cold_high): shopk1=0.37801, pdoh1=0.38253, pdoe1=0.38261, hold_error_mv_1=4.5131, droop_mv_1=-0.0854, shopk2=0.58749, pdoh2=0.5903, pdoe2=0.59024, hold_error_mv_2=2.8026, droop_mv_2=0.0579, shopk3=0.80872, pdoh3=0.81117, pdoe3=0.81084, hold_error_mv_3=2.4545, droop_mv_3=0.3256
- fast_hot_low (ran, run folder build/crossings/runs/pdh_hold.fast_hot_low): shopk1=0.37721, pdoh1=0.38329, pdoe1=0.38361, hold_error_mv_1=6.0792, droop_mv_1=-0.3171, shopk2=0.57765, pdoh2=0.58018, pdoe2=0.58026, hold_error_mv_2=2.5304, droop_mv_2=-0.0796, shopk3=0.78581, pdoh3=0.78884, pdoe3=0.7887, hold_error_mv_3=3.0305, droop_mv_3=0.1385
- slow_cold_bcs (ran, run folder build/crossings/runs/pdh_hold.slow_cold_bcs): shopk1=0.38172, pdoh1=0.38578, pdoe1=0.38584, hold_error_mv_1=4.0556, droop_mv_1=-0.0607, shopk2=0.61329, pdoh2=0.61593, pdoe2=0.61582, hold_error_mv_2=2.6429, droop_mv_2=0.1182, shopk3=0.85149, pdoh3=0.85453, pdoe3=0.85428, hold_error_mv_3=3.0393, droop_mv_3=0.2499
- fast_hot_wcs (ran, run folder build/crossings/runs/pdh_hold.fast_hot_wcs): shopk1=0.37468, pdoh1=0.38214, pdoe1=0.3824, hold_error_mv_1=7.4603, droop_mv_1=-0.2649, shopk2=0.55731, pdoh2=0.56139, pdoe2=0.56126, hold_error_mv_2=4.0814, droop_mv_2=0.1326, shopk3=0.7483, pdoh3=0.75149, pdoe3=0.75122, hold_error_mv_3=3.1936, droop_mv_3=0.2735

inject, bench inject
~~~~~~~~~~~~~~~~~~~~

- slow_hot_low (ran, run folder build/crossings/runs/inject.slow_hot_low): refb=0.34975, refp=0.58093, injb=0.34988, injp=0.58062, tpb=0.60035, tpp=0.63986, charge_fc=3.9924, charge_error_pct=-0.1905, plate_step_mv=39.514
  Row inject_charge: met on the schematic: 3.99238 fC (at least 3.92, at most 4.08) at slow_hot_low
- fast_cold_high (ran, run folder build/crossings/runs/inject.fast_cold_high): refb=0.34962, refp=0.5874, injb=0.3498, injp=0.59138, tpb=0.60023, tpp=0.64055, charge_fc=4.0639, charge_error_pct=1.598, plate_step_mv=40.329
  Row inject_charge: met on the schematic: 4.06392 fC (at least 3.92, at most 4.08) at fast_cold_high
- fast_hot_low (ran, run folder build/crossings/runs/inject.fast_hot_low): refb=0.34952, refp=0.57569, injb=0.3497, injp=0.57959, tpb=0.60035, tpp=0.64028, charge_fc=4.0659, charge_error_pct=1.6483, plate_step_mv=39.929
  Row inject_charge: met on the schematic: 4.06593 fC (at least 3.92, at most 4.08) at fast_hot_low
- slow_cold_bcs (ran, run folder build/crossings/runs/inject.slow_cold_bcs): refb=0.34984, refp=0.61319, injb=0.34992, injp=0.61006, tpb=0.60031, tpp=0.64374, charge_fc=3.9513, charge_error_pct=-1.2173, plate_step_mv=43.431
  Row inject_charge: met on the schematic: 3.95131 fC (at least 3.92, at most 4.08) at slow_cold_bcs
- fast_hot_wcs (ran, row missed, run folder build/crossings/runs/inject.fast_hot_wcs): refb=0.34948, refp=0.55734, injb=0.34982, injp=0.56244, tpb=0.60027, tpp=0.63718, charge_fc=4.0916, charge_error_pct=2.2903, plate_step_mv=36.915
  Row inject_charge: missed on the schematic: 4.09161 fC (at least 3.92, at most 4.08) at fast_hot_wcs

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

