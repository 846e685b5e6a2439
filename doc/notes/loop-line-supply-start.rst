======================================================
Line supplies move while the fast line waits for DIV
======================================================

Observation
-----------

The first runs of the whole transistor loop at the typical corner started
with words of -15 and -9 where the clock path's alignment pass had put DIV
45 to 52 ps behind REF, which should read about +7, and the words then rose
by about 2 a REF cycle before the filter had made its first update. The
loop left its acquisition gear at +7 and took until word 33 to come back to
+-1.

Cause
-----

Three 55 ns runs of the whole deck (schematic, typical corner, presets of
the loop bench, no filter update yet) measured the line supplies, the
replica's control and the chains' delays each REF cycle.

The fast line and its offset chain fire only on DIV, and the divider was
released 21 ns in. While the line idles, its follower's current falls and
VREG_F rises by about 1.6 mV a ns: from 0.7103 V to 0.744 V over the first
five cycles. Once DIV runs, the 200 pF rail comes back with the follower's
time constant, about 24 ns (C over gm at the line's 0.3 mA), to 0.710 V,
which is the preset the tdc bench found. The fast offset chain's delay moves
by about 5.4 ps a mV of VREG_F and the slow chain's by about 2.6 ps a mV of
VREG_S, so at the first word the TDC's zero stood about 12 mV, or about
5 LSB, away and moved by about 1 LSB a cycle.

The rings' level shifters first rose 0.35 ns in, and REF's source 0.77 ns
after that. The replica pump pulled vctrl_s down by 1.6 mV over 50 ns to
close that phase gap, against 0.6 mV when the rings were 0.32 ns ahead of
REF. The line
followers' gates are filtered over about 5.6 us, so this moves the line
rails little, but it is a transient the TDC's zero need not carry.

Fix
---

The loop bench releases the divider 0.85 REF cycles after the first REF
edge, once the tank's kick has rung up, so the fast line idles for about
5 ns instead of 21 ns. In the same deck VREG_F then peaked 11 mV high and
stood 1.7 mV high at the first word, about 0.6 LSB of the TDC's zero, and
VREG_S 0.4 mV high. REF now starts 0.2 ns after the rings' first edge, which
leaves the rings leading REF's source by 0.2 to 0.35 ns after the lag is
aligned.

The same rise follows every stop of DIV in the product: at wake the fast
line's rail starts high by about 1.6 mV for each ns that DIV was held, and
its 24 ns recovery stands inside the relock count. That case is listed in
``signoff/pending`` until wake is built.
