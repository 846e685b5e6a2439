* =============================================================================
* tdc_core.spice      Behavioural Vernier TDC stand-in, ideal thresholds
* =============================================================================

.subckt tdc_core ref div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ word_clk en vreg_s vreg_f vdd vss

* input bridges
aedges [ref div] [ref_edge div_edge] edge_bridge
.model edge_bridge adc_bridge in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12

* threshold clocks
* Arbiter k samples DIV, delayed by 200 ps, at REF delayed by 200 ps plus
* (k - 7) steps of 12.9 ps, so it reads low when DIV lags by more than that.
adiv_late div_edge div_late late_200
.model late_200 d_buffer rise_delay=200e-12 fall_delay=200e-12
aclock0  ref_edge clock0  late_0
aclock1  ref_edge clock1  late_1
aclock2  ref_edge clock2  late_2
aclock3  ref_edge clock3  late_3
aclock4  ref_edge clock4  late_4
aclock5  ref_edge clock5  late_5
aclock6  ref_edge clock6  late_6
aclock7  ref_edge clock7  late_7
aclock8  ref_edge clock8  late_8
aclock9  ref_edge clock9  late_9
aclock10 ref_edge clock10 late_10
aclock11 ref_edge clock11 late_11
aclock12 ref_edge clock12 late_12
aclock13 ref_edge clock13 late_13
aclock14 ref_edge clock14 late_14
.model late_0  d_buffer rise_delay=109.7e-12 fall_delay=109.7e-12
.model late_1  d_buffer rise_delay=122.6e-12 fall_delay=122.6e-12
.model late_2  d_buffer rise_delay=135.5e-12 fall_delay=135.5e-12
.model late_3  d_buffer rise_delay=148.4e-12 fall_delay=148.4e-12
.model late_4  d_buffer rise_delay=161.3e-12 fall_delay=161.3e-12
.model late_5  d_buffer rise_delay=174.2e-12 fall_delay=174.2e-12
.model late_6  d_buffer rise_delay=187.1e-12 fall_delay=187.1e-12
.model late_7  d_buffer rise_delay=200.0e-12 fall_delay=200.0e-12
.model late_8  d_buffer rise_delay=212.9e-12 fall_delay=212.9e-12
.model late_9  d_buffer rise_delay=225.8e-12 fall_delay=225.8e-12
.model late_10 d_buffer rise_delay=238.7e-12 fall_delay=238.7e-12
.model late_11 d_buffer rise_delay=251.6e-12 fall_delay=251.6e-12
.model late_12 d_buffer rise_delay=264.5e-12 fall_delay=264.5e-12
.model late_13 d_buffer rise_delay=277.4e-12 fall_delay=277.4e-12
.model late_14 d_buffer rise_delay=290.3e-12 fall_delay=290.3e-12

* arbiters
aarbiter0  div_late clock0  null null sample0  word0  arbiter
aarbiter1  div_late clock1  null null sample1  word1  arbiter
aarbiter2  div_late clock2  null null sample2  word2  arbiter
aarbiter3  div_late clock3  null null sample3  word3  arbiter
aarbiter4  div_late clock4  null null sample4  word4  arbiter
aarbiter5  div_late clock5  null null sample5  word5  arbiter
aarbiter6  div_late clock6  null null sample6  word6  arbiter
aarbiter7  div_late clock7  null null sample7  word7  arbiter
aarbiter8  div_late clock8  null null sample8  word8  arbiter
aarbiter9  div_late clock9  null null sample9  word9  arbiter
aarbiter10 div_late clock10 null null sample10 word10 arbiter
aarbiter11 div_late clock11 null null sample11 word11 arbiter
aarbiter12 div_late clock12 null null sample12 word12 arbiter
aarbiter13 div_late clock13 null null sample13 word13 arbiter
aarbiter14 div_late clock14 null null sample14 word14 arbiter
.model arbiter d_dff clk_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12

* word clock
* These arbiters decide within 0.3 ns of REF, so the word clock comes 50 ps
* after REF, ahead of them, and takes the word of the conversion before, as
* the transistor TDC's clock does 1.3 ns after REF.
aword_delay ref_edge word_edge late_word
.model late_word d_buffer rise_delay=50e-12 fall_delay=50e-12
aword_out [word_edge] [word_clk] output_bridge

* held outputs
aout [word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14]
+ [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14] output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1.2 t_rise=30e-12 t_fall=30e-12

.ends tdc_core
