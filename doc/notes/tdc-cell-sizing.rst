TDC line cell sizing
====================

The line cell ``tdc_cell`` is one inverter on its own rail. The same cell
with the same loads is used in both Vernier lines, in the offset chains and
in the replica rings. Its devices are listed below.

========  ======  =======  ====  ===============================================
Device    W       L        ng    Reason
========  ======  =======  ====  ===============================================
NMOS      12 um   0.25 um  2     3 um2 for 2.3 mV sigma(Vth), most current per
                                 gate area of any length at 0.6 to 0.8 V
PMOS      15 um   0.13 um  2     rise within 10 to 15 % of fall, 1.95 um2 for
                                 1.6 mV sigma(Vth)
========  ======  =======  ====  ===============================================

Two fingers share each drain, which lowers the junction load. At 0.7 V and
the typical corner this took the cell from 132 ps to 113 ps.

Measurement
-----------

A chain of nine cells was driven from a 1.2 V edge through 1 kohm. Every
node carried the next cell, one first-cut arbiter input (NMOS W 4 um L 0.25
um ng 2 and PMOS W 2 um L 0.13 um) and a 5 fF ``cparasitic`` wire load. The
delay is the mean of the rising and falling delays of the fourth and fifth
cells at half the rail. Each corner swept the rail from 0.525 V to 0.95 V in
25 mV steps, and the rail for each target was interpolated on a log scale.
These are schematic figures with ideal rails.

The table below gives the rail that each target delay needs.

======================  ==========  ==========  ==========  ==========
Corner                  122.5 ps    109.6 ps    124.6 ps    107.8 ps
                        (slow,      (fast,      (slow,      (fast,
                        240 MHz)    240 MHz)    236 MHz)    244 MHz)
======================  ==========  ==========  ==========  ==========
tt, 1.20 V, 27 C        0.690 V     0.713 V     0.686 V     0.717 V
ss, 1.14 V, 120 C       0.743 V     0.772 V     0.739 V     0.777 V
ff, 1.26 V, -20 C       0.629 V     0.649 V     0.626 V     0.653 V
ss, 1.14 V, -20 C       0.782 V     0.804 V     0.778 V     0.807 V
======================  ==========  ==========  ==========  ==========

At 0.7 V the delay is 116 ps at tt, 147 ps at ss and 120 C, 86 ps at ff
and -20 C, and 203 ps at ss and -20 C. Rise over fall is 1.11, 1.15, 1.08
and 1.11 there. Because both lines alternate rising and falling stages in
step, this ratio gives a systematic step alternation of about 5 to 7 % of
one step.

Supply window
-------------

The window asked of the cell in the architecture (section 3) does not
close. The fast cell at the slow corner and 244 MHz needs 0.777 V, and
0.807 V at the slow-and-cold crossing, against the 0.65 V (a 0.7 V ceiling
less 50 mV) that was assumed. The slow cell at the fast corner and 236 MHz
needs 0.626 V, well above the 0.45 V floor. Load bands cannot help, because
they only slow the cell.

The follower ceilings measured for the replica (note "Replica follower
gate-source voltage", at 0.35 mA) are higher than assumed. The margins at
244 MHz are listed below.

======================  ===========  ==========  ==========
Corner                  Rail needed  Ceiling     Margin
======================  ===========  ==========  ==========
tt, 1.20 V, 27 C        0.717 V      0.859 V     142 mV
ss, 1.14 V, 120 C       0.777 V      0.832 V     55 mV
ff, 1.26 V, -20 C       0.653 V      0.923 V     270 mV
ss, 1.14 V, -20 C       0.807 V      0.730 V     -77 mV
======================  ===========  ==========  ==========

The three corners keep the 50 mV margin, the slow corner by 5 mV. The
slow-and-cold crossing does not, and must be listed or mended when the
crossings are run.

The rails of the two lines lie 20 to 30 mV apart, not 60 mV.

Channel length
--------------

A long-channel cell was measured first and was slower at every rail. A cell
with an NMOS of L 0.4 um (W 10 um) and otherwise the same loads needed
0.755 V for 122.5 ps at tt and 0.90 V for 109.6 ps at ss and 120 C. A cell
with L 0.25 um (W 16 um) in the same sweep needed 0.715 V and 0.81 V. Both
had single-finger devices. At 0.6 V the NMOS current per unit of gate area
peaks near L 0.18 um and falls to about half of the peak at L 0.4 um, while
at L 0.18 um and 0.3 um the higher threshold made the cell slower than at
0.25 um.

A PMOS of L 0.5 um with a third of the NMOS area gave a rise of 1.75 ns at
0.6 V. The PMOS current per unit area at L 0.13 um is seven times that at
L 0.4 um, so the PMOS stays at minimum length. Its 1.95 um2 still gives a
smaller sigma(Vth) than the NMOS, because the PMOS AVt is 2.2 mV um against
3.9 mV um.

With the rail near 0.7 V the overdrive is about 0.35 V, and 1.3 sigma(Vth)
over the overdrive estimates a delay sigma of 0.85 % for the NMOS. This is
an estimate, and no mismatch run was made.

Ring load and power
-------------------

Each ring node carries what a line node carries: the next cell, one tap
buffer ``tdc_tap`` on the ring's rail with its output left open, and a 5 fF
``cparasitic`` to vss. The line taps drive their arbiters through the same
buffer, so a line node and a ring node see one load. The measured node and
its cost in standby are in note "Ring node load above its budget".
