.. ---------------------------------------------------------------------------
.. rf_hot_1.rst  first attempt at rf_hot, weaker replica
.. ---------------------------------------------------------------------------

rf_hot, attempt 1
=================

The replica sink was lowered to 8 nA and VGF carried 4 pF, in a scratch
copy of the circuits of commit 451c765 with the schematic core. Rf read
38.2 MOhm at fast_hot against 40 MOhm, tau_f 3.84, 3.69 and 3.91 us at tt,
slow_cold and fast_hot, and start-up took 58.7 us at tt against its 50 us,
so the change was not kept. cal_error read 3.42 and 3.86 % and settle 1.91
LSB at tt, both over their rows (Popsca design failures, section 1, item
21; Popsca design review, section 6).
