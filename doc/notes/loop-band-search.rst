=====================================
Loop: presets from the bench's tuning
=====================================

The loop benches took their coarse and fine presets and the fine gain from a
table typed from the dco bench at 240 MHz. The settling run fitted its
behavioural DCO to the preset coarse code and one code either side, so at
slow with REF at 236 or 244 MHz, where the locked code lies further away, it
stopped before its lock pass ("coarse code 14 is measured at fine codes
{128}, not {64 128 192}"). The whole transistor benches refused every corner
but typical.

Every loop bench now finds its presets at its own corner and REF, as the
sequencer's band search does. Six runs of the DCO and divider deck of the
settling run's fit, one coarse code each at fine code 128, halve the coarse
range and keep each bit while the tank still runs above 32 REF. The kept code
runs above the target and the last dropped one below it, so both neighbours of
the target are timed, and the nearer is the locked code. The band runs time
10 tank periods from 1.2 ns, while the tank is still ringing up, which moves
every code alike.

A second run then times the locked code at fine codes 64 and 192 and any
neighbour at 128 not yet timed, which the settling run's DCO needs, or, for
the whole transistor benches, one more fine code on the target's side of 128.
The fine preset is the code nearest the target on that curve, and the fine
gain its slope there. The loop gains follow from that gain. The alignment
pass then trims the fine preset by its own timing of the tank. A trim beyond
8 codes stops the run, because it means that the tuning deck and the loop's
clock path disagree about the tank. At typical and 240 MHz the search timed
codes 32, 16, 24, 28, 26 and 27, locked code 26 at fine 155 with 251.1 kHz a
code, and the alignment pass trimmed it by 1 code (loop_phase and lock10 runs
of this change, schematic).

The tail code of the DCO still comes from the dco bench's amplitude search at
each corner, and the replica pass starts from the replica's levels that the
tdc bench recorded at 236, 240 and 244 MHz, interpolated to the run's REF.
