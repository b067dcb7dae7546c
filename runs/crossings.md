# Crossings

Written by bench/crossings.sh (make crossings) at commit 00664e1-dirty, with the drawn cells (lna_input, lna_steer, lna_bias) from their joined extracted netlists and the other leaves from their schematics. The benches that ran are gain sp noise power startup tran model of signoff/kaolna.toml and input steer bias of signoff/core.toml, every one with the mismatch samples of its rows, from the commands

    signoff sim bench/crossings.toml gain sp noise power startup tran model --corner ff_hot_low,ss_cold_bcs,ff_cold_wcs,tt_wcs,tt_bcs -j 4 --out build/signoff/crossings
    signoff sim bench/crossings_core.toml input steer bias --corner ff_hot_low,ss_cold_bcs,ff_cold_wcs,tt_wcs,tt_bcs -j 4 --out build/signoff/crossings_core

| Corner | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 105 °C | typical |
| ss_cold_bcs | ss | 1.08 V | −40 °C | bcs |
| ff_cold_wcs | ff | 1.32 V | −40 °C | wcs |
| tt_wcs | tt | 1.2 V | 27 °C | wcs |
| tt_bcs | tt | 1.2 V | 27 °C | bcs |

Verdict: fail (14 binding rows missed or not measured, exit status 1). Stretch rows (s11_spread, nf_top_stretch) are printed and gate nothing.

```
gain ff_hot_low: the post of bench gain exited with 1: operating point check failed: replica cascode sits 40 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/gain/ff_hot_low/post.log
gain ss_cold_bcs: the post of bench gain exited with 1: operating point check failed: M1 carries 5.398 mA, not 6.0 mA within 10%; see build/signoff/crossings/spec/gain/ss_cold_bcs/post.log
gain ff_cold_wcs: gain_top_db=22.934..23.873, step_db=5.7111..6.2286, range_db=17.514..17.695
gain tt_wcs: gain_top_db=22.44..23.389, step_db=5.724..6.1495, range_db=17.474..17.646
gain tt_bcs: gain_top_db=22.564..22.927, step_db=5.7692..6.5247, range_db=17.931..18.105
gain ff_hot_low mismatch: 20 of 20 runs failed: the post of bench gain exited with 1: operating point check failed: replica cascode sits 33 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/gain/ff_hot_low_sample_1/post.log
gain ss_cold_bcs mismatch: 12 of 20 runs failed: the post of bench gain exited with 1: operating point check failed: M1 carries 5.247 mA, not 6.0 mA within 10%; see build/signoff/crossings/spec/gain/ss_cold_bcs_sample_1/post.log
gain ff_cold_wcs mismatch: gain_top_db=22.801..24.038(sigma 0.327), step_db=5.6264..6.2659(sigma 0.186), range_db=17.33..17.819(sigma 0.0929)
gain tt_wcs mismatch: gain_top_db=22.316..23.545(sigma 0.329), step_db=5.6452..6.1792(sigma 0.146), range_db=17.313..17.75(sigma 0.0848)
gain tt_bcs mismatch: gain_top_db=22.452..23.12(sigma 0.151), step_db=5.69..6.5659(sigma 0.322), range_db=17.774..18.215(sigma 0.0848)
sp ff_hot_low: the post of bench sp exited with 1: operating point check failed: replica cascode sits 40 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/sp/ff_hot_low/post.log
sp ss_cold_bcs: the post of bench sp exited with 1: operating point check failed: M1 carries 5.398 mA, not 6.0 mA within 10%; see build/signoff/crossings/spec/sp/ss_cold_bcs/post.log
sp ff_cold_wcs: s11_db=-30.715..-20.963, s11_spread_db=1.4413..4.4625, mu_min=1.547, i_follower_ma=3.0924
sp tt_wcs: s11_db=-25.96..-19.993, s11_spread_db=0.4953..2.0598, mu_min=1.5323, i_follower_ma=3.0494
sp tt_bcs: s11_db=-22.287..-14.675, s11_spread_db=1.4685..3.0247, mu_min=1.6079, i_follower_ma=2.958
noise ff_hot_low: the post of bench noise exited with 1: operating point check failed: replica cascode sits 40 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/noise/ff_hot_low/post.log
noise ss_cold_bcs: the post of bench noise exited with 1: operating point check failed: M1 carries 5.398 mA, not 6.0 mA within 10%; see build/signoff/crossings/spec/noise/ss_cold_bcs/post.log
noise ff_cold_wcs: nf_db=1.5022..1.5303
noise tt_wcs: nf_db=1.912..1.9479
noise tt_bcs: nf_db=1.9137..1.9175
model ff_hot_low: the command of bench model exited with 1: operating point check failed: replica cascode sits 40 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/model/ff_hot_low/command.log
model ss_cold_bcs: the command of bench model exited with 1: operating point check failed: M1 carries 5.398 mA, not 6.0 mA within 10%; see build/signoff/crossings/spec/model/ss_cold_bcs/command.log
model ff_cold_wcs: im3_slope_c3=3.0921, im3_slope_c2=3.058, im3_slope_c1=3.032, im3_slope_c0=3.0434, iip3_transistor_dbm=-7.1265, iip3_dbm=-7.1651, gain_error_db=0.049825
model tt_wcs: im3_slope_c3=3.0822, im3_slope_c2=3.0472, im3_slope_c1=3.0293, im3_slope_c0=3.0408, iip3_transistor_dbm=-6.8279, iip3_dbm=-6.8668, gain_error_db=0.0513
model tt_bcs: im3_slope_c3=3.0916, im3_slope_c2=3.053, im3_slope_c1=3.0425, im3_slope_c0=3.0609, iip3_transistor_dbm=-5.9227, iip3_dbm=-5.9319, gain_error_db=0.026756
power ff_hot_low: the post of bench power exited with 1: operating point check failed: replica cascode sits 40 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/power/ff_hot_low/post.log
power ss_cold_bcs: the post of bench power exited with 1: operating point check failed: M1 carries 5.398 mA, not 6.0 mA within 10%; see build/signoff/crossings/spec/power/ss_cold_bcs/post.log
power ff_cold_wcs: pdc_w=0.01359, idle_power_w=0.01359, pdc_mw=13.59
power tt_wcs: pdc_w=0.012221, idle_power_w=0.012221, pdc_mw=12.221
power tt_bcs: pdc_w=0.011891, idle_power_w=0.011891, pdc_mw=11.891
startup ff_hot_low: the post of bench startup exited with 1: operating point check failed: replica cascode sits 40 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/startup/ff_hot_low/post.log
startup ss_cold_bcs: the post of bench startup exited with 1: operating point check failed: M1 carries 5.398 mA, not 6.0 mA within 10%; see build/signoff/crossings/spec/startup/ss_cold_bcs/post.log
startup ff_cold_wcs: i_m1_ma=6.1263
startup tt_wcs: i_m1_ma=6.0695
startup tt_bcs: i_m1_ma=5.9025
tran ff_hot_low: the post of bench tran exited with 1: operating point check failed: replica cascode sits 40 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/tran/ff_hot_low/post.log
tran ss_cold_bcs: the post of bench tran exited with 1: operating point check failed: M1 carries 5.398 mA, not 6.0 mA within 10%; see build/signoff/crossings/spec/tran/ss_cold_bcs/post.log
tran ff_cold_wcs: step_error_db=0.31006, gain_top_db=23.397..23.399, settle_ns=13.925..16.262, casc_min_v=0.62933, m1_headroom_mv=412.52
tran tt_wcs: step_error_db=0.29713, gain_top_db=22.91..22.913, settle_ns=23.271..27.009, casc_min_v=0.49106, m1_headroom_mv=260.59
tran tt_bcs: step_error_db=0.4386, gain_top_db=22.825..22.826, settle_ns=18.598..23.738, casc_min_v=0.49625, m1_headroom_mv=267.7
row gain_top, not measured: 2 of 5 runs gave no value: at ff_hot_low, the post of bench gain exited with 1: operating point check failed: replica cascode sits 40 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/gain/ff_hot_low/post.log
row gain_step, not measured: 32 of 100 runs gave no value: at ff_hot_low sample 1, the post of bench gain exited with 1: operating point check failed: replica cascode sits 33 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/gain/ff_hot_low_sample_1/post.log
row gain_range, not measured: 32 of 100 runs gave no value: at ff_hot_low sample 1, the post of bench gain exited with 1: operating point check failed: replica cascode sits 33 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/gain/ff_hot_low_sample_1/post.log
row s11, not measured: 2 of 5 runs gave no value: at ff_hot_low, the post of bench sp exited with 1: operating point check failed: replica cascode sits 40 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/sp/ff_hot_low/post.log
row s11_spread, not measured: 2 of 5 runs gave no value: at ff_hot_low, the post of bench sp exited with 1: operating point check failed: replica cascode sits 40 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/sp/ff_hot_low/post.log
row stability, not measured: 2 of 5 runs gave no value: at ff_hot_low, the post of bench sp exited with 1: operating point check failed: replica cascode sits 40 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/sp/ff_hot_low/post.log
row nf_top, not measured: 2 of 5 runs gave no value: at ff_hot_low, the post of bench noise exited with 1: operating point check failed: replica cascode sits 40 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/noise/ff_hot_low/post.log
row nf_top_stretch, not measured: 2 of 5 runs gave no value: at ff_hot_low, the post of bench noise exited with 1: operating point check failed: replica cascode sits 40 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/noise/ff_hot_low/post.log
row iip3_top, not measured: 2 of 5 runs gave no value: at ff_hot_low, the command of bench model exited with 1: operating point check failed: replica cascode sits 40 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/model/ff_hot_low/command.log
row model_gain, not measured: 2 of 5 runs gave no value: at ff_hot_low, the command of bench model exited with 1: operating point check failed: replica cascode sits 40 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/model/ff_hot_low/command.log
row power, not measured: 2 of 5 runs gave no value: at ff_hot_low, the post of bench power exited with 1: operating point check failed: replica cascode sits 40 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/power/ff_hot_low/post.log
row startup, not measured: 2 of 5 runs gave no value: at ff_hot_low, the post of bench startup exited with 1: operating point check failed: replica cascode sits 40 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/startup/ff_hot_low/post.log
row m1_headroom, not measured: 2 of 5 runs gave no value: at ff_hot_low, the post of bench tran exited with 1: operating point check failed: replica cascode sits 40 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/tran/ff_hot_low/post.log
row function_typical, not measured: 2 of 5 runs gave no value: at ff_hot_low, the post of bench tran exited with 1: operating point check failed: replica cascode sits 40 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/tran/ff_hot_low/post.log
row function_corners, not measured: 2 of 5 runs gave no value: at ff_hot_low, the post of bench tran exited with 1: operating point check failed: replica cascode sits 40 mV above its Vdsat, under 50 mV; see build/signoff/crossings/spec/tran/ff_hot_low/post.log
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
bias ff_hot_low mismatch: 18 of 20 runs failed: the post of bench bias exited with 1: operating point check failed: replica cascode 45.4 mV above its Vdsat, under 50 mV; see build/signoff/crossings_core/spec/bias/ff_hot_low_sample_1/post.log
bias ss_cold_bcs mismatch: mirror_error_pct=6.5344..14.122(sigma 2.02), i_m1_ma=5.1527..5.6079(sigma 0.121), casc_v=0.38675..0.39771(sigma 0.00265), replica_margin_mv=360.3..387.04(sigma 7.14)
bias ff_cold_wcs mismatch: mirror_error_pct=0.1354..5.9602(sigma 1.65), i_m1_ma=5.7985..6.3576(sigma 0.151), casc_v=0.68538..0.69717(sigma 0.0031), replica_margin_mv=137.82..177.37(sigma 10.6)
bias tt_wcs mismatch: mirror_error_pct=0.0053912..4.7556(sigma 1.45), i_m1_ma=5.7677..6.2853(sigma 0.139), casc_v=0.53333..0.5459(sigma 0.00329), replica_margin_mv=152.76..186.01(sigma 8.83)
bias tt_bcs mismatch: mirror_error_pct=0.037997..6.3789(sigma 1.96), i_m1_ma=5.6173..6.1147(sigma 0.132), casc_v=0.53712..0.54954(sigma 0.00318), replica_margin_mv=211.45..241(sigma 7.87)
row input_s11, met: -15.4871 dB (at most -10) at ss_cold_bcs; 35 values from -28.113 to -15.487
row steer_step, met: 6.68341 dB (at least 4.5, at most 7.5) at ff_cold_wcs sample 4; 2100 values from 5.6967 to 6.6834
row bias_mirror, not measured: 18 of 100 runs gave no value: at ff_hot_low sample 1, the post of bench bias exited with 1: operating point check failed: replica cascode 45.4 mV above its Vdsat, under 50 mV; see build/signoff/crossings_core/spec/bias/ff_hot_low_sample_1/post.log
Not a sign-off. Extracted netlists; runs in build/signoff/crossings_core/spec
```
