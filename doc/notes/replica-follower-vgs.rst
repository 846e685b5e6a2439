====================================
Replica follower gate-source voltage
====================================

The replica regulators are isolated NMOS source followers (sg13_lv_nmos in an
isolation box, p-well tied to the source), L 2 um, 100 um of width for each
cell they feed. The ring17 follower (W 1700 um, 85 fingers) was run alone in a
DC operating point with its drain at VDD, its gate at Vctrl,max = VDD - 0.15 V
and an ideal current sink on its source. These are plain ngspice runs on the
schematic device, outside any bench. At the lock control ring17 draws
0.29 mA and ring19 0.34 mA (typical, open-loop rings on their followers), so
the ceiling is quoted at 0.35 mA.

The measured gate-source voltage and the follower ceiling are listed below.

============================  =========  =============  ==============  =============  ==================
Condition                     Vctrl,max  Vgs at 0.2 mA  Vgs at 0.35 mA  Vgs at 0.5 mA  Ceiling at 0.35 mA
============================  =========  =============  ==============  =============  ==================
tt, 1.20 V, 27 C              1.050 V    0.169 V        0.191 V         0.206 V        0.859 V
ss, 1.14 V, 120 C             0.990 V    0.129 V        0.158 V         0.179 V        0.832 V
ff, 1.26 V, -20 C             1.110 V    0.168 V        0.187 V         0.200 V        0.923 V
ss, 1.14 V, -20 C (crossing)  0.990 V    0.241 V        0.260 V         0.274 V        0.730 V
ff, 1.14 V, 120 C (crossing)  0.990 V    0.056 V        0.085 V         0.105 V        0.905 V
============================  =========  =============  ==============  =============  ==================

Slow and cold is the worst case, with a ceiling of 0.73 V at 1.14 V, which
meets the 0.7 V that the line cells are sized for. A wider device gains little
there: 2000 um at L 1 um gave 0.261 V and 1600 um at L 3 um gave 0.270 V at
0.35 mA, so L 2 um was kept for its lower gate area.

The kit's isolation-box model can send the DC solver to a false operating
point, with the source near 0.19 V, when the follower is loaded by an ideal
current sink at 27 C. A ``.nodeset`` of the source near its expected value
removes it. The bench loads the followers with the rings and lines, which never
showed the false point, and presets the ring supplies with ``.ic``.
