# Extraction record

Written by bench/extraction.sh at commit 377038d-dirty. The noise bench runs at tt and ss_hot on three netlists of the core. The supply bench (bench/supply.sp) gives the impedance of the on-chip vdd (z_vdd_band_ohm across the band, z_vdd_peak_ohm and its frequency from 0.1 to 10 GHz), and the top-code gain with the cascode gates on the quiet supply vq (gain_quiet_db) and with vq tied to a copy of vdd (gain_tied_db); quiet_supply_gain_db is the least difference across the band.

Every run finished.

### Schematic

    signoff sim signoff/kaolna.toml noise --corner tt,ss_hot --schematic -j 2 --out build/extraction/schematic

```
noise tt: nf_db=1.9481..1.9595
noise ss_hot: nf_db=2.4886..2.5309
row nf_top, met on the schematic: 2.53085 dB (at most 4.5) at ss_hot; 14 values from 1.9481 to 2.5309
row nf_top_stretch, met on the schematic: 2.53085 dB (at most 3) at ss_hot; 14 values from 1.9481 to 2.5309
```

### Extracted, fingers joined into the schematic's instances (the signed-off netlists)

    signoff sim signoff/kaolna.toml noise --corner tt,ss_hot -j 2 --out build/extraction/joined

```
noise tt: nf_db=1.9002..1.9155
noise ss_hot: nf_db=2.444..2.4932
row nf_top, met on the schematic: 2.49324 dB (at most 4.5) at ss_hot; 14 values from 1.9002 to 2.4932
row nf_top_stretch, met on the schematic: 2.49324 dB (at most 3) at ss_hot; 14 values from 1.9002 to 2.4932
```

### Extracted, Magic's netlist of lna_input with 80 one-finger M1 devices

    signoff sim build/extraction/magic.toml noise --corner tt,ss_hot -j 2 --out build/extraction/magic

```
noise tt: nf_db=1.8113..1.8465
noise ss_hot: nf_db=2.3793..2.4552
row nf_top, met on the schematic: 2.45517 dB (at most 4.5) at ss_hot; 14 values from 1.8113 to 2.4552
row nf_top_stretch, met on the schematic: 2.45517 dB (at most 3) at ss_hot; 14 values from 1.8113 to 2.4552
```

### Supply bench on the extracted core

    signoff sim signoff/kaolna.toml supply --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5 --out build/extraction/supply

```
supply tt: z_vdd_band_ohm=5.4376..5.4646, vdd_ratio_quiet=0.74662..0.86977, vdd_ratio_tied=0.78256..0.90899, gain_quiet_db=23.137..23.446, gain_tied_db=23.069..23.351, z_vdd_peak_ohm=7.1196, z_vdd_peak_mhz=954.99, quiet_supply_gain_db=0.067593
supply ss_hot: z_vdd_band_ohm=6.5421..6.5585, vdd_ratio_quiet=0.64986..0.83144, vdd_ratio_tied=0.68732..0.87605, gain_quiet_db=21.641..22.63, gain_tied_db=21.6..22.558, z_vdd_peak_ohm=6.8698, z_vdd_peak_mhz=1380.4, quiet_supply_gain_db=0.041678
supply ss_cold: z_vdd_band_ohm=4.7452..4.7634, vdd_ratio_quiet=0.52487..0.67151, vdd_ratio_tied=0.54686..0.69766, gain_quiet_db=22.85..23.747, gain_tied_db=22.826..23.695, z_vdd_peak_ohm=7.0782, z_vdd_peak_mhz=870.96, quiet_supply_gain_db=0.024101
supply ff_cold: z_vdd_band_ohm=4.5793..4.638, vdd_ratio_quiet=0.74366..0.79677, vdd_ratio_tied=0.77301..0.82657, gain_quiet_db=23.128..23.468, gain_tied_db=23.022..23.386, z_vdd_peak_ohm=8.5531, z_vdd_peak_mhz=870.96, quiet_supply_gain_db=0.08241
supply ff_hot: z_vdd_band_ohm=6.1526..6.1964, vdd_ratio_quiet=0.9158..0.97917, vdd_ratio_tied=0.96755..1.0331, gain_quiet_db=22.232..22.489, gain_tied_db=22.113..22.382, z_vdd_peak_ohm=7.3263, z_vdd_peak_mhz=1047.1, quiet_supply_gain_db=0.10645
```

