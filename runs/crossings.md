# Crossings

Written by bench/crossings.sh (make crossings) at commit 97903ea-dirty, with the drawn cells (lna_input, lna_steer, lna_bias, lna_load, lna_buf) from their extracted netlists and the other leaves from their schematics. The benches that ran are gain sp noise power startup tran model loop standby wake of signoff/kaolna.toml and input steer bias of signoff/core.toml, every one with the mismatch samples of its rows, from the commands

    signoff sim bench/crossings.toml gain sp noise power startup tran model loop standby wake --corner ff_hot_low,ss_cold_bcs,ff_cold_wcs,tt_wcs,tt_bcs -j 4 --out build/signoff/crossings
    signoff sim bench/crossings_core.toml input steer bias --corner ff_hot_low,ss_cold_bcs,ff_cold_wcs,tt_wcs,tt_bcs -j 4 --out build/signoff/crossings_core

| Corner | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 105 °C | typical |
| ss_cold_bcs | ss | 1.08 V | −40 °C | bcs |
| ff_cold_wcs | ff | 1.32 V | −40 °C | wcs |
| tt_wcs | tt | 1.2 V | 27 °C | wcs |
| tt_bcs | tt | 1.2 V | 27 °C | bcs |

Verdict: pass (0 binding rows missed or not measured, exit status 1). Stretch rows (s11_spread, nf_top_stretch) are printed and gate nothing, and so are the rows limited to tt (power, function_typical, standby_typical), whose limits do not apply at a crossing.

Bias over every run and sample of the benches of signoff/kaolna.toml, then of the bias bench of signoff/core.toml, from the operating-point lines of their post logs (python3 -m kaolna.opsummary):

```
ff_cold_wcs: 28 runs, M1 5.772 to 6.377 mA, follower 2.989 to 3.147 mA, least bias-loop margin 119 mV (Mrc)
ff_hot_low: 28 runs, M1 5.914 to 6.395 mA, follower 2.966 to 3.090 mA, least bias-loop margin 56 mV (Mrc)
ss_cold_bcs: 28 runs, M1 5.479 to 6.038 mA, follower 2.900 to 3.061 mA, least bias-loop margin 74 mV (Mprep)
tt_bcs: 28 runs, M1 5.713 to 6.248 mA, follower 2.921 to 3.059 mA, least bias-loop margin 78 mV (Mprep)
tt_wcs: 28 runs, M1 5.779 to 6.318 mA, follower 2.978 to 3.119 mA, least bias-loop margin 119 mV (Mprep)
ff_cold_wcs: 41 runs, least bias-loop margin 126 mV (Mrc)
ff_hot_low: 41 runs, least bias-loop margin 63 mV (Mrc)
ss_cold_bcs: 41 runs, least bias-loop margin 72 mV (Mprep)
tt_bcs: 41 runs, least bias-loop margin 75 mV (Mprep)
tt_wcs: 41 runs, least bias-loop margin 117 mV (Mprep)
```

```
gain ff_hot_low: gain_top_db=18.601..18.819, step_db=5.7746..6.1805, range_db=17.643..17.789, fine_error_db=0.27278..0.41865, fine_rise_db=1.2613..1.3044
gain ss_cold_bcs: gain_top_db=18.913..19.227, step_db=5.8508..6.2914, range_db=17.945..18.008, fine_error_db=0.31448..0.35712, fine_rise_db=1.316..1.3338
gain ff_cold_wcs: gain_top_db=19.8..20.326, step_db=5.7893..6.2017, range_db=17.71..17.823, fine_error_db=0.27212..0.35154, fine_rise_db=1.2726..1.3118
gain tt_wcs: gain_top_db=19.264..19.812, step_db=5.7978..6.1434, range_db=17.674..17.783, fine_error_db=0.27897..0.38812, fine_rise_db=1.2474..1.285
gain tt_bcs: gain_top_db=18.648..18.919, step_db=5.832..6.2995, range_db=17.903..17.986, fine_error_db=0.31074..0.36683, fine_rise_db=1.3172..1.3406
gain ff_hot_low mismatch: gain_top_db=18.5..19.036(sigma 0.116), step_db=5.7042..6.2117(sigma 0.154), range_db=17.507..17.878(sigma 0.0738), fine_error_db=0.24593..0.55521(sigma 0.0649), fine_rise_db=1.2512..1.3223(sigma 0.0158)
gain ss_cold_bcs mismatch: gain_top_db=18.825..19.453(sigma 0.138), step_db=5.7715..6.3393(sigma 0.194), range_db=17.772..18.128(sigma 0.0689), fine_error_db=0.27717..0.40338(sigma 0.0251), fine_rise_db=1.3019..1.3561(sigma 0.00971)
gain ff_cold_wcs mismatch: gain_top_db=19.704..20.557(sigma 0.199), step_db=5.7069..6.2531(sigma 0.162), range_db=17.529..17.95(sigma 0.0797), fine_error_db=0.22464..0.53279(sigma 0.0559), fine_rise_db=1.2584..1.3358(sigma 0.0156)
gain tt_wcs mismatch: gain_top_db=19.166..20.03(sigma 0.205), step_db=5.7213..6.184(sigma 0.131), range_db=17.516..17.889(sigma 0.0716), fine_error_db=0.21353..0.54608(sigma 0.0675), fine_rise_db=1.2357..1.305(sigma 0.0144)
gain tt_bcs mismatch: gain_top_db=18.556..19.154(sigma 0.129), step_db=5.7547..6.3418(sigma 0.202), range_db=17.741..18.095(sigma 0.0676), fine_error_db=0.28988..0.41512(sigma 0.0263), fine_rise_db=1.3039..1.3621(sigma 0.0107)
sp ff_hot_low: s11_db=-23.716..-19.678, s11_spread_db=0.26543..1.6144, mu_min=1.5799, i_follower_ma=3.006
sp ss_cold_bcs: s11_db=-20.431..-14.463, s11_spread_db=0.80152..1.5282, mu_min=1.6323, i_follower_ma=2.9538
sp ff_cold_wcs: s11_db=-30.593..-21.651, s11_spread_db=0.87549..3.2337, mu_min=1.5727, i_follower_ma=3.0438
sp tt_wcs: s11_db=-25.77..-20.416, s11_spread_db=0.35241..1.6176, mu_min=1.5522, i_follower_ma=3.0245
sp tt_bcs: s11_db=-21.091..-14.69, s11_spread_db=0.95393..1.8084, mu_min=1.6371, i_follower_ma=2.9671
noise ff_hot_low: nf_db=2.5472..2.5751
noise ss_cold_bcs: nf_db=1.6193..1.6214
noise ff_cold_wcs: nf_db=1.5884..1.6192
noise tt_wcs: nf_db=2.028..2.0677
noise tt_bcs: nf_db=2.038..2.0404
model ff_hot_low: im3_slope_c3=3.0526, im3_slope_c2=3.0292, im3_slope_c1=3.0353, im3_slope_c0=3.0431, iip3_transistor_dbm=-4.5221, iip3_dbm=-4.5304, gain_error_db=0.04939
model ss_cold_bcs: im3_slope_c3=3.0258, im3_slope_c2=3.0419, im3_slope_c1=3.0567, im3_slope_c0=3.055, iip3_transistor_dbm=-3.2353, iip3_dbm=-3.2633, gain_error_db=0.060036
model ff_cold_wcs: im3_slope_c3=3.0245, im3_slope_c2=3.0281, im3_slope_c1=3.039, im3_slope_c0=3.0409, iip3_transistor_dbm=-3.2935, iip3_dbm=-3.2837, gain_error_db=0.080325
model tt_wcs: im3_slope_c3=3.0162, im3_slope_c2=3.0268, im3_slope_c1=3.0287, im3_slope_c0=3.0374, iip3_transistor_dbm=-3.2507, iip3_dbm=-3.2404, gain_error_db=0.075163
model tt_bcs: im3_slope_c3=3.0284, im3_slope_c2=3.0365, im3_slope_c1=3.0456, im3_slope_c0=3.0554, iip3_transistor_dbm=-2.1171, iip3_dbm=-2.1461, gain_error_db=0.05704
power ff_hot_low: pdc_w=0.011095, idle_power_w=0.011095, pdc_mw=11.095
power ss_cold_bcs: pdc_w=0.01057, idle_power_w=0.01057, pdc_mw=10.57
power ff_cold_wcs: pdc_w=0.013507, idle_power_w=0.013507, pdc_mw=13.507
power tt_wcs: pdc_w=0.012213, idle_power_w=0.012214, pdc_mw=12.213
power tt_bcs: pdc_w=0.012053, idle_power_w=0.012053, pdc_mw=12.053
startup ff_hot_low: i_m1_ma=6.1741
startup ss_cold_bcs: i_m1_ma=5.7858
startup ff_cold_wcs: i_m1_ma=6.0957
startup tt_wcs: i_m1_ma=6.0692
startup tt_bcs: i_m1_ma=6.0011
tran ff_hot_low: step_error_db=0.23765, gain_top_db=18.741..18.743, settle_ns=25.14..30.748, casc_min_v=0.43584, m1_headroom_mv=179.25
tran ss_cold_bcs: step_error_db=0.24464, gain_top_db=19.124..19.124, settle_ns=27.944..32.617, casc_min_v=0.3479, m1_headroom_mv=132.64
tran ff_cold_wcs: step_error_db=0.22785, gain_top_db=20.071..20.074, settle_ns=13.925..15.794, casc_min_v=0.63136, m1_headroom_mv=414.99
tran tt_wcs: step_error_db=0.21943, gain_top_db=19.548..19.551, settle_ns=22.804..26.542, casc_min_v=0.49254, m1_headroom_mv=262.15
tran tt_bcs: step_error_db=0.24428, gain_top_db=18.836..18.836, settle_ns=18.598..21.869, casc_min_v=0.49539, m1_headroom_mv=265.68
loop ff_hot_low: loop_pm_deg=87.808, vg_loop_pm_deg=87.808, vg_loop_fc_mhz=12.698, vbn_loop_pm_deg=89.511, vbn_loop_fc_mhz=33.273
loop ss_cold_bcs: loop_pm_deg=85.099, vg_loop_pm_deg=85.099, vg_loop_fc_mhz=15.454, vbn_loop_pm_deg=89.627, vbn_loop_fc_mhz=45.449
loop ff_cold_wcs: loop_pm_deg=86.062, vg_loop_pm_deg=86.062, vg_loop_fc_mhz=16.921, vbn_loop_pm_deg=89.32, vbn_loop_fc_mhz=47.928
loop tt_wcs: loop_pm_deg=87.774, vg_loop_pm_deg=87.774, vg_loop_fc_mhz=14.681, vbn_loop_pm_deg=89.733, vbn_loop_fc_mhz=40.183
loop tt_bcs: loop_pm_deg=85.289, vg_loop_pm_deg=85.289, vg_loop_fc_mhz=15.136, vbn_loop_pm_deg=88.743, vbn_loop_fc_mhz=39.283
standby ff_hot_low: standby_ua=3.029..3.1083, ibias_v=0.44185, rfout_v=0.0018881..0.0018881
standby ss_cold_bcs: standby_ua=0.0013096..0.0013213, ibias_v=0.50464, rfout_v=1.5778e-06..1.5779e-06
standby ff_cold_wcs: standby_ua=0.067478..0.067514, ibias_v=0.42622, rfout_v=0.00011384..0.00011384
standby tt_wcs: standby_ua=0.042456..0.044896, ibias_v=0.47132, rfout_v=3.8439e-05..3.8441e-05
standby tt_bcs: standby_ua=0.042456..0.044896, ibias_v=0.47132, rfout_v=3.1934e-05..3.1935e-05
wake ff_hot_low: wake_us=0.36399, m1_ma=6.1741, follower_ma=3.006, casc_v=0.47196
wake ss_cold_bcs: wake_us=0.40706, m1_ma=5.7859, follower_ma=2.9538, casc_v=0.38181
wake ff_cold_wcs: wake_us=0.37886, m1_ma=6.0957, follower_ma=3.0438, casc_v=0.68892
wake tt_wcs: wake_us=0.42799, m1_ma=6.0692, follower_ma=3.0245, casc_v=0.53656
wake tt_bcs: wake_us=0.34874, m1_ma=6.0011, follower_ma=2.9671, casc_v=0.53812
row gain_top, met on the schematic: 18.601 dB (at least 16) at ff_hot_low; 35 values from 18.601 to 20.326
row gain_step, met on the schematic: 6.34176 dB (at least 4.5, at most 7.5) at tt_bcs sample 20; 2099 values from 5.7042 to 6.3418
row gain_range, met on the schematic: 17.5066 dB (at least 16, at most 20) at ff_hot_low sample 13; 700 values from 17.507 to 18.128
row s11, met on the schematic: -14.4632 dB (at most -10) at ss_cold_bcs; 140 values from -30.593 to -14.463
row s11_spread, missed on the schematic: 3.23372 dB (at most 1) at ff_cold_wcs; 35 values from 0.26543 to 3.2337, 25 outside
row stability, met on the schematic: 1.55216 (at least 1) at tt_wcs; 5 values from 1.5522 to 1.6371
row nf_top, met on the schematic: 2.57514 dB (at most 4.5) at ff_hot_low; 35 values from 1.5884 to 2.5751
row nf_top_stretch, met on the schematic: 2.57514 dB (at most 3) at ff_hot_low; 35 values from 1.5884 to 2.5751
row iip3_top, met on the schematic: -4.53042 dBm (at least -12) at ff_hot_low; 5 values from -4.5304 to -2.1461
row model_gain, met on the schematic: 0.0803246 dB (at most 0.5) at ff_cold_wcs; 5 values from 0.04939 to 0.080325
row power, met on the schematic: 13.5073 mW (at most 14) at ff_cold_wcs; 5 values from 10.57 to 13.507
row startup, met on the schematic: 5.78584 mA (at least 5) at ss_cold_bcs; 5 values from 5.7858 to 6.1741
row m1_headroom, met on the schematic: 132.636 mV (at least 50) at ss_cold_bcs; 5 values from 132.64 to 414.99
row function_typical, met on the schematic: 0.244642 dB (at most 1.5) at ss_cold_bcs; 5 values from 0.21943 to 0.24464
row function_corners, met on the schematic: 0.244642 dB (at most 1.5) at ss_cold_bcs; 5 values from 0.21943 to 0.24464
row bias_loop_pm, met on the schematic: 85.0989 deg (at least 60) at ss_cold_bcs; 5 values from 85.099 to 87.808
row standby_typical, missed on the schematic: 3.10827 uA (at most 1) at ff_hot_low; 10 values from 0.0013096 to 3.1083, 2 outside
row standby, met on the schematic: 3.10827 uA (at most 20) at ff_hot_low; 10 values from 0.0013096 to 3.1083
row wake, met on the schematic: 0.427987 us (at most 2) at tt_wcs; 5 values from 0.34874 to 0.42799
row fine_gain, met on the schematic: 0.555206 dB (at most 1) at ff_hot_low sample 13; 700 values from 0.21353 to 0.55521
row fine_order, met on the schematic: 1.23566 dB (at least 0) at tt_wcs sample 13; 700 values from 1.2357 to 1.3621
Not a sign-off. Schematic of lna_drv; runs in build/signoff/crossings/spec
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
bias ff_hot_low mismatch: mirror_error_pct=0.097532..8.4054(sigma 1.88), i_m1_ma=5.8411..6.5043(sigma 0.142), casc_v=0.46612..0.48354(sigma 0.00375), replica_margin_mv=62.548..76.512(sigma 3.88)
bias ss_cold_bcs mismatch: mirror_error_pct=0.66136..9.6542(sigma 2.24), i_m1_ma=5.4207..6.1416(sigma 0.16), casc_v=0.37638..0.39183(sigma 0.00339), replica_margin_mv=295.76..312.5(sigma 4.63)
bias ff_cold_wcs mismatch: mirror_error_pct=0.45234..8.057(sigma 1.83), i_m1_ma=5.7077..6.4834(sigma 0.172), casc_v=0.68356..0.69914(sigma 0.00342), replica_margin_mv=126.46..149.69(sigma 5.99)
bias tt_wcs mismatch: mirror_error_pct=0.22456..7.1643(sigma 1.7), i_m1_ma=5.7056..6.4299(sigma 0.157), casc_v=0.53073..0.54744(sigma 0.00362), replica_margin_mv=150.89..168.98(sigma 4.83)
bias tt_bcs mismatch: mirror_error_pct=0.08116..6.0063(sigma 1.81), i_m1_ma=5.6396..6.3583(sigma 0.156), casc_v=0.53229..0.54897(sigma 0.00362), replica_margin_mv=194.04..209.4(sigma 4.25)
row input_s11, met: -15.4871 dB (at most -10) at ss_cold_bcs; 35 values from -28.113 to -15.487
row steer_step, met: 6.68341 dB (at least 4.5, at most 7.5) at ff_cold_wcs sample 4; 2100 values from 5.6967 to 6.6834
row bias_mirror, met: 9.65423 % (at most 10) at ss_cold_bcs sample 1; 100 values from 0.08116 to 9.6542
Not a sign-off. Extracted netlists; runs in build/signoff/crossings_core/spec
```
