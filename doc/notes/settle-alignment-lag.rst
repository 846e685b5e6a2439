=================================================
Settling run: alignment lag beyond half a period
=================================================

Observation
-----------

The first settle run at the slow corner stopped after its alignment pass
with a DIV lag of -2146.5 ps, which the bench rejected as more than half a
REF period (2083 ps) from REF.

Cause
-----

The alignment pass searches the DIV rise from half a REF period before the
REF source's edge, but it times REF at the TDC, behind the REF buffers. At
the slow corner the fitted clock path put DIV close to half a period from
REF, and the buffers' delay took the lag past the limit. The lag was a valid
measurement.

Fix
---

The bench accepts a lag of up to one REF period, and the release shift wraps
it into half a DIV period either way. The slow run then moved the release
2101.5 ps earlier and measured 58.6 ps of lag at the first word against the
58.1 ps aimed at. A test case of -2.15 ns covers it.
