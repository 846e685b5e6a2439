DCO bench operating point
=========================

Observation
-----------

With the tapped core in place, the operating point of the DCO bench failed at
the typical corner before any transient had started. Dynamic and true gmin
stepping failed, source stepping failed, and the transient operating point
stopped with "timestep too small". Every node came out as NaN, and the first
NaN was reported by the temperature limiter of the npn13G2 model's thermal
node. The first-cut core with the same divider converged only through source
stepping, about 4 s for each of the bench's eleven runs.

Guesses for the pair's bases and emitters and for six nodes of the
divide-by-four, taken from the divider's own operating point at the typical
corner, made the typical run converge at once. They did not hold at the slow
corner at -20 C, where every run fell back to source stepping and the run at
coarse code 1 failed outright, so that crossing printed no figure.

Cause
-----

The divider's divide-by-four is made of dynamic latches. With its clock held
at DC and its reset released, it has no defined state, and gmin stepping
fails on the divider alone. Without the divider, the same deck converged in
about 150 iterations at every corner tried.

Fix
---

The benches hold the divider in reset at the operating point, through a
500 ohm driver whose edge rises 50 ps into the transient. Every latch then
has a state, and the operating point converges through dynamic gmin stepping
in about 300 iterations at the typical corner, at the fast corner and at the
slow corner at -20 C. The guesses for the pair's bases and emitters stay in
the tuning bench. Any deck that holds the transistor DCO with a running
divider can meet the same failure, the loop decks included.
