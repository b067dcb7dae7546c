# Thermal noise of the poly resistors

The resnoise bench drives an rppd and an rsil (0.5 µm by 20 µm each) with a 1 A AC current and compares their .noise output density with 4kT·Re(Z). Both ratios came out 1 (rppd_noise_ratio and rsil_noise_ratio) at tt in `signoff sim signoff/kaolna.toml resnoise --corner tt` on commit 1bc7af6, so the kit's rppd and rsil make thermal noise in .noise and the noise figures need no correction.
