# Design failures

Each entry is a failure met while the design was built, with its cause and the fix that was made.

## Adaptive tail latched the output at VDD
The first error amplifier mirrored the sense current into the tail with no limit. An operating point
at typical settled with VOUT at VDD and GATE at 0.29 V. The fully-on pass fed the tail far more
current than the 2u/2u PMOS mirror could carry, so both input devices went into triode and the
pair lost control of GATE. The same state is reached at start-up, when the clamp releases with FB
at 0 V. The fix caps the adaptive current with an NMOS (XMCAP, 12 times IB) in the source of the
adaptive mirror, and the mirror load was widened so that it carries the capped tail at the worst
corner.

## Full-load bandwidth gain below 3
With a 2.2 uA fixed tail, k = 2 and Cc = 2 pF, the full-load unity-gain frequency was only 2.5
times the light-load one at ff_hot, because the 1/N sense current was compressed by the cap and
the input pair left weak inversion. The fixed tail was halved, k was raised to 3 and Cc was cut to
1 pF. The ratio is now 3.3 to 3.7 at the three corners, in the loop bench with an ideal bias.

## Load regulation spent the static-error margin
With a 4u/2u input pair and a 12u/1u mirror, VOUT fell to 0.888 V at 2 mA, 1.08 V, slow and 105 C,
below the 0.890 V floor that power-good needs. The amplifier's gain was near 25. The pair was
lengthened to 4u/4u and the mirror to 32u/2u, which gives VOUT of 0.895 V there.
