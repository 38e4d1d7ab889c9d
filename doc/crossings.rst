Crossing runs
=============

Each block's shortest bench is run once at the crossings of process, supply, temperature and passives that lie beyond the three sign-off corners. The crossings are defined in ``crossings/crossings.toml``, which includes the sign-off configuration, so every figure is judged against the same rows as there. Mismatch is not run.

This file was written by ``scripts/crossings.py`` (``make crossings``) from the runs of commit 2e47f73 on 2026-12-24, one ``signoff sim`` run for each bench and crossing. The worst value is the worst of every figure that the bench printed there, and the status is signoff's.

Crossings
---------

=====================  ============================================================
Crossing               Process, supply, temperature, passives
=====================  ============================================================
``fast_hot_low``       ff, 1.62 V, 85 C, res low, cap low
``slow_hot``           ss, 1.62 V, 85 C, res high, cap high
``fast_cold``          ff, 1.98 V, -40 C, res low, cap low
``slow_rc_low_1v62``   ss, 1.62 V, -40 C, res low, cap low
``slow_rc_low_1v98``   ss, 1.98 V, -40 C, res low, cap low
``fast_rc_high_1v62``  ff, 1.62 V, 85 C, res high, cap high
``fast_rc_high_1v98``  ff, 1.98 V, 85 C, res high, cap high
``slow_cold_code0``    ss, 1.62 V, -40 C, res high, cap high, trim held at code 0
``slow_cold_code255``  ss, 1.62 V, -40 C, res high, cap high, trim held at code 255
``sf_cold``            sf, 1.62 V, -40 C, typical
``sf_hot``             sf, 1.62 V, 85 C, typical
``fs_cold``            fs, 1.62 V, -40 C, typical
``fs_hot``             fs, 1.62 V, 85 C, typical
=====================  ============================================================

Results
-------

=========  =================  ===============================  =====================  =======  ===================================
Bench      Figure             Limit                            Crossing               Worst    Status
=========  =================  ===============================  =====================  =======  ===================================
gain       ``gain_vv``        at least 19.8, at most 20.2 V/V  ``fast_hot_low``       20.004   met on the schematic
gain       ``gain_vv``        at least 19.8, at most 20.2 V/V  ``slow_rc_low_1v62``   20.01    met on the schematic
gain       ``gain_vv``        at least 19.8, at most 20.2 V/V  ``slow_rc_low_1v98``   19.997   met on the schematic
gain       ``gain_vv``        at least 19.8, at most 20.2 V/V  ``fast_rc_high_1v62``  19.997   met on the schematic
gain       ``gain_vv``        at least 19.8, at most 20.2 V/V  ``fast_rc_high_1v98``  19.997   met on the schematic
stability  ``pm_deg``         at least 55 deg                  ``fast_hot_low``       90.62    met on the schematic
stability  ``open_loop_db``   at least 86 dB                   ``fast_hot_low``       103.73   met on the schematic
stability  ``pm_deg``         at least 55 deg                  ``slow_hot``           90.851   met on the schematic
stability  ``open_loop_db``   at least 86 dB                   ``slow_hot``           104.38   met on the schematic
stability  ``pm_deg``         at least 55 deg                  ``fast_cold``          91.212   met on the schematic
stability  ``open_loop_db``   at least 86 dB                   ``fast_cold``          123.62   met on the schematic
stability  ``pm_deg``         at least 55 deg                  ``slow_rc_low_1v62``   91.024   met on the schematic
stability  ``open_loop_db``   at least 86 dB                   ``slow_rc_low_1v62``   111.14   met on the schematic
stability  ``pm_deg``         at least 55 deg                  ``slow_rc_low_1v98``   91.293   met on the schematic
stability  ``open_loop_db``   at least 86 dB                   ``slow_rc_low_1v98``   123.94   met on the schematic
stability  ``pm_deg``         at least 55 deg                  ``fast_rc_high_1v62``  90.868   met on the schematic
stability  ``open_loop_db``   at least 86 dB                   ``fast_rc_high_1v62``  104.78   met on the schematic
stability  ``pm_deg``         at least 55 deg                  ``fast_rc_high_1v98``  91.237   met on the schematic
stability  ``open_loop_db``   at least 86 dB                   ``fast_rc_high_1v98``  124.86   met on the schematic
offset     ``offset_raw_uv``  no limit                         ``fast_hot_low``       -21.864  measured on the schematic (stretch)
ladder     ``dnl_lsb``        at most 0.5 LSB                  ``fast_hot_low``       0.0209   met on the schematic
ladder     ``dnl_lsb``        at most 0.5 LSB                  ``slow_rc_low_1v62``   0.0392   met on the schematic
ladder     ``dnl_lsb``        at most 0.5 LSB                  ``slow_rc_low_1v98``   0.0386   met on the schematic
ladder     ``dnl_lsb``        at most 0.5 LSB                  ``fast_rc_high_1v62``  0.0157   met on the schematic
ladder     ``dnl_lsb``        at most 0.5 LSB                  ``fast_rc_high_1v98``  0.0152   met on the schematic
ladder     ``dnl_lsb``        at most 0.5 LSB                  ``sf_cold``            0.0383   met on the schematic
ladder     ``dnl_lsb``        at most 0.5 LSB                  ``sf_hot``             0.0283   met on the schematic
ladder     ``dnl_lsb``        at most 0.5 LSB                  ``fs_cold``            0.0178   met on the schematic
ladder     ``dnl_lsb``        at most 0.5 LSB                  ``fs_hot``             0.0192   met on the schematic
startup    ``start_us``       at most 100 us                   ``fast_hot_low``       14.89    met on the schematic
startup    ``ready_rises``    at least 1, at most 1            ``fast_hot_low``       1        met on the schematic
startup    ``start_us``       at most 100 us                   ``slow_hot``           18.202   met on the schematic
startup    ``ready_rises``    at least 1, at most 1            ``slow_hot``           1        met on the schematic
startup    ``start_us``       at most 100 us                   ``fast_cold``          14.503   met on the schematic
startup    ``ready_rises``    at least 1, at most 1            ``fast_cold``          1        met on the schematic
startup    ``start_us``       at most 100 us                   ``sf_cold``            17.842   met on the schematic
startup    ``ready_rises``    at least 1, at most 1            ``sf_cold``            1        met on the schematic
startup    ``start_us``       at most 100 us                   ``sf_hot``             16.654   met on the schematic
startup    ``ready_rises``    at least 1, at most 1            ``sf_hot``             1        met on the schematic
startup    ``start_us``       at most 100 us                   ``fs_cold``            17.662   met on the schematic
startup    ``ready_rises``    at least 1, at most 1            ``fs_cold``            1        met on the schematic
startup    ``start_us``       at most 100 us                   ``fs_hot``             16.611   met on the schematic
startup    ``ready_rises``    at least 1, at most 1            ``fs_hot``             1        met on the schematic
cmrr       ``cmrr_db``        at least 66 dB                   ``slow_rc_low_1v62``   113.18   met on the schematic
cmrr       ``cmrr_db``        at least 66 dB                   ``slow_rc_low_1v98``   112.49   met on the schematic
cmrr       ``cmrr_db``        at least 66 dB                   ``fast_rc_high_1v62``  110.52   met on the schematic
cmrr       ``cmrr_db``        at least 66 dB                   ``fast_rc_high_1v98``  106.04   met on the schematic
cmrr       ``cmrr_db``        at least 66 dB                   ``slow_cold_code0``    81.16    met on the schematic
cmrr       ``cmrr_db``        at least 66 dB                   ``slow_cold_code255``  84.19    met on the schematic
noise      ``en_nv``          at most 500 nV/rtHz              ``slow_rc_low_1v62``   402.21   met on the schematic
noise      ``en_nv``          at most 500 nV/rtHz              ``slow_rc_low_1v98``   399.95   met on the schematic
noise      ``en_nv``          at most 500 nV/rtHz              ``fast_rc_high_1v62``  440.85   met on the schematic
noise      ``en_nv``          at most 500 nV/rtHz              ``fast_rc_high_1v98``  439.85   met on the schematic
=========  =================  ===============================  =====================  =======  ===================================
