Model bench decks
=================

Three failures were met while the model bench was built. Each was seen in a
plain run of one of its decks at the typical corner (schematic netlists,
typical header as signoff writes it).

Kick edges
----------

The first ISF run placed 20 kicks of 5 fC as trapezoids with 1 ps edges on a
1 ps step. It stopped with "timestep too small" in the pair's second device
at 13.48 ns, which is the eleventh kick. The kicks now have 2 ps edges and a
2 ps top on a 2 ps step, and the same run completes.

Slew measures
-------------

``meas ... deriv`` is not supported by this ngspice. With ``deriv()`` in its
place, the session stopped answering at full CPU for over eight minutes
right after the derivative of the REF buffer copy's output was asked for,
and was ended by hand. Slews are now
taken as 20 % of the swing over the time between the 40 % and 60 % crossings.

Switching-point deck
--------------------

With the rings on fixed rails in the same deck as the stages held at their
switching points, the operating point after the ring transient fell through
dynamic gmin stepping into true gmin stepping and had not finished after
about four minutes, when it was ended by hand. The rings and the REF buffer's edge copy now run in a transient
deck of their own, and the switching-point deck reaches its operating point
by dynamic gmin stepping in under a second.

REF buffer slew
---------------

The fast-corner run gave a REF buffer jitter of 11.3 ps. The buffer's copy
ran on the rings' 10 ps step, both slew crossings of its buf_1 output fell in
one step, and the 60 % crossing was read on the next edge, 4 ns later. The
edge now runs in a second transient on a 1 ps step, and the 60 % crossing is
looked for from just before the 40 % one. A run of that transient alone gave
slews of 42 and 46 V/ns at the fast corner and 40 and 33 V/ns at typical,
which with the fast run's input noise put the REF buffer near 26 fs. The
whole bench has not been run again at any corner since this change.
