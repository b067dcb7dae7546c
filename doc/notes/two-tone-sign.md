# Two-tone fit voided by a phase near 90 degrees

The first `make crossings` on the re-centred circuit (commit 97903ea's circuit, before the fix) left iip3_top and model_gain without a figure at ss, 1.08 V, −40 °C with bcs passives. The model bench refused the one-unit pattern because its IM3 changed sign between the two levels (+1.59 µV at −35 dBm, −9.21 µV at −30 dBm).

Cause: the two-tone reading gives each product a sign from its phase against the input tones. At the one-unit pattern the circuit's phase at the tones sits near 90°, and between the two levels it moved across that angle, so the fundamental turned sign too (−6.50 mV, then +11.54 mV). IM3 against its own fundamental had the same sign at both levels, which is what tells compression from expansion, and the IM3 rose 3.04 dB per dB.

Fix: kaolna/cubic.py refer_to_fundamental makes each level's fundamental positive and turns its IM3 with it, and the model bench and the two-tone bench fit those values. A real change of IM3's sign against the fundamental is still refused (tests/test_cubic.py). The same crossing then gave iip3_top −3.26 dBm and model_gain 0.060 dB, and runs/crossings.md passes. For the same reason the model keeps b1 positive in every pattern and takes only alpha3's sign against alpha1 from the measurement (kaolna/behaviour.py drive_coefficients).
