# Extraction record

Written by bench/extraction.sh at commit 00664e1-dirty. The noise bench runs at tt and ss_hot on three netlists of the core. The supply bench (bench/supply.sp) gives the impedance of the on-chip vdd (z_vdd_band_ohm across the band, z_vdd_peak_ohm and its frequency from 0.1 to 10 GHz), and the top-code gain with the cascode gates on the quiet supply vq (gain_quiet_db) and with vq tied to a copy of vdd (gain_tied_db); quiet_supply_gain_db is the least difference across the band.

A run failed; see the figures below.

### Schematic

    signoff sim signoff/kaolna.toml noise --corner tt,ss_hot --schematic -j 2 --out build/extraction/schematic

```
noise tt: nf_db=1.9487..1.9601
noise ss_hot: nf_db=2.4874..2.5296
row nf_top, met on the schematic: 2.52957 dB (at most 4.5) at ss_hot; 14 values from 1.9487 to 2.5296
row nf_top_stretch, met on the schematic: 2.52957 dB (at most 3) at ss_hot; 14 values from 1.9487 to 2.5296
```

### Extracted, fingers joined into the schematic's instances (the signed-off netlists)

    signoff sim signoff/kaolna.toml noise --corner tt,ss_hot -j 2 --out build/extraction/joined

```
noise tt: nf_db=1.9007..1.9161
noise ss_hot: nf_db=2.4427..2.4919
row nf_top, met on the schematic: 2.49189 dB (at most 4.5) at ss_hot; 14 values from 1.9007 to 2.4919
row nf_top_stretch, met on the schematic: 2.49189 dB (at most 3) at ss_hot; 14 values from 1.9007 to 2.4919
```

### Extracted, Magic's netlist of lna_input with 80 one-finger M1 devices

    signoff sim build/extraction/magic.toml noise --corner tt,ss_hot -j 2 --out build/extraction/magic

```
noise tt: ngspice: Error: no such device or model name n.xdut.xinput.xm1a.nsg13_lv_nmos, Error: no such device or model name n.xdut.xinput.xm1a.nsg13_lv_nmos and 1 more; see build/extraction/magic/spec/noise/tt/run.log
noise ss_hot: ngspice: Error: no such device or model name n.xdut.xinput.xm1a.nsg13_lv_nmos, Error: no such device or model name n.xdut.xinput.xm1a.nsg13_lv_nmos and 1 more; see build/extraction/magic/spec/noise/ss_hot/run.log
row nf_top, not measured: 2 of 2 runs gave no value: at tt, ngspice: Error: no such device or model name n.xdut.xinput.xm1a.nsg13_lv_nmos, Error: no such device or model name n.xdut.xinput.xm1a.nsg13_lv_nmos and 1 more; see build/extraction/magic/spec/noise/tt/run.log
row nf_top_stretch, not measured: 2 of 2 runs gave no value: at tt, ngspice: Error: no such device or model name n.xdut.xinput.xm1a.nsg13_lv_nmos, Error: no such device or model name n.xdut.xinput.xm1a.nsg13_lv_nmos and 1 more; see build/extraction/magic/spec/noise/tt/run.log
```

### Supply bench on the extracted core

    signoff sim signoff/kaolna.toml supply --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5 --out build/extraction/supply

```
supply tt: z_vdd_band_ohm=5.4392..5.4662, vdd_ratio_quiet=0.74655..0.86968, vdd_ratio_tied=0.78243..0.90884, gain_quiet_db=23.134..23.444, gain_tied_db=23.066..23.348, z_vdd_peak_ohm=7.1165, z_vdd_peak_mhz=954.99, quiet_supply_gain_db=0.068359
supply ss_hot: z_vdd_band_ohm=6.54..6.5564, vdd_ratio_quiet=0.65029..0.83192, vdd_ratio_tied=0.68771..0.87647, gain_quiet_db=21.651..22.64, gain_tied_db=21.609..22.568, z_vdd_peak_ohm=6.8638, z_vdd_peak_mhz=1380.4, quiet_supply_gain_db=0.042139
supply ss_cold: z_vdd_band_ohm=4.7438..4.7621, vdd_ratio_quiet=0.52304..0.66939, vdd_ratio_tied=0.54486..0.69535, gain_quiet_db=22.823..23.721, gain_tied_db=22.798..23.669, z_vdd_peak_ohm=7.0795, z_vdd_peak_mhz=870.96, quiet_supply_gain_db=0.024719
supply ff_cold: z_vdd_band_ohm=4.582..4.6408, vdd_ratio_quiet=0.74298..0.79594, vdd_ratio_tied=0.77228..0.8257, gain_quiet_db=23.113..23.455, gain_tied_db=23.007..23.372, z_vdd_peak_ohm=8.5498, z_vdd_peak_mhz=870.96, quiet_supply_gain_db=0.082974
supply ff_hot: z_vdd_band_ohm=6.1539..6.1976, vdd_ratio_quiet=0.91677..0.98024, vdd_ratio_tied=0.96848..1.0342, gain_quiet_db=22.243..22.499, gain_tied_db=22.124..22.391, z_vdd_peak_ohm=7.3204, z_vdd_peak_mhz=1047.1, quiet_supply_gain_db=0.10732
```

