# ----------------------------------------------------------------------------
# listed.toml     figures of the column's listed misses
# ----------------------------------------------------------------------------
# Each figure is the one of the run that the datasheet "ombre-pulse leaf
# cells", Section 8.4, names. A later run may better it, and must not fall
# behind it by more than the spread of its method.

# Spreads by row
# A search stops within 2 ps, so a searched figure moves by up to that much.
[spread]
column_p_peak           = 0.005   # of VDD
column_overlap          = 0.01    # of W
column_write            = 0.01    # of W
column_capture          = 0
column_dq_ratio         = 0.01
column_energy_ratio     = 0.005
column_pdp_ratio        = 0.015
column_area_ratio       = 0.001
column_hold_after_ck_tt = 2.0     # ps
column_hold_after_ck_ss = 2.0     # ps

# signoff's corners
[typ_1p20V_25C]
column_p_peak           = 0.7034
column_overlap          = 0.4306
column_write            = -1
column_capture          = 0
column_dq_ratio         = 1.06
column_energy_ratio     = 1.696
column_pdp_ratio        = 1.797
column_area_ratio       = 1.684
column_hold_after_ck_tt = 350

[slow_1p08V_125C]
column_p_peak           = 0.7316
column_overlap          = 0.377
column_write            = -0.3001
column_capture          = 1
column_dq_ratio         = 1.072
column_energy_ratio     = 1.73
column_pdp_ratio        = 1.855
column_area_ratio       = 1.684
column_hold_after_ck_ss = 566

# Own corners of tests/test_column_runs.py
[sf_1p20V_25C]
column_p_peak           = 0.7238
column_overlap          = 0.3754
column_write            = -0.2130
column_capture          = 1

[fs_1p20V_25C]
column_p_peak           = 0.6693
column_overlap          = 0.5714
column_write            = -1.0
column_capture          = 0

[sf_1p08V_125C]
column_p_peak           = 0.7161
column_overlap          = 0.3736
column_write            = -0.1792
column_capture          = 1

[fs_1p08V_125C]
column_p_peak           = 0.6765
column_overlap          = 0.4379
column_write            = -1.1905
column_capture          = 1

[fast_1p32V_m40C]
column_p_peak           = 0.6269
column_overlap          = 0.5875
column_write            = -1.0
column_capture          = 0
