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
went to 160 mV (the 308 mV first recorded here was a start-up ring read by the dropout measure,
see below). A fixed tail of 2/5 of IB gave 2.97, because the ratio there is set by the
full-load bandwidth. The design keeps k = 3, the 4u/4u pair and a fixed tail of IB/2, and the case
stays open. The later repair of dropout (pass 480 um, pair 3u/4u) lowered the ratio to 2.88 at
ff_hot_low and 2.99 at ss_hot (`make crossings`, drawn blocks extracted), while the sign-off
corners keep 3.09 or more.
With the current-buffer compensation (k = 4, Cc 28 um) the ratio is 2.99999 at ff_hot_low and 3.49
or more at the other crossings (`make crossings` at revision 439c64f). A 26 um Cc gave 3.07 there on
the schematic but left 6.46 dB of rejection at ss_cold and 2 mA against the 6 dB row, so Cc stays
at 28 um and the case stays open.

## Dropout measure read a start-up ring
bench/dropout.sp searched for the 1 % fall of VOUT from t = 0, before the supply ramp starts at
5 us. With the pair at 8u/4u it printed 308.6 mV, found at 2.73 us with VDD still at 1.198 V,
where the searched-from-the-ramp figure is 160.1 mV. With 10 ohm of wiring in series with the pass
it printed 308.9 mV against a true 146.2 mV. The search now starts at the ramp, and no figure is
printed when the crossing lies above 1.19 V of supply.

## Amplifier set the dropout, not the pass
At ss_cold and 2 mA the output side of the input pair (XM2) left saturation before the pass ran
out of gate drive. At the dropout point (VDD 1.024 V, GATE 0.375 V) XM2 had 0.125 V of Vds
against a Vdsat of 0.181 V, while the pass still had 0.647 V of Vsg. The gate floor is the tail
node plus Vdsat(XM2), near VREF - Vth, and a wider pair raises it because its Vgs falls. The sizing
comments that claimed the gate could reach 0.35 V with the pair saturated were wrong. The pass was
widened from 400 um to 480 um (sense 1.2 um, so N stays 400) and the pair narrowed from 4u/4u to
3u/4u. Dropout at ss_cold went from 132.0 mV to 108.7 mV on the schematic, and is 108.6 mV on
the extracted layout with the mirror in 8 um fingers (`signoff sim signoff/kreslo.toml dropout
--corner ss_cold` with the corrected bench, see "Dropout reference taken during the soft start"). A
pass of 560 um alone gave 112.8 mV and would have raised power-down leakage to 4.4 uA at ff_hot.
The 132.0, 108.7 and 112.8 mV figures were read by the earlier bench and were not re-measured.

## Output overshot after clamp release
At clamp release the amplifier saw the full VREF against FB near 0 V. The gate first slewed from
VDD to the pass threshold on the fixed tail (about 1 uA into 1.5 pF), then VOUT rose at the pass's
full current with the FB side of the pair cut off, and the 32u/2u mirror recovered slowly. VOUT
peaked at 0.995 V at tt and 2 mA, and at 50 uA READY rose while VOUT was still above 0.918 V
(ss_cold 0.945 V peak, ff_hot 0.969 V). A plain RC on the reference failed, because its exponential
tail let power-good rise with VOUT still below the band. The amplifier now ramps its own copy of
the reference from clamp release and snaps it to VREF once power-good rises.

## First soft start timed out at slow, 105 C
The first ramp was a long PMOS from VREF with its gate at 0 V. At ss, 105 C, 1.08 V and 2 mA
power-good rose just after the sequencer's 160-cycle timeout, so TIMEOUT rose with wake-up at
4.72 us, because the ramp device ran into triode as VREFI neared VREF. Its current came from its
own threshold, while the gate slews on IB/2, so a faster ramp overshot at -40 C (0.920 V with
L = 5u, 0.935 V with L = 4u at ss_cold and 50 uA). A first copy of IB at IB/8 woke in 4.98 us at
ss_cold. The ramp is now IB/4 through a PMOS mirror on VREF. With the drawn blocks extracted,
wake-up is 2.9 to 4.1 us at the sign-off corners (`signoff run signoff/kreslo.toml`) and at most
3.78 us at the crossings (`make crossings`), the peak after release is at most 0.902 V, and TIMEOUT
stays low everywhere.

## Wide single fingers simulated off the model's range
Splitting the 32u/2u mirror load into four 8u/2u fingers for the common centroid moved VOUT down by
3 mV at tt. A diode-connected sg13_lv_pmos of 32u/2u in one finger sits at 0.517 V of Vsg at 7 uA
and tt, against 0.429 V for the same width in four fingers, and 20 um fingers already differ by
10 mV from 10 um ones. The model is not meant for fingers that wide, so the first cut's figures for
the mirror and for XMCAP (24 um in one finger) were off. The schematic now states the drawn
fingering (four 8 um fingers a side, XMCAP in three), and no device in the project has a finger
wider than 12 um.

## READY rose after the hold bench's load step
The soft start lengthened wake-up at ss_cold and 50 uA to about 4 us, so READY was still low when
bench/hold.sp stepped the load 4 us after enable, and ready_hold read 0. The step now starts 6 us
after enable, past the 5 us wake-up limit, and READY is high before it at every corner.

## Short en pulse left a stale sample in the en synchroniser
The sequencer's reference model was first written with the clock gate enabled by en or a state
other than OFF. It then disagreed with the RTL in 172 comparisons, all in the short-en-pulse and
en-falling cases. With that enable, an en pulse one or two cycles long is caught in the
synchroniser and then the clock stops, so the stale 1 brings the next wake-up one or two cycles
early. The RTL already holds the enable until the en synchroniser is empty, so the model was
changed to match it. The cost is at most two clocked cycles after en falls in OFF.

## A full OBS cover fenced every pin off
The first LEF abstracts covered the whole block with OBS on every routing layer. The pins sit 0.03
to 0.145 um inside the cell's bounding box, because wells, implants and some track ends reach past
them, so the cover cut every pin off from the cell's edge. The writer now opens the cover around
each pin by the kit's spacing and along the shortest strip from the pin to a clear edge. IB and
ISNS of ldo_ea end 0.145 um short of their own Metal2 tracks, so their metal inside the strip is
written as part of the pin instead of as OBS. Cover narrower than the layer's minimum width, left
between openings and the edge (10 nm slivers on Metal1 of ldo_ea), is removed.

## The model's static equation counted the loop gain twice
The model first wrote the output as (VREF + Vos)/beta times T/(1 + T), with Vos taken as the
amplifier's offset at the gate voltage that the pass needs. That offset already contains the
finite-gain error, so the form read 3.7 to 4.7 mV below the transistors at 1.08 V and 2 mA (worked
from the fitted parameters of the model bench). The model now writes VOUT = (VREF + Vos
T/(1 + T))/beta, which moves the gate only from that operating point.

## The model read high at ff_hot
At ff_hot the pass block leaks 6 to 8 nA into GATE, which the amplifier must sink. Without it the
model read 0.21 mV high at 2 mA and 0.51 mV high at 50 uA. The pass bench now measures that current
and the amplifier bench feeds it into GATE, and the error is under 0.01 mV.

## Dropout reference taken during the soft start
bench/dropout.sp took the output's value at 1.2 V as its average from 4.0 to 5.0 us, while at
ss_cold the soft start ends near 4.3 us. The reference read 0.8916 V against a settled 0.8957 V, so
the threshold sat 1.46 % below the settled output. The bench printed 100.8 mV where the
specification's definition gives 108.6 mV (drawn blocks extracted, circuits of revision e6b6e16).
The supply is now held at 1.2 V until 10 us and the reference is the average from 8 to 10 us. No
figure is printed unless PG is high and VOUT moves less than 1 mV over that window.

The ramp also ended 0.2 V under the corner's supply, at 1.0 V at tt and 1.12 V at ff_hot, which is
above the dropout point. Those corners printed no figure, so `make` failed at tt. The supply now
falls at 8 mV/us to a fixed 0.8 V at every corner. Halving or doubling the rate moves the figure by
less than 0.2 mV at ss_cold.

## Miller capacitor made the output follow the supply
With Cc from GATE to VOUT, the pass and Cc held GATE to VDD above the loop's bandwidth by moving
VOUT, so the output followed the supply with a gain of at least 1 + Cg/Cc. The first cut rejected
5.3 dB at 1 MHz (ss_cold, 50 uA) and amplified ripple by up to 3 dB from 2 to 47 MHz. A capacitor
from GATE to VDD moved the peak but not the 1 MHz figure. The fix is current-buffer compensation:
Cc now runs from VOUT into CC, the source of the common-gate device XCG whose drain is GATE
(doc/compensation.md).

## A PMOS current buffer tied Cc to the supply
The first current buffer tried was a PMOS cascode between the mirror output XM4 and GATE, with Cc
into its source. That node sits a Vsg below VDD and follows the supply, so Cc coupled VDD straight
to VOUT: 7 dB at 1 MHz at tt and 50 uA. The buffer must be an NMOS device whose source is held
from ground.

## Separate common-gate stage starved at full load
The next trial fed Cc into an NMOS common-gate device with its own bias sink on CC and a balancing
sink of the same size on the diode node. Both sinks added their noise to GATE (97 to 116 uVrms at
tt and 50 uA), and their fixed current left the buffer's gm far below the pass's at 2 mA, so the
local loop through the pass and Cc peaked: the least rejection from 20 to 100 MHz was -5.5 dB at
ss_cold and 2 mA, and -2.6 to -3.0 dB at tt. Larger sinks damped it but cost more noise. The
buffer now carries the pair's own current, so its gm follows the tail and it needs no sink.

## A true cascode left no room under the gate
With XCG as a wide cascode (16u/1u) gated by VREFI on top of the 4u/4u pair, GATE at 2 mA, 1.08 V,
ss, -40 C sits at 0.453 V and CC at 0.415 V, so XCG was in triode (Vds 0.038 V) and rejection at
100 kHz fell to 19 to 26 dB there. A wider pass (960 um) would have given the room, but raised the
power-down current at ff_hot to 6.5 uA at L = 0.15 um and 5.0 uA at L = 0.2 um. The pair is now
split-length: the bottom fingers (1.5u/2u) sit near the triode edge under a 12u/2u top device, so
the stack needs about the Vdsat of one long device, and XCG keeps 0.17 V at that corner.

## One-sided buffer offset the output by 18 mV
With XCG only on the GATE side, XM2 ran at a Vds of 0.19 V and XM1 at 0.53 V, and the pair's Vgs
differed by 18.7 mV at equal currents in moderate inversion. VOUT read 0.8776 V at tt and 2 mA. A
matching device XCG1 on the diode side gives both bottom halves the same Vds, and VOUT reads
0.9004 V, with 0.1 mV of line regulation over 1.08 to 1.32 V at 50 uA and 0.8 mV at 2 mA.

## Gate snubber slowed the load step
A snubber of about 8 kOhm and 4 pF damped the local loop's peak near 14 MHz at 50 uA (least
rejection 12.8 dB at ss_cold) but loaded GATE so much that the undershoot for the 50 uA to 2 mA step
reached 91.4 mV at ff_hot, against 53.5 mV before. Without a snubber the undershoot was 20 mV but
the least rejection at 50 uA fell to 0.8 dB. About 16 kOhm and 2.6 pF gives 64.1 mV of undershoot
and at least 9.6 dB of rejection, with the full-load ratio of bandwidths held at 3.3 at ff_hot.

## Adaptive tail ran at k of about 2
The review of the drawn core found the three adaptive copies (1u/4u) and the cap XMCAP in triode at
2 mA and 1.08 V at every corner, so XMCAP was a 40 mV degeneration that the sense diode did not
see, and the copies carried about two thirds of their share. The copies and the sense diode are now
8u/4u, the sense diode has the degeneration XMSD (one finger of XMCAP), and XMCAP sits at about
twice the adaptive current of 2 mA at ss_cold. Each copy carries 95 % of the sense current at
ss_cold (Vds 0.12 V, TAIL 0.18 V) and 98 % at ff_hot, with k = 8.

## Output noise above the stretch row
The noise row asks 60 uVrms from 10 Hz to 1 MHz at every corner and load. Three attempts were made,
each on the schematic at the three corners with `signoff sim signoff/kreslo.toml noise --corner
tt,ss_cold,ff_hot --schematic --samples 0`.

1. Current-buffer compensation with the split-length pair (1.5u/2u bottom fingers, 12u/2u top)
   and the fixed tail raised from IB/2 to IB: 62 to 98 uVrms with k = 8, and 59.6 to 100.7 uVrms
   with k = 4 as built (sign-off run, drawn blocks extracted), against 63 to 114 uVrms before. The
   worst case is ff_hot at 50 uA.
2. The mirror moved toward strong inversion to lower its gm (four fingers a side of 4u/2u, 4u/4u,
   8u/4u or 2u/2u instead of 8u/2u): at 2 mA, 1.08 V, ss, -40 C the mirror's Vsg left the pair no
   room, so rejection at 100 kHz fell to 14 dB, or with 4u/4u and 2u/2u the loop did not regulate
   there at all. The noise at ff_hot did not fall below 82 uVrms.
3. More light-load tail with the adaptive part grown to hold the bandwidth ratio (XMT 4u with
   k = 12 and Cc 45u, XMT 4u with k = 16 and Cc 50u, XMT 3u with k = 12 and Cc 42u): 55 to 99 uVrms,
   ff_hot at 50 uA only down to 85 uVrms, while the ground current at 2 mA reached 98 to 116 uA at
   tt against 100 uA and the ratio of bandwidths fell to 2.6 to 2.9 at ff_hot.

The noise split (`make noise-split` at revision 35a0dad, schematic, 10 Hz to 1 MHz, in uVrms, each
group's white and flicker noise the root of its sources' summed power) gives the cause:

| Corner | Load | Total | Pair, white | Pair, flicker | Mirror, white | Mirror, flicker | Divider | Snap switch | Buffer XCG, XCG1 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 50 uA | 84.30 | 38.66 | 25.07 | 60.35 | 24.98 | 20.12 | 10.18 | 10.26 |
| tt | 2 mA | 73.45 | 24.94 | 25.99 | 42.51 | 38.64 | 19.97 | 10.02 | 15.17 |
| ss_cold | 50 uA | 71.03 | 31.89 | 22.37 | 48.90 | 20.69 | 21.07 | 10.65 | 7.27 |
| ss_cold | 2 mA | 59.60 | 18.88 | 22.42 | 31.38 | 31.37 | 21.00 | 10.41 | 11.68 |
| ff_hot | 50 uA | 100.67 | 45.87 | 28.05 | 74.31 | 31.23 | 18.17 | 9.75 | 14.33 |
| ff_hot | 2 mA | 92.55 | 32.34 | 29.66 | 57.64 | 48.88 | 17.95 | 9.58 | 19.70 |

The PMOS mirror carries 55 to 67 % of the power, white and flicker, and the pair 22 to 30 %. The mirror must carry the full-load tail
(about 51 uA at ss_cold) with a Vsg that leaves the pair room at 1.08 V, so it is sized for weak
inversion at full load, and at 50 uA its gm is above the pair's. The row stays open in
signoff/pending with its best figure.

## Adaptive loop gain above one
With k = 8 the adaptive loop (GATE down, sense current up, tail up, GATE down) had a gain of 0.90 to
1.55 at 2 mA and 1.08 V in the model bench. At balance GATE follows the mirror's diode node, which
falls as the tail grows, so the loop gain is about k gm(sense)/(2 gm(mirror)). Above one the
amplifier with the sense loop alone is bistable, the open-loop gain changes sign, and VOUT rose with
load by 0.4 mV at tt and 1.2 mV at ff_hot. The main loop still held the output, and every transient
bench passed, but the loop bench's phase margin no longer proved stability. k = 4 with Cc cut from
1.9 to 1.2 pF gives 0.45 to 0.79 (`make model-records`, drawn blocks extracted) and keeps the ratio of bandwidths at 3.2 or more. Holding 0.5 at
ff_hot needs k of about 2.5, which the ugf_gain row does not allow.

## Interior dummies shorted the adaptive tail to VSS
With four adaptive copies the first pattern kept five columns a row (DDADD over DASAD). The layout
ties each dummy to the block's edge with a Metal1 bar, which is right for a dummy at the end of a
row but ran across the active copy beside an interior one, so LVS found TAIL and CAP on VSS. The
rows are now DAD over DASAD over DAD, centred on the widest, so every dummy sits at the end of its
row.

## Model held the gate too far from its operating point
The first linearised model took Vos and V0 at the amplifier's balanced output. With k = 8 at ff_hot that gate
lay 60 to 80 mV from the operating gate, where the amplifier's gain with the adaptive loop has
changed, and the model's VOUT was 1.9 mV off with the wrong sign of load regulation. The gate is
now held 10 mV above the operating gate. With k = 4 the model agrees within 0.12 mV at every corner
in the sign-off run.

## TIMEOUT rose in wake-ups that met the limit
The sequencer's timeout ended 160 cycles after clamp release, 4.58 us after en, only 0.28 us after
the nominal wake-up at ss_cold and 2 mA. Clamp release to power-good is the soft start's ramp on
IB/4, and it follows the untrimmed bias current and the small ramp mirror. Over 100 mismatch
samples at ss_cold and 2 mA it took 2.80 us on average with a sigma of 0.17 us and at most 3.21 us,
and four samples raised TIMEOUT in wake-ups of 4.60 to 4.70 us that met the 5 us limit (wakeup
bench with `--samples 100` on the 160-cycle RTL). The corner runs had shown 0.29 us of margin,
because they carry no mismatch. The timeout now ends 200 cycles after release, 5.34 us after en and
beyond the wake-up limit, so it flags only a wake-up that has missed the limit. The same 100
samples then raised no TIMEOUT, and the rows timeout_false and timeout_false_mc keep the count at 0.

## Routed sequencer broke the power-down limit
The pd bench ran a plain Yosys synthesis of the sequencer (111 cells), while the flow ships a routed
block of 190 cells. In clock-tree synthesis the hold repair found 25 endpoints under its 0.1 ns
margin, because the SDC's 0.25 ns clock uncertainty applied to hold as well as setup, and it
inserted 33 sg13g2_dlygate4sd3_1 cells, each leaking about 24 nA at ff_hot. The flow had also
buffered every port and built the clock tree from sg13g2_buf_4. With the routed block at transistor
level the sequencer drew 3.61 uA and the macro 5.86 uA at ff_hot against 5 uA (pd bench). Three
changes were measured in turn at ff_hot. The uncertainty on setup alone, with the repair's 0.1 ns
hold margin kept, left no delay cell (5.04 uA, hold slack 0.121 ns). Area mapping and unbuffered
ports then gave 4.91 uA, and sg13g2_buf_1 in the clock tree 4.77 uA, of which the sequencer draws
2.52 uA, with 0.132 ns of hold slack. Area mapping alone was worth 0.05 uA, and sg13g2_buf_2 in the
clock tree gave 4.82 uA.
