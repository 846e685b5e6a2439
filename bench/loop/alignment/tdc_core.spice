* =============================================================================
* tdc_core.spice      TDC input load for the alignment deck
* =============================================================================

* The alignment deck times DIV against REF at the TDC's pins, so it keeps the
* two entry cells on their rails and holds the word low.
.subckt tdc_core ref div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ word_clk en vreg_s vreg_f vdd vss

* entry cells
xentry_s  ref  en  s_e  vreg_s  vss  tdc_entry
xentry_f  div  en  f_e  vreg_f  vss  tdc_entry
xwire_s   s_e  vss cparasitic c=5f
xwire_f   f_e  vss cparasitic c=5f

* held word and word clock
rword_clk word_clk vss 10k
rq0  q0  vss 10k
rq1  q1  vss 10k
rq2  q2  vss 10k
rq3  q3  vss 10k
rq4  q4  vss 10k
rq5  q5  vss 10k
rq6  q6  vss 10k
rq7  q7  vss 10k
rq8  q8  vss 10k
rq9  q9  vss 10k
rq10 q10 vss 10k
rq11 q11 vss 10k
rq12 q12 vss 10k
rq13 q13 vss 10k
rq14 q14 vss 10k

.ends tdc_core
