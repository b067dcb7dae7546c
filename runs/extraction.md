# Extraction record

Written by bench/extraction.sh at commit 208acb7. The noise bench runs at tt and ss_hot on three netlists of the core. The supply bench (bench/supply.sp) gives the impedance of the on-chip vdd (z_vdd_band_ohm across the band, z_vdd_peak_ohm and its frequency from 0.1 to 10 GHz), and the top-code gain with the cascode gates on the quiet supply vq (gain_quiet_db) and with vq tied to a copy of vdd (gain_tied_db); quiet_supply_gain_db is the least difference across the band.

Every run finished.

### Schematic

    signoff sim signoff/kaolna.toml noise --corner tt,ss_hot --schematic -j 2 --out build/extraction/schematic

```
noise tt: nf_db=2.3395..2.3972
noise ss_hot: nf_db=3.2992..3.4279
row nf_top, met on the schematic: 3.42792 dB (at most 4.5) at ss_hot; 14 values from 2.3395 to 3.4279
row nf_top_stretch, missed on the schematic: 3.42792 dB (at most 3) at ss_hot; 14 values from 2.3395 to 3.4279, 7 outside
```

### Extracted, M1 regrouped into its eight rfmode=1 instances (the signed-off netlist)

    signoff sim signoff/kaolna.toml noise --corner tt,ss_hot -j 2 --out build/extraction/regrouped

```
noise tt: nf_db=2.3373..2.4017
noise ss_hot: nf_db=3.3106..3.4483
row nf_top, met on the schematic: 3.44827 dB (at most 4.5) at ss_hot; 14 values from 2.3373 to 3.4483
row nf_top_stretch, missed on the schematic: 3.44827 dB (at most 3) at ss_hot; 14 values from 2.3373 to 3.4483, 7 outside
```

### Extracted, Magic's netlist with 80 one-finger M1 devices

    signoff sim build/extraction/magic.toml noise --corner tt,ss_hot -j 2 --out build/extraction/magic

```
noise tt: nf_db=2.1708..2.2413
noise ss_hot: nf_db=3.1661..3.3129
row nf_top, met on the schematic: 3.31288 dB (at most 4.5) at ss_hot; 14 values from 2.1708 to 3.3129
row nf_top_stretch, missed on the schematic: 3.31288 dB (at most 3) at ss_hot; 14 values from 2.1708 to 3.3129, 7 outside
```

### Supply bench on the extracted core

    signoff sim signoff/kaolna.toml supply --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/extraction/supply

```
supply tt: z_vdd_band_ohm=5.4702..5.5079, vdd_ratio_quiet=0.50009..0.56909, vdd_ratio_tied=0.52605..0.59811, gain_quiet_db=19.817..19.931, gain_tied_db=19.774..19.881, z_vdd_peak_ohm=7.1733, z_vdd_peak_mhz=954.99, quiet_supply_gain_db=0.042794
supply ss_hot: z_vdd_band_ohm=6.6234..6.6253, vdd_ratio_quiet=0.44202..0.55862, vdd_ratio_tied=0.46914..0.59168, gain_quiet_db=18.433..19.295, gain_tied_db=18.407..19.255, z_vdd_peak_ohm=6.9248, z_vdd_peak_mhz=1380.4, quiet_supply_gain_db=0.025638
supply ss_cold: z_vdd_band_ohm=4.7487..4.7757, vdd_ratio_quiet=0.3516..0.44115, vdd_ratio_tied=0.36666..0.45947, gain_quiet_db=19.582..20.288, gain_tied_db=19.562..20.254, z_vdd_peak_ohm=7.1321, z_vdd_peak_mhz=831.76, quiet_supply_gain_db=0.019849
supply ff_cold: z_vdd_band_ohm=4.5871..4.6506, vdd_ratio_quiet=0.47228..0.49927, vdd_ratio_tied=0.49282..0.52093, gain_quiet_db=19.248..19.715, gain_tied_db=19.191..19.666, z_vdd_peak_ohm=8.6297, z_vdd_peak_mhz=870.96, quiet_supply_gain_db=0.049583
```

