# First cut refused at every corner but tt

The first whole run of signoff/kaolna.toml gave figures at tt only. At ss_hot the operating-point check refused the bias: the follower carried 2.00 mA against 3 mA, and V(ibias) sat at 0.886 V, above vdd − 0.2 V. At ss_cold and ff_cold the bench was refused as well, and 61 of 80 mismatch samples of the gain bench were refused, the first at tt sample 1 with M1 at 5.36 mA.

Cause: the cascode bias was a loop (the replica branch fed the PMOS mirror that made vcas, and vcas gated the replica's own cascode), which has a stable zero-current state; vcas from a diode and resistor level shift left M1 near triode when hot; the follower sink mirror's reference did not sit at the sink's drain voltage; and the one-finger replica of M1 is too small for its mismatch.

Fix: a bias with no loop, every branch fed from the bench current; cascode gates switched between vss and a low-passed copy of vdd; a replica cascode that holds the replica drain at casc; a larger replica; the sink reference at the sink's drain voltage.
