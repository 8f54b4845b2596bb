# ------------------------------------------------------------------------
# channel_garbled.toml: broken TOML syntax
# ------------------------------------------------------------------------

reference_ohm = 40.0

[trace]
length_mm        = 50.0
impedance_ohm    = 40.0
delay_ps_per_mm  = 6.5
r_dc_ohm_per_mm  = 0.02
skin_ohm_per_mm  = 3.68e-5
loss_tangent     = 0.02
debye_low_hz     = 1e3
debye_high_hz    = 1e12
section_mm       = 1.0

[coupling]
cm_over_c = 0.04
lm_over_l = 0.06

[package
c_trace_ff  = 150.0
r_trace_ohm = 0.2
l_trace_ph  = 400.0
l_bond_ph   = 300.0

[fit]
f_min_ghz           = 0.01
f_max_ghz           = 10.0
skin_branches       = 6
dielectric_branches = 6
