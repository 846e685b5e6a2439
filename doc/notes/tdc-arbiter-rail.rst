TDC arbiter rail too low to regenerate
======================================

The first arbiters ran on a rail made by an NMOS follower from vdd with its
gate on the enable, meant to sit near the line supply so that an arbiter
PMOS gated by a tap would turn off. At the slow corner (ss, 1.14 V, 120 C)
the follower gave only 0.76 V, below the sum of the short-channel NMOS and
PMOS thresholds. The cross-coupled devices of the falling-tap arbiter then
sat in weak inversion, and a tie of one step left both decision nodes near
0.4 V for more than 1.5 ns. The word was still wrong at the next REF edge.

The run that showed it was a set of single conversions of ``tdc_core`` with
ideal line rails (0.743 V and 0.772 V) at DIV lags of 0, -50, +50, 0, +12
and -12 ps. Arbiter 8 held its previous 1 through the second zero-lag
conversion.

The rail is now vdd through a PMOS switch (``tdc_rail``), still removed by
the enable in standby. The same conversions settle by REF + 3.4 ns at the
slow and fast corners.
