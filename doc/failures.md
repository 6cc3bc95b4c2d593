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
the input pair left weak inversion. The fixed tail was halved and k was raised to 3, and Cc was cut
to 1 pF to hold the light-load bandwidth. The ratio became 3.3 to 3.7 at the three corners, in the
loop bench with an ideal bias.

## Supply rejection at light load just under 25 dB
With Cc at 1 pF, the light-load loop gain at 100 kHz gave 24.4 dB at ss_cold and 50 uA. Cc was cut
to 0.8 pF, which raises the light-load unity-gain frequency to 2.2 MHz at ff_hot and the rejection
to 26 to 27 dB, while the phase margin stays at 60 degrees or more.

## Load regulation spent the static-error margin
With a 4u/2u input pair and a 12u/1u mirror, VOUT fell to 0.888 V at 2 mA, 1.08 V, slow and 105 C,
below the 0.890 V floor that power-good needs. The amplifier's gain was near 25. The pair was
lengthened to 4u/4u and the mirror to 32u/2u, which gives VOUT of 0.895 V there.

## Bias current moved 9 % over the supply range
The beta multiplier's M2 drain followed VDD, and a longer L did not help in this kit. NMOS cascodes,
four times larger on the M2 side, give M2 the Vds of M1, and the current now moves 2 % from 1.08 to
1.32 V.

## Bias leaked 158 nA in power-down
With the PMOS bias node pulled to VDD, the short-L cascodes and the start-up device had full VDD
across them. A PMOS header on the bias's internal supply and pull-downs on every core node bring it
to 3.8 nA at ff_hot.

## Bias start-up stuck on a slow supply ramp
With the start-up sense on the stacked-diode node, the bias stayed at 4.5 nA on a 1 us supply ramp
with EN high at ss_cold, because that node still holds 0.34 V at a few nA. The start-up now senses
with a copy of M1.

## Power-good comparator drew 20 uA with EN low
The first power-down pinning held the first-stage output low and the diode high, which opened a
path through the pair whenever PGTAP and VREF were up. The mirror now sits on its own header, and
every node of the pair and mirror is pulled to 0 V.

## Power-good pair in triode at slow, 105 C and 1.08 V
The mirror needed 0.62 V of Vsg and left the pair 17 mV of Vds, which moved the trip point by
+7.4 mV. The mirror W/L was raised to 4.8 and the pair lengthened to L = 5u.

## Power-good output could not reach a plain inverter's trip point
A 5T output falls only to its tail node, near 0.5 V at ff_hot and 1.08 V, so a minimum inverter
after it never switches. A PMOS gain stage with a current-sink load, sized to the comparator's own
mirror, now sits between the 5T and the inverter, so the stage trips where the mirror sides are
equal at every corner.

## Operating points failed at -40 C
The macro's operating point failed at ss_cold in several benches. Two causes were found. The bench
load's max(V, 0) put a kink exactly at the power-down VOUT of 0 V, so Newton's method cycled
there, and several power-down nodes floated on femtoampere leakage. The load now folds back as
V/0.3 with no kink at 0 V, every power-down node of the bias and comparator is pinned, PG has a
direct pull-down, and the simulator options add 1 TOhm from each node to ground (rshunt), which
moves no figure by more than about 1 pA per node.

## Short en pulse left a stale bit in the synchroniser
A short en pulse could leave a 1 in the en synchroniser with the clock already stopped, and a
shortened first clock pulse on the next wake could then upset the state register. The clock-gate
enable now also holds while the en synchroniser is not empty, which drains it in two cycles.

## Bandwidth ratio just under 3 at fast, 105 C and 1.08 V
At the ff_hot_low crossing (doc/crossings.md) the full-load unity-gain frequency is 2.97 times the
light-load one. Three attempts were made. Four adaptive copies (k = 4) gave 2.99 and cost 4 degrees
of phase margin. A wider pair (8u/4u) gave 3.25 but raised the gate floor, so dropout at ss_cold
went to 308 mV. A fixed tail of 2/5 of IB gave 2.97, because the ratio there is set by the
full-load bandwidth. The design keeps k = 3, the 4u/4u pair and a fixed tail of IB/2, and the case
stays open.
