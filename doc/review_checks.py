#!/usr/bin/env python3
# Hand checks of the second review cases

import numpy as np


def show(name, value):
    print(f"{name} = {value:.4g}")


def db(x):
    return 10 * np.log10(x)


# S1 coupled modes
f_primary = 27.9e9
f_secondary = 29.0e9
k = 0.4
gm_ratio = 2.3

w1 = 2 * np.pi * f_primary
w2 = 2 * np.pi * f_secondary
a = np.array([[w1**2, -k * w1 * w2], [-k * w1 * w2, w2**2]]) / (1 - k**2)
eigenvalues, vectors = np.linalg.eigh(a)
w_low, w_high = np.sqrt(eigenvalues)

# With u = sqrt(C) v, the modes are the unit eigenvectors of a = C^-1/2 L^-1 C^-1/2,
# and a mode's resistance at the primary is Q * u1^2 / (w * Cp), so Cp cancels.
r_low = vectors[0, 0] ** 2 / w_low
r_high = vectors[0, 1] ** 2 / w_high
show("s1_f_low_ghz", w_low / 2 / np.pi / 1e9)
show("s1_f_high_ghz", w_high / 2 / np.pi / 1e9)
show("s1_primary_share_low", vectors[0, 0] ** 2)
show("s1_primary_share_high", vectors[0, 1] ** 2)
show("s1_rp_ratio_high_low", r_high / r_low)
show("s1_loop_gain_high", gm_ratio * r_high / r_low)

# S2 loop break at the coil pins
coil_share = 0.6
bank_share = 0.4
true_ratio = 1.7
show("s2_coil_pin_reading", (true_ratio - bank_share) / coil_share)

# S2 loop break at the gate, C1 = C2
for r in (1.7, 2.0):
    show(f"s2_gate_break_reading_r{r}", 2 * r / (1 + r))

# S3 top-level wiring shift
shift = 0.02
show("s3_tt_high_ghz", 26.7 * (1 - shift))
show("s3_ss_hot_high_ghz", 25.5 * (1 - shift))

# S5 slow bias noise
kvco = 600e6
vn = 24e-9
fm = 1e6
white_dbc = -103.0

# A noise density is an rms value, so the sideband is (Kv vn)^2 / (2 fm^2).
# The tone formula (Kv vn / (2 fm))^2 takes vn as a peak and reads 3 dB low.
bias_dbc = db((kvco * vn) ** 2 / (2 * fm**2))
tone_dbc = db((kvco * vn / (2 * fm)) ** 2)
show("s5_bias_noise_dbc", bias_dbc)
show("s5_total_dbc", db(10 ** (white_dbc / 10) + 10 ** (bias_dbc / 10)))
show("s5_bias_noise_tone_form_dbc", tone_dbc)
show("s5_total_tone_form_dbc", db(10 ** (white_dbc / 10) + 10 ** (tone_dbc / 10)))
for cycles in (2500, 5000):
    show(f"s5_trnoise_{cycles}_cycles_us", cycles / 24e9 * 1e6)

# S6 off switch stress
vdd_ff = 1.32
i_side = 2e-3
rp_side = 1.1e3
swing = 1.2
on_off = 2.5
limit = 1.6

# Colpitts swing is 2 I R (1 - C1 / (C1 + C2)), which is I R for C1 = C2.
show("s6_current_limited_swing_v", 2 * i_side * rp_side * 0.5)
switch_share = (on_off - 1) / on_off
switch_swing = switch_share * swing
show("s6_switch_share", switch_share)
show("s6_switch_swing_v", switch_swing)
show("s6_vgd_peak_v", vdd_ff + switch_swing)
show("s6_vgd_excess_v", vdd_ff + switch_swing - limit)
show("s6_off_bias_min_v", switch_swing)
show("s6_off_bias_max_v", limit - switch_swing)
