Crossing runs
=============

Each block's shortest bench is run once at the crossings of process, supply, temperature and passives that lie beyond the three sign-off corners. The crossings are defined in ``crossings/crossings.toml``, which includes the sign-off configuration, so every figure is judged against the same rows as there. Mismatch is not run.

This file was written by ``scripts/crossings.py`` (``make crossings``) from the runs of commit 326830d on 2026-12-24, one ``signoff sim`` run for each bench and crossing. The worst value is the worst of every figure that the bench printed there, and the status is signoff's. signoff words every status of a configuration of kind models as on the schematic, but the drawn ``gain_network`` and ``ladder_array`` were simulated from their extraction in every bench that uses them.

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

=========  ===================  ===============================  =====================  =======  ===================================
Bench      Figure               Limit                            Crossing               Worst    Status
=========  ===================  ===============================  =====================  =======  ===================================
gain       ``gain_vv``          at least 19.8, at most 20.2 V/V  ``fast_hot_low``       20.004   met on the schematic
gain       ``gain_vv``          at least 19.8, at most 20.2 V/V  ``slow_rc_low_1v62``   20.01    met on the schematic
gain       ``gain_vv``          at least 19.8, at most 20.2 V/V  ``slow_rc_low_1v98``   19.997   met on the schematic
gain       ``gain_vv``          at least 19.8, at most 20.2 V/V  ``fast_rc_high_1v62``  19.997   met on the schematic
gain       ``gain_vv``          at least 19.8, at most 20.2 V/V  ``fast_rc_high_1v98``  19.997   met on the schematic
stability  ``pm_deg``           at least 55 deg                  ``fast_hot_low``       90.529   met on the schematic
stability  ``open_loop_db``     at least 86 dB                   ``fast_hot_low``       103.73   met on the schematic
stability  ``pm_deg``           at least 55 deg                  ``slow_hot``           90.778   met on the schematic
stability  ``open_loop_db``     at least 86 dB                   ``slow_hot``           104.38   met on the schematic
stability  ``pm_deg``           at least 55 deg                  ``fast_cold``          91.124   met on the schematic
stability  ``open_loop_db``     at least 86 dB                   ``fast_cold``          123.63   met on the schematic
stability  ``pm_deg``           at least 55 deg                  ``slow_rc_low_1v62``   90.937   met on the schematic
stability  ``open_loop_db``     at least 86 dB                   ``slow_rc_low_1v62``   111.14   met on the schematic
stability  ``pm_deg``           at least 55 deg                  ``slow_rc_low_1v98``   91.203   met on the schematic
stability  ``open_loop_db``     at least 86 dB                   ``slow_rc_low_1v98``   123.94   met on the schematic
stability  ``pm_deg``           at least 55 deg                  ``fast_rc_high_1v62``  90.795   met on the schematic
stability  ``open_loop_db``     at least 86 dB                   ``fast_rc_high_1v62``  104.78   met on the schematic
stability  ``pm_deg``           at least 55 deg                  ``fast_rc_high_1v98``  91.161   met on the schematic
stability  ``open_loop_db``     at least 86 dB                   ``fast_rc_high_1v98``  124.86   met on the schematic
offset     ``offset_raw_uv``    no limit                         ``fast_hot_low``       -21.865  measured on the schematic (stretch)
ladder     ``dnl_lsb``          at most 0.5 LSB                  ``fast_hot_low``       0.0209   met on the schematic
ladder     ``iref_ua``          no limit                         ``fast_hot_low``       1.3907   measured on the schematic (stretch)
ladder     ``iref_max_ua``      no limit                         ``fast_hot_low``       3.8773   measured on the schematic (stretch)
ladder     ``dnl_lsb``          at most 0.5 LSB                  ``slow_rc_low_1v62``   0.0392   met on the schematic
ladder     ``iref_ua``          no limit                         ``slow_rc_low_1v62``   1.5811   measured on the schematic (stretch)
ladder     ``iref_max_ua``      no limit                         ``slow_rc_low_1v62``   4.4042   measured on the schematic (stretch)
ladder     ``dnl_lsb``          at most 0.5 LSB                  ``slow_rc_low_1v98``   0.0386   met on the schematic
ladder     ``iref_ua``          no limit                         ``slow_rc_low_1v98``   1.5811   measured on the schematic (stretch)
ladder     ``iref_max_ua``      no limit                         ``slow_rc_low_1v98``   4.4042   measured on the schematic (stretch)
ladder     ``dnl_lsb``          at most 0.5 LSB                  ``fast_rc_high_1v62``  0.0157   met on the schematic
ladder     ``iref_ua``          no limit                         ``fast_rc_high_1v62``  1.0416   measured on the schematic (stretch)
ladder     ``iref_max_ua``      no limit                         ``fast_rc_high_1v62``  2.9051   measured on the schematic (stretch)
ladder     ``dnl_lsb``          at most 0.5 LSB                  ``fast_rc_high_1v98``  0.0152   met on the schematic
ladder     ``iref_ua``          no limit                         ``fast_rc_high_1v98``  1.0416   measured on the schematic (stretch)
ladder     ``iref_max_ua``      no limit                         ``fast_rc_high_1v98``  2.9051   measured on the schematic (stretch)
ladder     ``dnl_lsb``          at most 0.5 LSB                  ``sf_cold``            0.0383   met on the schematic
ladder     ``iref_ua``          no limit                         ``sf_cold``            1.3038   measured on the schematic (stretch)
ladder     ``iref_max_ua``      no limit                         ``sf_cold``            3.6319   measured on the schematic (stretch)
ladder     ``dnl_lsb``          at most 0.5 LSB                  ``sf_hot``             0.0283   met on the schematic
ladder     ``iref_ua``          no limit                         ``sf_hot``             1.2263   measured on the schematic (stretch)
ladder     ``iref_max_ua``      no limit                         ``sf_hot``             3.4178   measured on the schematic (stretch)
ladder     ``dnl_lsb``          at most 0.5 LSB                  ``fs_cold``            0.0178   met on the schematic
ladder     ``iref_ua``          no limit                         ``fs_cold``            1.304    measured on the schematic (stretch)
ladder     ``iref_max_ua``      no limit                         ``fs_cold``            3.6324   measured on the schematic (stretch)
ladder     ``dnl_lsb``          at most 0.5 LSB                  ``fs_hot``             0.0192   met on the schematic
ladder     ``iref_ua``          no limit                         ``fs_hot``             1.2259   measured on the schematic (stretch)
ladder     ``iref_max_ua``      no limit                         ``fs_hot``             3.415    measured on the schematic (stretch)
startup    ``start_us``         at most 100 us                   ``fast_hot_low``       14.889   met on the schematic
startup    ``ready_rises``      at least 1, at most 1            ``fast_hot_low``       1        met on the schematic
startup    ``start_us``         at most 100 us                   ``slow_hot``           18.183   met on the schematic
startup    ``ready_rises``      at least 1, at most 1            ``slow_hot``           1        met on the schematic
startup    ``start_us``         at most 100 us                   ``fast_cold``          14.493   met on the schematic
startup    ``ready_rises``      at least 1, at most 1            ``fast_cold``          1        met on the schematic
startup    ``start_us``         at most 100 us                   ``sf_cold``            17.829   met on the schematic
startup    ``ready_rises``      at least 1, at most 1            ``sf_cold``            1        met on the schematic
startup    ``start_us``         at most 100 us                   ``sf_hot``             16.664   met on the schematic
startup    ``ready_rises``      at least 1, at most 1            ``sf_hot``             1        met on the schematic
startup    ``start_us``         at most 100 us                   ``fs_cold``            17.689   met on the schematic
startup    ``ready_rises``      at least 1, at most 1            ``fs_cold``            1        met on the schematic
startup    ``start_us``         at most 100 us                   ``fs_hot``             16.617   met on the schematic
startup    ``ready_rises``      at least 1, at most 1            ``fs_hot``             1        met on the schematic
latch      ``latch_offset_mv``  at most 3 mV                     ``fast_hot_low``       0.0335   met on the schematic
latch      ``latch_offset_mv``  at most 3 mV                     ``slow_hot``           0.0318   met on the schematic
latch      ``latch_offset_mv``  at most 3 mV                     ``fast_cold``          0.0337   met on the schematic
latch      ``latch_offset_mv``  at most 3 mV                     ``sf_cold``            0.0306   met on the schematic
latch      ``latch_offset_mv``  at most 3 mV                     ``sf_hot``             0.0319   met on the schematic
latch      ``latch_offset_mv``  at most 3 mV                     ``fs_cold``            0.0321   met on the schematic
latch      ``latch_offset_mv``  at most 3 mV                     ``fs_hot``             0.033    met on the schematic
cmrr       ``cmrr_db``          at least 66 dB                   ``slow_rc_low_1v62``   113.18   met on the schematic
cmrr       ``cmrr_db``          at least 66 dB                   ``slow_rc_low_1v98``   112.49   met on the schematic
cmrr       ``cmrr_db``          at least 66 dB                   ``fast_rc_high_1v62``  110.52   met on the schematic
cmrr       ``cmrr_db``          at least 66 dB                   ``fast_rc_high_1v98``  106.04   met on the schematic
cmrr       ``cmrr_db``          at least 66 dB                   ``slow_cold_code0``    81.16    met on the schematic
cmrr       ``cmrr_db``          at least 66 dB                   ``slow_cold_code255``  84.19    met on the schematic
noise      ``en_nv``            at most 500 nV/rtHz              ``slow_rc_low_1v62``   402.21   met on the schematic
noise      ``en_nv``            at most 500 nV/rtHz              ``slow_rc_low_1v98``   399.95   met on the schematic
noise      ``en_nv``            at most 500 nV/rtHz              ``fast_rc_high_1v62``  440.85   met on the schematic
noise      ``en_nv``            at most 500 nV/rtHz              ``fast_rc_high_1v98``  439.85   met on the schematic
=========  ===================  ===============================  =====================  =======  ===================================
