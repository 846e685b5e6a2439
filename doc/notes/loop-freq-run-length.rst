=================================================
Loop: the frequency-step run within its budget
=================================================

Observation
-----------

The first frequency-step run stepped the coarse code by one, -21.81 MHz or
2840 ppm in its tank timing pass, and needed an acquisition gear of 4 kp and
16 ki for 39 updates before its 32-word window, 110 words in all. Run once
outside CI (``make lock-freq``, typical corner, schematic, every block as
transistors), it met the three frequency-step rows but its lock pass took
7402 s for 500.9 ns and the whole run 135 minutes, against the run's budget
of 60 minutes (architecture, section 8.5).

Cause
-----

One coarse code is about 87 fine codes at 250 kHz a code. The phase error
grows until the proportional path has caught the step, and the integrator
must then take up all of those codes through words of a few steps, so the
settling, and with it the run, scales with the step. The specification
asks for at least 300 ppm, a ninth of a coarse code.

Fix
---

The run now steps the fine code. The logic takes a fine preset write in
tracking as a signed offset and moves the integrator, and with it the fine
code, by that offset at the next update, as a coarse write in tracking
takes effect at the next update. The bench writes +15 after the conversion
of word 1, so the update of words 0 and 1 takes the step, and the run needs
no ideal element between the blocks. The model applies the same offset at
the same update (``--fine-step-word``, ``--fine-step``). Because the step is
an offset, it does not depend on the fine trim of the alignment pass.

The step was sized with the model on the typical block figures (251.1 kHz a
code), starting in lock half a step late, with the acquisition gear of
3 kp and 16 ki. The table below lists the model's figures for four steps.
The settling word is the first of the closing run of words within +-1, and
the failures count model runs whose last 32 words leave +-1 among 54
variants at each fine gain (TDC zeros of -3 to +6 ps, splits of -0.1 to
0.2 LSB, code delays of 0.25 and 0.6 ns, starts 0.1 to 0.9 step late).

=====  ======  ========  ====  ===============  =====================  =====================
Step   Offset  Settling  Peak  Fine codes       Failures, 16 updates   Failures, 19 updates
codes  ppm     word      word  (excursion)      (0.85, 1, 1.2 x gain)  (0.85, 1, 1.2 x gain)
=====  ======  ========  ====  ===============  =====================  =====================
13     425     20        3     116 to 133 (17)  12, 4, 0               2, 0, 0
15     490     19        3     118 to 135 (17)  22, 11, 5              0, 0, 0
17     556     22        3     117 to 137 (20)  28, 15, 11             0, 0, 0
19     621     25        3     117 to 139 (22)  27, 21, 10             0, 0, 2
=====  ======  ========  ====  ===============  =====================  =====================

The run takes 15 codes. The gear holds for 19 updates, 38 words, twice the
settling word, because the gear must end with the integrator within about
a code of lock. The tracking gear takes up an integrator left a code or two
off only over hundreds of words, and a gear of 16 updates, 1.7 times the
settling, still fails 11 of the 54 runs at nominal gain. The 32-word window
follows in the tracking gear, 70 words in all. The phase peak is then one
to two steps (+3), and the fine code's excursion of 17 codes is what the
agreement compares.

With the start of the other loop benches, its first word at REF edge 4
after a band search, an alignment pass and a replica pass, the lock pass
simulates 310.8 ns. The step is timed after it at the locked fine code and
15 codes either way, in three points of the tuning deck, each from its own
operating point. The tank still rings up there, which moves every code
alike, so the offset is the difference of two timings.

Trial run
---------

The plan was run once at the typical corner (``signoff sim`` of loop_freq,
schematic, every block as transistors), with the tank timing read from its
crossings alone. A standalone tank timing pass with the span column at the
same codes read the same offset to 1 ppm. The alignment pass trimmed the
fine preset by -55 codes to 71, where the tank then ran about 0.5 MHz
slow. The run's figures are listed below.

============================  ===========  ==========================================
Figure                        Trial        Row or model
============================  ===========  ==========================================
error_lsb                     1.0 LSB      lock_typical_freq, at most 1 LSB: met
start_offset_ppm              480 ppm      lock_typical_freq_start, at least 300: met
agree_pct                     35.29 %      agree_freq_step, at most 20 %: missed
Step                          3.684 MHz    15 codes, 245.6 kHz a code
Words                         -1 to +3     model -1 to +3
Settling word                 25           model 27
Fine code                     58 to 92     model 60 to 92
Wall time                     3739 s       alignment 166 s, lock 3375 s, tank 198 s
Lock pass                     334.2 ns     10.1 s a simulated ns
============================  ===========  ==========================================

The first word read -1 where the run aimed half a step late, so the first
update's pair of -2 added 5 codes to the step and the fine code rose from
71 to 92. The last 32 words stay within +-1 in the tracking gear and
alternate between -1 and +1 from word 41. The model, started from the middle of the -1 word's bin (0.35 step
early), reached +1 and +3 two to four words after the transistors, and the
fine codes differ by 12 codes at word 12 against an excursion of 34. Under
the run's own figures the model started at the TDC's zero agrees within
18.75 %, and from 0.1 to 0.5 step early within 32 to 38 %. On the typical
block figures, starts from 0.2 to 1.05 step late read 29 to 81 % against
the model's start in the middle of the +1 bin, because the +3 word's onset
moves by about a word for each 0.15 step of start. The agreement row
therefore depends on the start phase inside the first word's bin, which
the TDC does not resolve, more than on the loop.

The trial took 3739 s, 62 minutes, against the 60-minute budget. The lock
pass alone took 56 minutes.

Sign-off run
------------

The sign-off run of 4daa739 ran the plan with the start of the other loop
benches and a tank timing pass in the alignment deck (schematic, typical).
Its first words read +1 as aimed, it met lock_typical_freq (1.0 LSB, settled
by word 20) and lock_typical_freq_start (483 ppm, 3.709 MHz), and it took
3509 s: tuning 142 s, alignment 124 s, replica pass 121 s, lock pass 2936 s
for 310.8 ns and tank timing 187 s. The agreement read 68.75 %. The
transistors' words stayed at +1 until word 11 and rose to +3 at word 12,
while the model's rose at word 9, and the fine codes differ by 11 codes at
word 14 over an excursion of only 16. The row stays pending with this
figure (attempt 2). The tank timing pass has since given way to the step
timing in the tuning deck.

The plot is the sign-off run's.

.. image:: ../plots/lock_freq_typical.png
