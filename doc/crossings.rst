Crossing runs
=============

Each block's shortest bench is run once at the crossings of process, supply, temperature and passives that lie beyond the three sign-off corners. The crossings are defined in ``crossings/crossings.toml``, which includes the sign-off configuration, so every figure is judged against the same rows as there. Mismatch is not run.

This file was written by ``scripts/crossings.py`` (``make crossings``) from the runs of commit 718254f on 2026-12-24, one ``signoff sim`` run for each bench and crossing. The worst value is the worst of every figure that the bench printed there, and the status is signoff's. Every drawn cell was simulated from its extraction in every bench that uses it, and signoff words a status as on the schematic where the bench also simulates the kit's logic cells (``startup`` and ``latch``).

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

=========  ===================  ===============================  =====================  ==========  ====================
Bench      Figure               Limit                            Crossing               Worst       Status
=========  ===================  ===============================  =====================  ==========  ====================
gain       ``gain_vv``          at least 19.8, at most 20.2 V/V  ``fast_hot_low``       20.005      met
gain       ``dc_state_uv``      at most 100 uV                   ``fast_hot_low``       0.693       met
gain       ``gain_vv``          at least 19.8, at most 20.2 V/V  ``slow_rc_low_1v62``   20.008      met
gain       ``dc_state_uv``      at most 100 uV                   ``slow_rc_low_1v62``   0.037454    met
gain       ``gain_vv``          at least 19.8, at most 20.2 V/V  ``slow_rc_low_1v98``   19.996      met
gain       ``dc_state_uv``      at most 100 uV                   ``slow_rc_low_1v98``   0.14416     met
gain       ``gain_vv``          at least 19.8, at most 20.2 V/V  ``fast_rc_high_1v62``  20.003      met
gain       ``dc_state_uv``      at most 100 uV                   ``fast_rc_high_1v62``  1.4315      met
gain       ``gain_vv``          at least 19.8, at most 20.2 V/V  ``fast_rc_high_1v98``  19.997      met
gain       ``dc_state_uv``      at most 100 uV                   ``fast_rc_high_1v98``  0.36035     met
stability  ``pm_deg``           at least 55 deg                  ``fast_hot_low``       90.34       met
stability  ``dc_state_uv``      at most 100 uV                   ``fast_hot_low``       0.89526     met
stability  ``open_loop_db``     at least 86 dB                   ``fast_hot_low``       102.09      met
stability  ``pm_deg``           at least 55 deg                  ``slow_hot``           90.63       met
stability  ``dc_state_uv``      at most 100 uV                   ``slow_hot``           2.2603      met
stability  ``open_loop_db``     at least 86 dB                   ``slow_hot``           102.03      met
stability  ``pm_deg``           at least 55 deg                  ``fast_cold``          90.854      met
stability  ``dc_state_uv``      at most 100 uV                   ``fast_cold``          0.35566     met
stability  ``open_loop_db``     at least 86 dB                   ``fast_cold``          122.26      met
stability  ``pm_deg``           at least 55 deg                  ``slow_rc_low_1v62``   90.767      met
stability  ``dc_state_uv``      at most 100 uV                   ``slow_rc_low_1v62``   0.075102    met
stability  ``open_loop_db``     at least 86 dB                   ``slow_rc_low_1v62``   109.6       met
stability  ``pm_deg``           at least 55 deg                  ``slow_rc_low_1v98``   90.974      met
stability  ``dc_state_uv``      at most 100 uV                   ``slow_rc_low_1v98``   0.34721     met
stability  ``open_loop_db``     at least 86 dB                   ``slow_rc_low_1v98``   122.5       met
stability  ``pm_deg``           at least 55 deg                  ``fast_rc_high_1v62``  90.617      met
stability  ``dc_state_uv``      at most 100 uV                   ``fast_rc_high_1v62``  0.21        met
stability  ``open_loop_db``     at least 86 dB                   ``fast_rc_high_1v62``  103.33      met
stability  ``pm_deg``           at least 55 deg                  ``fast_rc_high_1v98``  90.938      met
stability  ``dc_state_uv``      at most 100 uV                   ``fast_rc_high_1v98``  1.8305      met
stability  ``open_loop_db``     at least 86 dB                   ``fast_rc_high_1v98``  123.29      met
offset     ``offset_raw_uv``    no limit                         ``fast_hot_low``       -37.277     measured (stretch)
offset     ``dc_state_uv``      at most 100 uV                   ``fast_hot_low``       0.87883     met
ladder     ``dnl_lsb``          at most 0.5 LSB                  ``fast_hot_low``       0.019       met
ladder     ``iref_ua``          no limit                         ``fast_hot_low``       1.3908      measured (stretch)
ladder     ``iref_max_ua``      no limit                         ``fast_hot_low``       3.8774      measured (stretch)
ladder     ``dnl_lsb``          at most 0.5 LSB                  ``slow_rc_low_1v62``   0.0372      met
ladder     ``iref_ua``          no limit                         ``slow_rc_low_1v62``   1.5811      measured (stretch)
ladder     ``iref_max_ua``      no limit                         ``slow_rc_low_1v62``   4.4043      measured (stretch)
ladder     ``dnl_lsb``          at most 0.5 LSB                  ``slow_rc_low_1v98``   0.0366      met
ladder     ``iref_ua``          no limit                         ``slow_rc_low_1v98``   1.5811      measured (stretch)
ladder     ``iref_max_ua``      no limit                         ``slow_rc_low_1v98``   4.4043      measured (stretch)
ladder     ``dnl_lsb``          at most 0.5 LSB                  ``fast_rc_high_1v62``  0.0142      met
ladder     ``iref_ua``          no limit                         ``fast_rc_high_1v62``  1.0417      measured (stretch)
ladder     ``iref_max_ua``      no limit                         ``fast_rc_high_1v62``  2.9051      measured (stretch)
ladder     ``dnl_lsb``          at most 0.5 LSB                  ``fast_rc_high_1v98``  0.0142      met
ladder     ``iref_ua``          no limit                         ``fast_rc_high_1v98``  1.0417      measured (stretch)
ladder     ``iref_max_ua``      no limit                         ``fast_rc_high_1v98``  2.9051      measured (stretch)
ladder     ``dnl_lsb``          at most 0.5 LSB                  ``sf_cold``            0.0368      met
ladder     ``iref_ua``          no limit                         ``sf_cold``            1.3038      measured (stretch)
ladder     ``iref_max_ua``      no limit                         ``sf_cold``            3.632       measured (stretch)
ladder     ``dnl_lsb``          at most 0.5 LSB                  ``sf_hot``             0.0267      met
ladder     ``iref_ua``          no limit                         ``sf_hot``             1.2263      measured (stretch)
ladder     ``iref_max_ua``      no limit                         ``sf_hot``             3.4179      measured (stretch)
ladder     ``dnl_lsb``          at most 0.5 LSB                  ``fs_cold``            0.0178      met
ladder     ``iref_ua``          no limit                         ``fs_cold``            1.3041      measured (stretch)
ladder     ``iref_max_ua``      no limit                         ``fs_cold``            3.6325      measured (stretch)
ladder     ``dnl_lsb``          at most 0.5 LSB                  ``fs_hot``             0.0174      met
ladder     ``iref_ua``          no limit                         ``fs_hot``             1.226       measured (stretch)
ladder     ``iref_max_ua``      no limit                         ``fs_hot``             3.4151      measured (stretch)
startup    ``start_us``         at most 100 us                   ``fast_hot_low``       17.568      met on the schematic
startup    ``ready_rises``      at least 1, at most 1            ``fast_hot_low``       1           met on the schematic
startup    ``start_us``         at most 100 us                   ``slow_hot``           21.444      met on the schematic
startup    ``ready_rises``      at least 1, at most 1            ``slow_hot``           1           met on the schematic
startup    ``start_us``         at most 100 us                   ``fast_cold``          16.916      met on the schematic
startup    ``ready_rises``      at least 1, at most 1            ``fast_cold``          1           met on the schematic
startup    ``start_us``         at most 100 us                   ``sf_cold``            20.786      met on the schematic
startup    ``ready_rises``      at least 1, at most 1            ``sf_cold``            1           met on the schematic
startup    ``start_us``         at most 100 us                   ``sf_hot``             19.603      met on the schematic
startup    ``ready_rises``      at least 1, at most 1            ``sf_hot``             1           met on the schematic
startup    ``start_us``         at most 100 us                   ``fs_cold``            20.683      met on the schematic
startup    ``ready_rises``      at least 1, at most 1            ``fs_cold``            1           met on the schematic
startup    ``start_us``         at most 100 us                   ``fs_hot``             19.641      met on the schematic
startup    ``ready_rises``      at least 1, at most 1            ``fs_hot``             1           met on the schematic
latch      ``latch_offset_mv``  at most 3 mV                     ``fast_hot_low``       0.1531      met on the schematic
latch      ``latch_offset_mv``  at most 3 mV                     ``slow_hot``           0.0926      met on the schematic
latch      ``latch_offset_mv``  at most 3 mV                     ``fast_cold``          0.278       met on the schematic
latch      ``latch_offset_mv``  at most 3 mV                     ``sf_cold``            0.1567      met on the schematic
latch      ``latch_offset_mv``  at most 3 mV                     ``sf_hot``             0.1551      met on the schematic
latch      ``latch_offset_mv``  at most 3 mV                     ``fs_cold``            0.1546      met on the schematic
latch      ``latch_offset_mv``  at most 3 mV                     ``fs_hot``             0.091       met on the schematic
cmrr       ``cmrr_db``          at least 66 dB                   ``slow_rc_low_1v62``   111.71      met
cmrr       ``dc_state_uv``      at most 100 uV                   ``slow_rc_low_1v62``   0.037454    met
cmrr       ``cmrr_db``          at least 66 dB                   ``slow_rc_low_1v98``   111.36      met
cmrr       ``dc_state_uv``      at most 100 uV                   ``slow_rc_low_1v98``   0.14416     met
cmrr       ``cmrr_db``          at least 66 dB                   ``fast_rc_high_1v62``  109.04      met
cmrr       ``dc_state_uv``      at most 100 uV                   ``fast_rc_high_1v62``  1.4315      met
cmrr       ``cmrr_db``          at least 66 dB                   ``fast_rc_high_1v98``  105.25      met
cmrr       ``dc_state_uv``      at most 100 uV                   ``fast_rc_high_1v98``  0.36035     met
cmrr       ``cmrr_db``          at least 66 dB                   ``slow_cold_code0``    81.64       met
cmrr       ``dc_state_uv``      at most 100 uV                   ``slow_cold_code0``    0.094473    met
cmrr       ``cmrr_db``          at least 66 dB                   ``slow_cold_code255``  84.89       met
cmrr       ``dc_state_uv``      at most 100 uV                   ``slow_cold_code255``  0.00034334  met
noise      ``en_nv``            at most 500 nV/rtHz              ``slow_rc_low_1v62``   262.65      met
noise      ``dc_state_uv``      at most 100 uV                   ``slow_rc_low_1v62``   0.037485    met
noise      ``en_nv``            at most 500 nV/rtHz              ``slow_rc_low_1v98``   260.8       met
noise      ``dc_state_uv``      at most 100 uV                   ``slow_rc_low_1v98``   0.35649     met
noise      ``en_nv``            at most 500 nV/rtHz              ``fast_rc_high_1v62``  317.12      met
noise      ``dc_state_uv``      at most 100 uV                   ``fast_rc_high_1v62``  0.73477     met
noise      ``en_nv``            at most 500 nV/rtHz              ``fast_rc_high_1v98``  316.06      met
noise      ``dc_state_uv``      at most 100 uV                   ``fast_rc_high_1v98``  0.033442    met
=========  ===================  ===============================  =====================  ==========  ====================
