# Steering tail lost current at low V_DS

The first tail was a plain NMOS diode at 2 uA mirrored 1:24 into a 1 um long tail. At tt and 3.3 V the pair carried only 44.6 uA at balance and the reference side sank 43.3 uA with VCTL at 0 V, which barely met the 43 uA start-up target. The tail works at 0.15-0.35 V of V_DS while the diode sat at its own V_GS of 0.64 V, so channel-length modulation and DIBL of the short device took 7-10% of the current. We lengthened the tail and its unit to 2 um and put a pair unit driven from VREFS above the reference unit, which holds the unit's drain near the tail level. The tail is now 47.7-47.9 uA at balance, and the reference side sinks 46.7-46.9 uA at VINT = 0 at every corner at 3.0 V.
