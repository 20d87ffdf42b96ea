.. ---------------------------------------------------------------------------
.. rf_hot_2.rst  second attempt at rf_hot, replica source on NW
.. ---------------------------------------------------------------------------

rf_hot, attempt 2
=================

The replica's source was moved to NW, the copy of IN's potential, at
47 nA, so that it would hold Mf's forward current near 1.5 nA whatever
the leakage, in a scratch copy of the circuits of commit 451c765 with the
schematic core. NW sat 8.5 to 22 mV below IN over the corners, Mf's
forward current followed that offset exponentially to 1.3 to 1.9 times
its aim, and Rf read 7.0 to 14.8 MOhm with tau_f of 0.39 to 1.48 us
(Popsca design failures, section 1, item 21; Popsca design review,
section 6).
