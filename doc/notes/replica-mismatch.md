# Replica mismatch does not shrink with area

Making the replica of M1 four times larger (one 64 µm instance) left the spread of M1's current over twelve tt samples at about ±5.5%.

Cause: the kit's mismatch model draws the drawn length with a fixed 2 nm sigma for every instance, whatever its area. At L = 0.13 µm that is 1.5% of the length, and the current moves by about 4% an instance. One large replica and one large M1 each carry that whole error.

Fix: M1 is eight instances and the replica eight one-finger instances of 2 µm, so each side averages eight independent draws. The spread over twelve samples fell to about ±2.5%.
