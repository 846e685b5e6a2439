===========================================
Replica start-up kick pulled the control up
===========================================

The first closed-loop runs started each ring with ``.ic`` on one ring node and
preset only the two controls. In the operating point the clamped node fights
the inverter that drives it, so the ring follower carried about 1 mA instead of
the 0.35 mA of a running ring, and the ring supply sat 60 mV low. When the
transient released the clamp the ring supply rose to its running value, and the
follower's gate capacitance dragged the slow control from 1.030 V to 1.085 V
within 10 ns (scratch run of the replica alone with a stand-in line cell,
typical corner). At 5 uA into 20 pF the pump then needs several hundred
nanoseconds to walk the control back.

The tdc bench now presets the ring supplies and the line supplies together
with the controls, all taken from its open-loop ring search, so the operating
point already has each follower at its running current. Any bench that starts
the replica from ``.ic`` should do the same. The bench also starts REF behind
the rings' open-loop edges by the phase lead that the locked rings show (0.5 to
0.8 ns), because a random start phase takes the loop hundreds of nanoseconds
to pull in.
