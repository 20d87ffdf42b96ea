.. ---------------------------------------------------------------------------
.. rf_hot_3.rst  third attempt at rf_hot, lowest replica current
.. ---------------------------------------------------------------------------

rf_hot, attempt 3
=================

The Mf sink's reference was narrowed to 1u/80u, a sink of 2.3 nA at tt and
3.8 nA at fast_hot, in a scratch copy of the csa_loop bench on the
circuits with the cascoded sink and the extracted core. Rf read 38.2 MOhm
at fast_hot with tau_f 4.9 us, because the VGF pull-down switch added
4.6 nA to the replica. With that switch also at L = 10 um, Rf read
43.6 MOhm and tau_f 6.5 us at fast_hot. The circuit was not kept: I_R is
then 0.07 nA at tt, so a 4 fC step takes Q/I_R, about 57 us, to recover
against the 20 us settle wait, and the ENC gains only 24 e (Popsca noise
budget, section 3.2; Popsca design failures, section 8).

At fast_hot Ut/Rf less I_R measured 0.52 to 0.55 nA at every replica
current tried, so Rf stays below about 56 MOhm even at I_R = 0, and
40 MOhm needs I_R below 0.22 nA, which the settle and calibration waits
cannot follow.
