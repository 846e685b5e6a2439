===================================
Settling run: fit crossing digits
===================================

Observation
-----------

The first settle runs wrote the tank's timed crossings to the fit records as
absolute times with six significant digits (2.07792E-09 s). That is 10 fs a
crossing at 2 to 3.5 ns, and up to about 60 kHz on a frequency timed over 10
periods, a quarter of a fine code.

Cause
-----

ngspice's ``echo`` prints a ``$&`` value with six significant digits, and
``set numdgt`` does not change it. ``meas`` itself keeps a crossing time to
seven digits (1 fs), as a short deck of a 7.7 GHz sine (ngspice 45, plain
resistor load) showed: both crossings printed by ``print`` with twelve
digits ended in 000000.

Fix
---

The fit deck prints the first timed crossing as before and the two half
spans in fs, about 650000 fs each, where six digits hold 1 fs. A frequency is
then resolved to about 12 kHz in the worst case (2 fs in 1.3 ns), near the
limit that ``meas`` sets. The same short deck read 7.700002 GHz for its
7.7 GHz sine. The fit tests take the new record and a case of a 1 fs change
in one span.
