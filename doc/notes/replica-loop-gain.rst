===========================
Replica loop gain and phase
===========================

Each ring's loop is a type-II charge-pump PLL that compares once every two
reference cycles. The ring gain was taken from the tdc bench's fine ring
search at 240 MHz: each ring runs open loop on its own follower at three
controls 15 mV apart, and the gain is the frequency change over that span
(schematic). The pump currents come from a DC sweep of rep_cp with its bias
core, output held at 0.85 V.

The measured gains and currents are listed below.

=======  ===================  ===================  ===============  ===============
Corner   Ring17 gain (MHz/V)  Ring19 gain (MHz/V)  Pump up (uA)     Pump down (uA)
=======  ===================  ===================  ===============  ===============
typ      920                  856                  4.8              5.1
slow     697                  649                  3.9              4.0
fast     1077                 1013                 6.2              7.6
=======  ===================  ===================  ===============  ===============

With a charge of I_cp times the phase error at every second reference edge,
the crossover is f_c = I_cp K_vco R / (4 pi). The filter is R = 8.0 kohm (rppd)
in series with 30.3 pF, with 1 pF across it (cap_cmim). The shunt capacitor
and the ring follower's bootstrapped gate, about 1.5 pF together, put a pole
near 13 MHz. The phase margin below also subtracts the delay of half the
8.33 ns update interval. These are estimates from the measured gain and
current at typical R and C, not a simulated loop response.

==========  ============  =============  ==============
Corner      Ring          Crossover      Phase margin
==========  ============  =============  ==============
typ         ring17        2.9 MHz        61 deg
typ         ring19        2.7 MHz        61 deg
slow        ring17        1.7 MHz        59 deg
slow        ring19        1.6 MHz        59 deg
fast        ring17        4.7 MHz        55 deg
fast        ring19        4.4 MHz        56 deg
==========  ============  =============  ==============

Every crossover stays well below 12 MHz, a tenth of the 120 MHz update rate.
The pump reaches 7.6 uA at the fast corner because it follows the bias core,
whose unit current is 28 uA there against 21 uA at typical and 17 uA at slow
(operating point of a unit NMOS on vbn), and this also raises the fast
crossover. The first cut
had 20.2 pF in series, which gave 50 to 55 deg by the same estimate. The tdc
bench runs at the slow and fast corners so far were made with that filter.
