# Crossings

Written by bench/crossings.sh (make crossings), on the schematic with estimated wire loads, from the command

    signoff sim bench/crossings.toml gain sp noise startup tran --corner ff_hot_low,ss_cold_bcs,ff_cold_wcs,tt_wcs,tt_bcs --samples 0 -j 4 --out build/signoff/crossings

| Corner | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 105 °C | typical |
| ss_cold_bcs | ss | 1.08 V | −40 °C | bcs |
| ff_cold_wcs | ff | 1.32 V | −40 °C | wcs |
| tt_wcs | tt | 1.2 V | 27 °C | wcs |
| tt_bcs | tt | 1.2 V | 27 °C | bcs |

Verdict: pass (0 binding rows missed or not measured, exit status 0). Stretch rows (s11_spread, nf_top_stretch) are printed and gate nothing.

```
gain ff_hot_low: gain_top_db=18.445..18.887, step_db=5.694..6.2548, range_db=17.516..17.771
gain ss_cold_bcs: gain_top_db=18.677..19.029, step_db=5.8292..6.4079, range_db=18.003..18.135
gain ff_cold_wcs: gain_top_db=18.74..19.674, step_db=5.7191..6.1805, range_db=17.523..17.688
gain tt_wcs: gain_top_db=18.358..19.306, step_db=5.7265..6.1112, range_db=17.484..17.642
gain tt_bcs: gain_top_db=18.599..18.894, step_db=5.8105..6.4436, range_db=17.984..18.142
sp ff_hot_low: s11_db=-23.506..-20.806, s11_spread_db=0.26816..1.7391, mu_min=1.6026, i_follower_ma=3.1
sp ss_cold_bcs: s11_db=-25.485..-17.749, s11_spread_db=1.1915..2.742, mu_min=1.6395, i_follower_ma=2.9576
sp ff_cold_wcs: s11_db=-29.693..-19.855, s11_spread_db=1.8063..4.0883, mu_min=1.5782, i_follower_ma=2.9755
sp tt_wcs: s11_db=-24.314..-18.419, s11_spread_db=1.2646..1.8998, mu_min=1.5673, i_follower_ma=3.0141
sp tt_bcs: s11_db=-26.384..-17.924, s11_spread_db=1.4238..3.3096, mu_min=1.6544, i_follower_ma=3.0727
noise ff_hot_low: nf_db=2.9944..3.08
noise ss_cold_bcs: nf_db=1.831..1.8537
noise ff_cold_wcs: nf_db=1.935..2.0208
noise tt_wcs: nf_db=2.4741..2.5801
noise tt_bcs: nf_db=2.2708..2.2982
startup ff_hot_low: i_m1_ma=6.3948
startup ss_cold_bcs: i_m1_ma=5.8839
startup ff_cold_wcs: i_m1_ma=6.1129
startup tt_wcs: i_m1_ma=6.1306
startup tt_bcs: i_m1_ma=6.1162
tran ff_hot_low: step_error_db=0.30859, gain_top_db=18.694..18.696, settle_ns=28.878..34.953, casc_min_v=0.35512
tran ss_cold_bcs: step_error_db=0.35378, gain_top_db=18.916..18.917, settle_ns=31.682..36.355, casc_min_v=0.28546
tran ff_cold_wcs: step_error_db=0.29933, gain_top_db=19.195..19.2, settle_ns=14.86..17.196, casc_min_v=0.57405
tran tt_wcs: step_error_db=0.29167, gain_top_db=18.822..18.826, settle_ns=25.608..29.346, casc_min_v=0.4254
tran tt_bcs: step_error_db=0.37964, gain_top_db=18.807..18.808, settle_ns=20.467..24.673, casc_min_v=0.42701
row gain_top, met on the schematic: 18.3578 dB (at least 16) at tt_wcs; 35 values from 18.358 to 19.674
row s11, met on the schematic: -17.7488 dB (at most -10) at ss_cold_bcs; 140 values from -29.693 to -17.749
row s11_spread, missed on the schematic: 4.08832 dB (at most 1) at ff_cold_wcs; 35 values from 0.26816 to 4.0883, 32 outside
row stability, met on the schematic: 1.56732 (at least 1) at tt_wcs; 5 values from 1.5673 to 1.6544
row nf_top, met on the schematic: 3.08003 dB (at most 4.5) at ff_hot_low; 35 values from 1.831 to 3.08
row nf_top_stretch, missed on the schematic: 3.08003 dB (at most 3) at ff_hot_low; 35 values from 1.831 to 3.08, 6 outside
row startup, met on the schematic: 5.8839 mA (at least 5) at ss_cold_bcs; 5 values from 5.8839 to 6.3948
row function_typical, met on the schematic: 0.379642 dB (at most 1.5) at tt_bcs; 5 values from 0.29167 to 0.37964
row function_corners, met on the schematic: 0.379642 dB (at most 1.5) at tt_bcs; 5 values from 0.29167 to 0.37964
Not a sign-off. Schematic of lna_input, lna_steer, lna_drv, lna_load, lna_bias and 1 more; runs in build/signoff/crossings/spec
```
