# Crossings

Written by bench/crossings.sh (make crossings) at commit 377038d-dirty, with the drawn cells (lna_input, lna_steer, lna_bias) from their joined extracted netlists and the other leaves from their schematics. The benches that ran are gain sp noise power startup tran model of signoff/kaolna.toml and input steer bias of signoff/core.toml, every one with the mismatch samples of its rows, from the commands

    signoff sim bench/crossings.toml gain sp noise power startup tran model --corner ff_hot_low,ss_cold_bcs,ff_cold_wcs,tt_wcs,tt_bcs -j 4 --out build/signoff/crossings
    signoff sim bench/crossings_core.toml input steer bias --corner ff_hot_low,ss_cold_bcs,ff_cold_wcs,tt_wcs,tt_bcs -j 4 --out build/signoff/crossings_core

| Corner | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 105 °C | typical |
| ss_cold_bcs | ss | 1.08 V | −40 °C | bcs |
| ff_cold_wcs | ff | 1.32 V | −40 °C | wcs |
| tt_wcs | tt | 1.2 V | 27 °C | wcs |
| tt_bcs | tt | 1.2 V | 27 °C | bcs |

Verdict: fail (3 binding rows missed or not measured, exit status 1). Stretch rows (s11_spread, nf_top_stretch) are printed and gate nothing.

```
gain ff_hot_low: gain_top_db=22.321..22.77, step_db=5.6695..6.2719, range_db=17.42..17.707
gain ss_cold_bcs: gain_top_db=22.751..23.193, step_db=5.7946..6.5056, range_db=17.998..18.126
gain ff_cold_wcs: gain_top_db=22.945..23.883, step_db=5.7101..6.23, range_db=17.513..17.694
gain tt_wcs: gain_top_db=22.442..23.39, step_db=5.7236..6.1497, range_db=17.473..17.645
gain tt_bcs: gain_top_db=22.569..22.931, step_db=5.7688..6.5255, range_db=17.931..18.105
gain ff_hot_low mismatch: 2 of 20 runs failed: the post of bench gain exited with 1: operating point check failed: replica cascode sits 45 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/gain/ff_hot_low_sample_1/post.log
gain ss_cold_bcs mismatch: 2 of 20 runs failed: the post of bench gain exited with 1: operating point check failed: M1 carries 5.400 mA, not 6.0 mA within 10%; see build/signoff/crossings/spec/gain/ss_cold_bcs_sample_7/post.log
gain ff_cold_wcs mismatch: gain_top_db=22.81..24.063(sigma 0.328), step_db=5.6257..6.2686(sigma 0.187), range_db=17.332..17.817(sigma 0.0928)
gain tt_wcs mismatch: gain_top_db=22.315..23.566(sigma 0.33), step_db=5.6449..6.178(sigma 0.146), range_db=17.314..17.748(sigma 0.0848)
gain tt_bcs mismatch: gain_top_db=22.462..23.134(sigma 0.151), step_db=5.6905..6.5656(sigma 0.322), range_db=17.776..18.215(sigma 0.0848)
sp ff_hot_low: s11_db=-24.349..-19.772, s11_spread_db=0.23176..2.7561, mu_min=1.5602, i_follower_ma=3.0936
sp ss_cold_bcs: s11_db=-21.393..-14.454, s11_spread_db=1.1991..2.4948, mu_min=1.5979, i_follower_ma=2.9188
sp ff_cold_wcs: s11_db=-31.012..-21.002, s11_spread_db=1.5306..4.6408, mu_min=1.5467, i_follower_ma=3.1086
sp tt_wcs: s11_db=-25.997..-20.004, s11_spread_db=0.50083..2.0744, mu_min=1.5315, i_follower_ma=3.0521
sp tt_bcs: s11_db=-22.307..-14.677, s11_spread_db=1.4738..3.0411, mu_min=1.6074, i_follower_ma=2.9622
noise ff_hot_low: nf_db=2.3775..2.4006
noise ss_cold_bcs: nf_db=1.5246..1.5278
noise ff_cold_wcs: nf_db=1.5006..1.5286
noise tt_wcs: nf_db=1.9115..1.9473
noise tt_bcs: nf_db=1.9128..1.9166
model ff_hot_low: im3_slope_c3=3.0977, im3_slope_c2=3.0511, im3_slope_c1=3.0362, im3_slope_c0=3.0454, iip3_transistor_dbm=-8.9279, iip3_dbm=-8.9575, gain_error_db=0.019657
model ss_cold_bcs: im3_slope_c3=3.0677, im3_slope_c2=3.051, im3_slope_c1=3.0533, im3_slope_c0=3.0641, iip3_transistor_dbm=-6.1674, iip3_dbm=-6.1702, gain_error_db=0.032808
model ff_cold_wcs: im3_slope_c3=3.0931, im3_slope_c2=3.0584, im3_slope_c1=3.0319, im3_slope_c0=3.043, iip3_transistor_dbm=-7.1346, iip3_dbm=-7.1732, gain_error_db=0.049748
model tt_wcs: im3_slope_c3=3.0825, im3_slope_c2=3.0475, im3_slope_c1=3.0295, im3_slope_c0=3.0406, iip3_transistor_dbm=-6.8351, iip3_dbm=-6.874, gain_error_db=0.051274
model tt_bcs: im3_slope_c3=3.0919, im3_slope_c2=3.0527, im3_slope_c1=3.0416, im3_slope_c0=3.0622, iip3_transistor_dbm=-5.935, iip3_dbm=-5.9442, gain_error_db=0.026756
power ff_hot_low: pdc_w=0.011304, idle_power_w=0.011304, pdc_mw=11.304
power ss_cold_bcs: pdc_w=0.010351, idle_power_w=0.010351, pdc_mw=10.351
power ff_cold_wcs: pdc_w=0.013671, idle_power_w=0.013671, pdc_mw=13.671
power tt_wcs: pdc_w=0.012241, idle_power_w=0.012241, pdc_mw=12.241
power tt_bcs: pdc_w=0.011923, idle_power_w=0.011923, pdc_mw=11.923
startup ff_hot_low: i_m1_ma=6.2792
startup ss_cold_bcs: i_m1_ma=5.6428
startup ff_cold_wcs: i_m1_ma=6.1602
startup tt_wcs: i_m1_ma=6.0772
startup tt_bcs: i_m1_ma=5.9175
tran ff_hot_low: step_error_db=0.33852, gain_top_db=22.58..22.581, settle_ns=25.14..31.215, casc_min_v=0.43226, m1_headroom_mv=174.21
tran ss_cold_bcs: step_error_db=0.43854, gain_top_db=23.055..23.055, settle_ns=27.944..33.551, casc_min_v=0.34998, m1_headroom_mv=136.54
tran ff_cold_wcs: step_error_db=0.31098, gain_top_db=23.408..23.41, settle_ns=13.925..16.262, casc_min_v=0.62907, m1_headroom_mv=411.85
tran tt_wcs: step_error_db=0.29749, gain_top_db=22.912..22.915, settle_ns=23.271..27.009, casc_min_v=0.49133, m1_headroom_mv=260.76
tran tt_bcs: step_error_db=0.43925, gain_top_db=22.83..22.83, settle_ns=18.598..23.271, casc_min_v=0.49633, m1_headroom_mv=267.61
row gain_top, met on the schematic: 22.3206 dB (at least 16) at ff_hot_low; 35 values from 22.321 to 23.883
row gain_step, not measured: 4 of 100 runs gave no value: at ff_hot_low sample 1, the post of bench gain exited with 1: operating point check failed: replica cascode sits 45 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/gain/ff_hot_low_sample_1/post.log
row gain_range, not measured: 4 of 100 runs gave no value: at ff_hot_low sample 1, the post of bench gain exited with 1: operating point check failed: replica cascode sits 45 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/gain/ff_hot_low_sample_1/post.log
row s11, met on the schematic: -14.4541 dB (at most -10) at ss_cold_bcs; 140 values from -31.012 to -14.454
row s11_spread, missed on the schematic: 4.64078 dB (at most 1) at ff_cold_wcs; 35 values from 0.23176 to 4.6408, 31 outside
row stability, met on the schematic: 1.53153 (at least 1) at tt_wcs; 5 values from 1.5315 to 1.6074
row nf_top, met on the schematic: 2.40057 dB (at most 4.5) at ff_hot_low; 34 values from 1.5006 to 2.4006
row nf_top_stretch, met on the schematic: 2.40057 dB (at most 3) at ff_hot_low; 34 values from 1.5006 to 2.4006
row iip3_top, met on the schematic: -8.9575 dBm (at least -12) at ff_hot_low; 5 values from -8.9575 to -5.9442
row model_gain, met on the schematic: 0.0512736 dB (at most 0.5) at tt_wcs; 5 values from 0.019657 to 0.051274
row power, met on the schematic: 13.6705 mW (at most 14) at ff_cold_wcs; 5 values from 10.351 to 13.671
row startup, met on the schematic: 5.64283 mA (at least 5) at ss_cold_bcs; 5 values from 5.6428 to 6.2792
row m1_headroom, met on the schematic: 136.54 mV (at least 50) at ss_cold_bcs; 5 values from 136.54 to 411.85
row function_typical, met on the schematic: 0.439246 dB (at most 1.5) at tt_bcs; 5 values from 0.29749 to 0.43925
row function_corners, met on the schematic: 0.439246 dB (at most 1.5) at tt_bcs; 5 values from 0.29749 to 0.43925
Not a sign-off. Schematic of lna_drv, lna_load, lna_buf; runs in build/signoff/crossings/spec
input ff_hot_low: s11_db=-21.538..-19.953
input ss_cold_bcs: s11_db=-20.621..-15.487
input ff_cold_wcs: s11_db=-28.113..-21.285
input tt_wcs: s11_db=-23.985..-19.639
input tt_bcs: s11_db=-20.979..-15.722
steer ff_hot_low mismatch: step_db=5.7129..6.5379(sigma 0.288)
steer ss_cold_bcs mismatch: step_db=5.7392..6.5949(sigma 0.297)
steer ff_cold_wcs mismatch: step_db=5.6967..6.6834(sigma 0.344)
steer tt_wcs mismatch: step_db=5.7242..6.594(sigma 0.302)
steer tt_bcs mismatch: step_db=5.7242..6.594(sigma 0.302)
bias ff_hot_low mismatch: mirror_error_pct=0.31034..7.9116(sigma 1.98), i_m1_ma=5.9248..6.4747(sigma 0.138), casc_v=0.46661..0.48145(sigma 0.00369), replica_margin_mv=52.936..72.802(sigma 5.95)
bias ss_cold_bcs mismatch: mirror_error_pct=3.1771..12.575(sigma 2.35), i_m1_ma=5.2455..5.8094(sigma 0.141), casc_v=0.38291..0.39568(sigma 0.0031), replica_margin_mv=336.04..357.97(sigma 6.18)
bias ff_cold_wcs mismatch: mirror_error_pct=0.67653..6.208(sigma 1.56), i_m1_ma=5.7668..6.3725(sigma 0.159), casc_v=0.68569..0.69803(sigma 0.0032), replica_margin_mv=113.68..143.49(sigma 8.48)
bias tt_wcs mismatch: mirror_error_pct=0.012647..4.72(sigma 1.56), i_m1_ma=5.7168..6.2692(sigma 0.144), casc_v=0.53414..0.54727(sigma 0.00339), replica_margin_mv=152.9..176.95(sigma 6.95)
bias tt_bcs mismatch: mirror_error_pct=0.096803..7.4538(sigma 1.98), i_m1_ma=5.5528..6.0926(sigma 0.14), casc_v=0.53794..0.55111(sigma 0.00334), replica_margin_mv=211.16..232.77(sigma 6.26)
row input_s11, met: -15.4871 dB (at most -10) at ss_cold_bcs; 35 values from -28.113 to -15.487
row steer_step, met: 6.68341 dB (at least 4.5, at most 7.5) at ff_cold_wcs sample 4; 2100 values from 5.6967 to 6.6834
row bias_mirror, missed: 12.5753 % (at most 10) at ss_cold_bcs sample 17; 100 values from 0.012647 to 12.575, 2 outside
Not a sign-off. Extracted netlists; runs in build/signoff/crossings_core/spec
```
