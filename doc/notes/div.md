# Divider and edge selector bench

**A power-up edge of e2 counted as a pair (bench, fast corner).** The `div` bench found e1 and
e2 by counting their rises from the first reference cycle on. At 3.6 GHz, N = 16, at the fast
corner, one e2 latch powered up high and gave a rise of its own before the first pair, so every
e2 was counted one reference cycle early and `divider_count` read 3 wrong edges (CI run of
commit fb0b816). The e2 latches have no reset, and in the loop that first rise comes long
before the first comparison. Fix: the bench takes e2 as the first rise after its e1, which
still fails a pair whose e2 is missing, late or early; the same case then reads e(24), e(25)
for e(N) = 25 and the row is met at the fast corner (signoff sim, div, fast).
