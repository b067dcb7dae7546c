# M1 current spread over the corners from the bias mirrors

With the replica stack correct, M1 still spread from 5.45 mA (ss_cold) to 6.10 mA (ff_cold), and one ss_cold mismatch sample of the gain bench fell to 5.29 mA, outside the 10% window of the operating-point check.

Cause: the NMOS copy of the bench current (Mnp, L = 4 µm) had its drain at the PMOS diode voltage, 0.05 to 0.45 V away from the reference's drain, and the kit's model gives it about 25% per volt there. The PMOS copy into the replica lost another 3% at ss_cold, where its drain has 0.22 V left against 0.54 V on the diode.

Fix: the reference and its copy are self-cascoded (Mrc2 and Mnc, W/L = 128/0.5 µm, gates on ibias), so both drains sit at the same voltage, and the PMOS diode's drain is dropped by 0.2 V through Rpd to the copies' drain voltage. M1 now reads 6.12, 6.13, 5.89 and 6.11 mA at tt, ss_hot, ss_cold and ff_cold.
