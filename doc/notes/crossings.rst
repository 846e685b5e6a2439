==============================
Block benches at the crossings
==============================

The dco, divider and tdc benches were run once at each of four crossings of
the specification's process, supply and temperature ranges. Every run is a
``signoff sim`` run of one bench at one crossing on the schematic netlists of
commit ea7fff9, made with ``make netlist`` in a clean clone. The tdc bench ran
at 240 MHz only. At most two runs shared the machine with other work, whose
load average was 2 to 11. A wall time is that of the whole ``signoff sim``
command.

1 Crossings
===========

The crossings and the way each was set are listed below. Crossings A and B
take a corner of the locked limits and move its supply or temperature.
Crossings C and D need passives that no corner holds, so they ran from a
scratch configuration: a copy of the locked limits with two added corners
(``ss_bcs`` and ``ff_wcs``) and the project's library, SPICE options and
benches. The deck headers written by signoff were read back and carry the
listed model sections.

=====  ==============  =======  =====  ======  ===================  =======================================================
Name   Crossing        Process  VDD    Temp    res, cap, hbt        Set by
=====  ==============  =======  =====  ======  ===================  =======================================================
A      slow and cold   ss       1.14   -20 C   wcs                  ``--corner slow --at temp=-20``
B      fast and hot    ff       1.14   120 C   bcs                  ``--corner fast --at vdd=1.14 --at temp=120``
C      ss, bcs         ss       1.14   120 C   bcs                  ``--corner ss_bcs`` (scratch configuration)
D      ff, wcs         ff       1.26   -20 C   wcs                  ``--corner ff_wcs`` (scratch configuration)
=====  ==============  =======  =====  ======  ===================  =======================================================

2 DCO
=====

The dco tuning bench printed every figure at all four crossings. They are
listed below, schematic. The band follows the capacitor corner, so A and D
(wcs) span about 6.65 to 8.09 GHz and B and C (bcs) about 7.31 to 8.72 GHz.

========================  ========  ========  ========  ========
Figure                    A         B         C         D
========================  ========  ========  ========  ========
f_low_ghz                 6.650     7.319     7.310     6.662
f_high_ghz                8.056     8.724     8.716     8.087
overlap_pct               65.26     64.88     64.99     65.23
overlap_high_pct          65.26     64.88     64.99     65.23
overlap_low_pct           66.02     65.73     65.75     65.98
coarse_step_high_mhz      28.18     26.97     27.34     28.42
coarse_step_low_mhz       16.27     16.81     16.65     16.55
fine_span_high_mhz        81.09     76.80     78.09     81.75
fine_span_low_mhz         47.88     49.05     48.61     48.65
kdco_khz                  280.9     219.1     217.3     281.7
kdco_high_khz             318.0     301.2     306.2     320.6
kdco_low_khz              187.8     192.3     190.6     190.8
amplitude_mv              172.4     299.6     264.1     226.2
idd_ma                    3.221     4.521     4.157     3.978
tail_mv                   238.8     352.5     335.6     354.9
preset_coarse             13        44        44        14
preset_fine               109       154       101       118
f_preset_ghz              7.680     7.680     7.680     7.680
tail_code                 4         3         3         4
tail_found                1         1         1         1
tail_ma                   2.991     4.183     3.850     3.654
swing_mv                  208.0     327.8     288.8     268.4
swing_high_mv             308.5     442.7     398.4     396.7
vbc_trim_mv               314.5     496.7     438.7     405.3
vbc_max_mv                463.6     654.3     597.5     594.5
drift_mhz                 0.081     0.111     0.081     0.139
pushing_mhz_per_ma        15.07     2.678     9.006     11.93
amp_ok_mv                 188.2     291.5     256.6     243.8
amp_ok_span_mv            19.76     36.24     32.20     24.59
Wall time (s)             329       364       405       361
========================  ========  ========  ========  ========

The rows dco_low (at most 7.49 GHz), dco_high (at least 7.87 GHz) and
dco_overlap (at least 30 %) are met at every crossing. Crossing A repeats the
figures of the earlier slow and cold run in the note on DCO pair saturation.
Outside the rows, the pushing at A is just above the plan's 15 MHz/mA, and at
B the base-collector junction is forward biased by 497 mV at the trim, above
the fast corner's 481 mV, and by 654 mV at the band's top.

3 Divider
=========

The divider ratio bench counts two DIV periods at each end of the band. Every
count is 32 at every crossing, so div_ratio_low and div_ratio_high are met.
The figures are listed below, schematic.

========================  ========  ========  ========  ========
Figure                    A         B         C         D
========================  ========  ========  ========  ========
low_n1, low_n2            32, 32    32, 32    32, 32    32, 32
high_n1, high_n2          32, 32    32, 32    32, 32    32, 32
ratio_low                 32        32        32        32
ratio_high                32        32        32        32
idd_div_ma                2.283     3.046     2.385     3.451
idd_buf_ma                1.546     2.325     2.117     1.912
Wall time (s)             62        62        63        62
========================  ========  ========  ========  ========

4 TDC
=====

The tdc bench locks the replica from a preset and then finds the TDC's
transitions to 1 ps. It gave figures at A, C and D and stopped in its preset
search at B. The figures are listed below, schematic, at 240 MHz.

========================  ========  =========  ========  ========
Figure                    A         B          C         D
========================  ========  =========  ========  ========
step_error_pct            1.365     none       0.1669    0.5711
range_ps                  196.1     none       193.8     194.6
low_ps                    -88.00    none       -93.71    -96.34
high_ps                   108.1     none       100.1     98.26
reg_margin_mv             -72.76    none       68.14     283.0
vctrl_s_v                 1.041     none       0.8897    0.8052
vctrl_f_v                 1.063     none       0.9219    0.8270
vreg_s_v                  0.7790    none       0.7378    0.6288
vreg_f_v                  0.8006    none       0.7665    0.6488
ring_s_v                  0.7800    none       0.7393    0.6307
ring_f_v                  0.8007    none       0.7681    0.6509
lock_s                    23.10     none       10.16     3.676
lock_f                    48.29     none       13.94     3.111
line_ring_s_pct           -0.4752   none       -0.4751   -0.1456
line_ring_f_pct           -1.068    none       -0.5274   -0.1324
split_lsb                 0.7975    none       0.2314    -0.3333
fit_step_ps               13.08     none       12.93     12.97
bubbles                   0         none       0         0
Conversions, cycles       34, 37    none       37, 40    35, 38
Controls settled from     16        none       15        9
Wall time (s)             599       69         637       665
========================  ========  =========  ========  ========

At C and D the rows tdc_step, tdc_step_stretch, tdc_range, tdc_reach_early,
tdc_reach_late and tdc_reg_margin are met. At A every row but tdc_reg_margin
is met. At B no row has a figure, so every one of them fails there. At C one
bit was still resolving when it was read. The tdc_dnl row and the rows at
236 and 244 MHz were not run at any crossing.

5 Failing cases
===============

5.1 Follower margin at A
------------------------

At ss, 1.14 V and -20 C the rings need 0.780 V (ring17) and 0.801 V (ring19)
of supply to run at the reference period, and the followers drop about
0.26 V, which matches their gate-source voltage at that crossing in the note
on the replica follower. The controls settle at 1.041 and 1.063 V, above
Vctrl,max = VDD - 0.15 V = 0.99 V, so tdc_reg_margin reads -72.8 mV against
at least 50 mV. The pump still drives the controls there and they settle from
cycle 16, so the step, range and reach rows hold. Against the slow corner
at 120 C (controls up to about 0.93 V) the cold end costs about 0.14 V of
control, of which about 0.1 V is the follower's larger gate-source voltage and
the rest the rings' higher supply. The fast side also shows strain at A. The
rings run 23 and 48 ps a period longer than the reference over the last
cycles, against 7 and 12 ps at the slow corner, the fast line lags its ring by
1.07 %, and the even and odd split is 0.80 LSB. A run at 244 MHz, which needs
a higher ring supply, was not made.

5.2 Preset search at B
----------------------

The bench stopped after its first deck, and its log ends with these two
lines (control, period in ps, ring supply, edge time in ps)::

  tdc: search_coarse ran 68 s
  tdc: ring17 cannot be preset: ring17 never runs at 4166.7 ps ({0.6400 4012.8609999999994 5.768414e-01 8449.21} {0.7400 3029.709 6.516133e-01 6414.51} {0.8400 2404.132 7.276213e-01 5120.99} {0.9650 1897.496 8.239907e-01 4083.8700000000003} {1.0900 1566.3505 9.214224e-01 3413.33})

The search places its coarse controls at fixed offsets below VDD, so at
1.14 V the lowest is 0.64 V. At ff and 120 C the follower drops only 63 mV
there and ring17 already runs at 4013 ps on 0.577 V, shorter than the
4167 ps reference period, so the search finds no bracket and the loop never
runs. A plain ngspice run of the same search deck with controls of 0.52 to
0.64 V (same crossing, schematic, outside the bench) gave 4273 ps at 0.62 V
and 4011 ps at 0.64 V, which puts ring17's preset near 0.628 V of control and
0.568 V of supply. That is 12 mV below the search window and above the 0.45 V
floor that the line cells are sized for. The failure is the bench's window,
and the loop's lock at B is not shown either way. Whether the pump, the
followers and the lines hold at that supply stays open until the bench runs
there. An estimate from the same open-loop data puts ring19's control near
0.67 V, which would leave about 0.32 V of follower margin.

5.3 Crossing B after the search fix
-----------------------------------

The tdc bench's coarse search now starts 0.62 V below vdd. With that change
and the arbiters' tie filter, the bench ran at crossing B at 236, 240 and
244 MHz (``signoff sim`` with ``--corner fast --at vdd=1.14 --at temp=120``,
schematic, one run at a time beside one other run). Every TDC row is met
there. The figures are listed below.

========================  ==========  ==========  ==========
Figure                    236 MHz     240 MHz     244 MHz
========================  ==========  ==========  ==========
step_error_pct            -0.1917     -0.2185     -0.2569
range_ps                  196.4       193.1       189.8
low_ps                    -101.2      -99.96      -97.78
high_ps                   95.25       93.12       92.05
reg_margin_mv             340.2       334.7       329.1
vctrl_s_v                 0.6201      0.6253      0.6305
vctrl_f_v                 0.6498      0.6553      0.6609
line_ring_s_pct           -0.6739     -0.6758     -0.6924
line_ring_f_pct           -0.5824     -0.6014     -0.6110
split_lsb                 -0.7513     -0.7164     -0.7050
fit_step_ps               13.09       12.87       12.65
bubbles                   0           0           0
Wall time (s)             392         337         519
========================  ==========  ==========  ==========

The even and odd split of about -0.72 LSB is the largest of any run and
stands in the pending list with the other corners' splits.
