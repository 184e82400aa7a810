# ----------------------------------------------------------------------------
# listed.toml     figures of the column's listed misses
# ----------------------------------------------------------------------------
# Each figure is the one of the run that the datasheet "ombre-pulse leaf
# cells", Section 8.4, names, at commit 6d4ed01. A later run may better it,
# and must not fall behind it by more than the spread of its method.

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
column_overlap          = 0.43
column_write            = -1
column_capture          = 0
column_dq_ratio         = 1.059
column_energy_ratio     = 1.696
column_pdp_ratio        = 1.796
column_area_ratio       = 1.684
column_hold_after_ck_tt = 350

[slow_1p08V_125C]
column_p_peak           = 0.7313
column_overlap          = 0.3768
column_write            = -0.305
column_capture          = 1
column_dq_ratio         = 1.071
column_energy_ratio     = 1.73
column_pdp_ratio        = 1.853
column_area_ratio       = 1.684
column_hold_after_ck_ss = 566

# Own corners of tests/test_column_runs.py
[sf_1p20V_25C]
column_p_peak           = 0.7246
column_overlap          = 0.3752
column_write            = -0.2020
column_capture          = 1

[fs_1p20V_25C]
column_p_peak           = 0.6693
column_overlap          = 0.5714
column_write            = -1.0
column_capture          = 0

[sf_1p08V_125C]
column_p_peak           = 0.7173
column_overlap          = 0.3737
column_write            = -0.1638
column_capture          = 1

[fs_1p08V_125C]
column_p_peak           = 0.6765
column_overlap          = 0.4365
column_write            = -1.1905
column_capture          = 1

[fast_1p32V_m40C]
column_p_peak           = 0.6262
column_overlap          = 0.5870
column_write            = -1.0
column_capture          = 0
