.. ------------------------------------------------------------------------------
.. design_notes.rst -- design failures met, with cause and fix
.. ------------------------------------------------------------------------------

=====================
kerpa design notes
=====================

Each entry is a failure met while the circuits were designed, with its cause and its fix.
Figures name the deck and corner that showed them.

1. Bias and power-down network
==============================

1.1 Fast-charge gate too weak at slow_cold
    With a 1 um nMOS and a 2 um pMOS whose well sat on VDD, VBF was 3.9 % short at the end of
    CHARGE (wake-up deck of kerpa_bias, slow_cold). At VB = 0.55 V on a 1.08 V rail the nMOS has
    0.53 V of gate drive, and body effect starves the pMOS (350 kohm and 173 kohm). The pMOS now
    has its own n-well tied to VB and is 16 um wide, the nMOS 4 um. The error at the end of CHARGE
    fell to -0.014 %. The layout must give that pMOS its own well.

1.2 Slow VCAS after release
    VCAS took 76 to 114 ns to settle. The feedback cascode (2 um, gate on VDD) left the sensing
    device's drain at 0.09 V at the slow corners, in triode with little loop gain. The cascode is
    now 12 um (drain at 0.25 V), the loop capacitor 1 pF instead of 2 pF, and the replica source
    35 uA at 28/1 for headroom. Settling is 44 to 57 ns at the four corners.

1.3 Release switch resistance at fast_hot
    The hv pMOS switch measured 1.63 kohm at fast_hot, where VCASR is only 1.15 V. It is now 36 um
    with a 6 um hv nMOS beside it, for 861 ohm at worst.

1.4 VG clamp conducting under drive
    An lv nMOS clamp on VG leaked 0.7 uA at VG = -0.2 V (DC, fast_hot). Under RF drive VG dips
    below ground in each trough, so the average current would have moved VBF through Rf after the
    pa bench had read. The clamp is now an hv nMOS of 0.5/4 um: 0.26 nA at -0.2 V DC and 22 pA
    averaged under drive, which moves VBF by about 5 uV through the 222 kohm behind it.
