# Crossings

Written by bench/crossings.sh (make crossings) at commit 0e84999, with the drawn cells (lna_input, lna_steer, lna_bias) from their extracted netlists and the other leaves from their schematics, from the command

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
gain ff_hot_low: gain_top_db=19.18..19.408, step_db=5.7386..6.3751, range_db=17.746..17.912
gain ss_cold_bcs: gain_top_db=18.929..19.448, step_db=5.8324..6.3916, range_db=18.047..18.082
gain ff_cold_wcs: gain_top_db=19.757..20.485, step_db=5.7731..6.3739, range_db=17.819..17.934
gain tt_wcs: gain_top_db=19.327..20.083, step_db=5.782..6.2954, range_db=17.766..17.88
gain tt_bcs: gain_top_db=18.859..19.323, step_db=5.8131..6.4325, range_db=18.035..18.091
sp ff_hot_low: s11_db=-20.961..-19.465, s11_spread_db=0.47318..1.2973, mu_min=1.5824, i_follower_ma=3.0997
sp ss_cold_bcs: s11_db=-21.267..-16.507, s11_spread_db=0.37943..0.74163, mu_min=1.6268, i_follower_ma=2.9574
sp ff_cold_wcs: s11_db=-27.486..-20.493, s11_spread_db=1.7162..2.4447, mu_min=1.5651, i_follower_ma=2.9736
sp tt_wcs: s11_db=-22.504..-18.264, s11_spread_db=1.1815..1.4229, mu_min=1.5509, i_follower_ma=3.0137
sp tt_bcs: s11_db=-21.746..-16.702, s11_spread_db=0.50104..0.92927, mu_min=1.6375, i_follower_ma=3.0724
noise ff_hot_low: nf_db=2.9797..3.063
noise ss_cold_bcs: nf_db=1.8178..1.8408
noise ff_cold_wcs: nf_db=1.9279..2.0117
noise tt_wcs: nf_db=2.4695..2.5731
noise tt_bcs: nf_db=2.2587..2.2865
startup ff_hot_low: i_m1_ma=6.3945
startup ss_cold_bcs: i_m1_ma=5.8837
startup ff_cold_wcs: i_m1_ma=6.1123
startup tt_wcs: i_m1_ma=6.1304
startup tt_bcs: i_m1_ma=6.116
tran ff_hot_low: step_error_db=0.28187, gain_top_db=19.339..19.341, settle_ns=28.878..34.953, casc_min_v=0.35485
tran ss_cold_bcs: step_error_db=0.36978, gain_top_db=19.258..19.259, settle_ns=31.682..36.355, casc_min_v=0.28522
tran ff_cold_wcs: step_error_db=0.27908, gain_top_db=20.133..20.137, settle_ns=14.86..17.196, casc_min_v=0.57372
tran tt_wcs: step_error_db=0.23864, gain_top_db=19.716..19.72, settle_ns=25.14..29.346, casc_min_v=0.42511
tran tt_bcs: step_error_db=0.40363, gain_top_db=19.159..19.16, settle_ns=20.467..24.206, casc_min_v=0.42673
row gain_top, met on the schematic: 18.8591 dB (at least 16) at tt_bcs; 35 values from 18.859 to 20.485
row s11, met on the schematic: -16.5066 dB (at most -10) at ss_cold_bcs; 140 values from -27.486 to -16.507
row s11_spread, missed on the schematic: 2.44468 dB (at most 1) at ff_cold_wcs; 35 values from 0.37943 to 2.4447, 17 outside
row stability, met on the schematic: 1.55087 (at least 1) at tt_wcs; 5 values from 1.5509 to 1.6375
row nf_top, met on the schematic: 3.06298 dB (at most 4.5) at ff_hot_low; 35 values from 1.8178 to 3.063
row nf_top_stretch, missed on the schematic: 3.06298 dB (at most 3) at ff_hot_low; 35 values from 1.8178 to 3.063, 5 outside
row startup, met on the schematic: 5.88367 mA (at least 5) at ss_cold_bcs; 5 values from 5.8837 to 6.3945
row function_typical, met on the schematic: 0.40363 dB (at most 1.5) at tt_bcs; 5 values from 0.23864 to 0.40363
row function_corners, met on the schematic: 0.40363 dB (at most 1.5) at tt_bcs; 5 values from 0.23864 to 0.40363
Not a sign-off. Schematic of lna_drv, lna_load, lna_buf; runs in build/signoff/crossings/spec
```
