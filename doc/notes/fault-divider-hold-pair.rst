=======================================
Planted fault moved from divider to DCO
=======================================

The first planted circuit fault drew the hold devices of the first divider
stage's latches at 7 um instead of 4 um. In a patched copy the divider bench
(schematic) still counted 32 at typ and fast, and at slow the stage stalled,
so the bench's edge measures found nothing and the run gave no ratio at all.
A fault that only voids a run is no catch, so it was replaced.

The planted fault now draws the fixed cmim that holds the divider node of
every fine bank cell at 6 um a side instead of 3 um. In a patched copy the
dco bench at the typical corner gave a fine span of 6.4 MHz against a coarse
step of 21.1 MHz, an overlap of -228 % against the row's 30 %, while the
unpatched bench gives 62.7 %.
