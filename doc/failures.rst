Design failures
===============

Each entry is a failure met while the design was brought up, with its cause and the fix that went in.

Ladder switch leakage from ``vref``
   The first ``ladder_switch`` ran both of its stages from ``vref``, so an off output PMOS sat at Vgs = 0. The lvt PMOS at L = 0.35 um leaks 1.9 nA/um at tt and 227 nA/um at fast_hot, and the ladder drew 1.42 uA from ``vref`` at mid-code at tt instead of 1.27 uA. Each bit now has a core inverter from ``vdd`` driving the ``vref`` inverter, which holds an off PMOS at Vgs = +0.9 V.

Allocation report of the ``vref`` current
   The first current estimate in ``scripts/allocate.py`` took 1 V and summed every leg, grounded ones too. It now takes 0.9 V and only the legs at ``vref``, and agrees with the ``ladder`` bench within 0.1 %.
