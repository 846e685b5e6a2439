* =============================================================================
* tdc_core.spice      Vernier lines with their offset chains and arbiters
* =============================================================================

.subckt tdc_core ref div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 word_clk en vreg_s vreg_f vdd vss

* -----------------------------------------------------------------------------
* Arbiter supply and entry cells
* -----------------------------------------------------------------------------

xrail        en      varb    vdd     vss     tdc_rail
xentry_s     ref     en      s_e     vreg_s  vss     tdc_entry
xentry_f     div     en      f_e     vreg_f  vss     tdc_entry

* Nine slow cells against eleven fast ones give 8 steps, of which the tap
* buffers and arbiters take back about 1.3, so that zero phase error falls
* within half a step of arbiter 7.

* -----------------------------------------------------------------------------
* Slow offset chain and line
* -----------------------------------------------------------------------------

* offset cells
xs_off1      s_e     s_o1    vreg_s  vss     tdc_cell
xs_off2      s_o1    s_o2    vreg_s  vss     tdc_cell
xs_off3      s_o2    s_o3    vreg_s  vss     tdc_cell
xs_off4      s_o3    s_o4    vreg_s  vss     tdc_cell
xs_off5      s_o4    s_o5    vreg_s  vss     tdc_cell
xs_off6      s_o5    s_o6    vreg_s  vss     tdc_cell
xs_off7      s_o6    s_o7    vreg_s  vss     tdc_cell
xs_off8      s_o7    s_o8    vreg_s  vss     tdc_cell
xs_off9      s_o8    s_t0    vreg_s  vss     tdc_cell

* line stages
xs_line1     s_t0    s_t1    vreg_s  vss     tdc_cell
xs_line2     s_t1    s_t2    vreg_s  vss     tdc_cell
xs_line3     s_t2    s_t3    vreg_s  vss     tdc_cell
xs_line4     s_t3    s_t4    vreg_s  vss     tdc_cell
xs_line5     s_t4    s_t5    vreg_s  vss     tdc_cell
xs_line6     s_t5    s_t6    vreg_s  vss     tdc_cell
xs_line7     s_t6    s_t7    vreg_s  vss     tdc_cell
xs_line8     s_t7    s_t8    vreg_s  vss     tdc_cell
xs_line9     s_t8    s_t9    vreg_s  vss     tdc_cell
xs_line10    s_t9    s_t10   vreg_s  vss     tdc_cell
xs_line11    s_t10   s_t11   vreg_s  vss     tdc_cell
xs_line12    s_t11   s_t12   vreg_s  vss     tdc_cell
xs_line13    s_t12   s_t13   vreg_s  vss     tdc_cell
xs_line14    s_t13   s_t14   vreg_s  vss     tdc_cell

* Tap 14 drives one more cell so that the last stage carries a full load.
xs_end       s_t14   s_end   vreg_s  vss     tdc_cell

* tap buffers, open on the offset nodes as on the ring nodes
xs_tap_e     s_e     s_e_b   vreg_s  vss     tdc_tap
xs_tap_o1    s_o1    s_o1_b  vreg_s  vss     tdc_tap
xs_tap_o2    s_o2    s_o2_b  vreg_s  vss     tdc_tap
xs_tap_o3    s_o3    s_o3_b  vreg_s  vss     tdc_tap
xs_tap_o4    s_o4    s_o4_b  vreg_s  vss     tdc_tap
xs_tap_o5    s_o5    s_o5_b  vreg_s  vss     tdc_tap
xs_tap_o6    s_o6    s_o6_b  vreg_s  vss     tdc_tap
xs_tap_o7    s_o7    s_o7_b  vreg_s  vss     tdc_tap
xs_tap_o8    s_o8    s_o8_b  vreg_s  vss     tdc_tap
xs_tap_t0    s_t0    s_b0    vreg_s  vss     tdc_tap
xs_tap_t1    s_t1    s_b1    vreg_s  vss     tdc_tap
xs_tap_t2    s_t2    s_b2    vreg_s  vss     tdc_tap
xs_tap_t3    s_t3    s_b3    vreg_s  vss     tdc_tap
xs_tap_t4    s_t4    s_b4    vreg_s  vss     tdc_tap
xs_tap_t5    s_t5    s_b5    vreg_s  vss     tdc_tap
xs_tap_t6    s_t6    s_b6    vreg_s  vss     tdc_tap
xs_tap_t7    s_t7    s_b7    vreg_s  vss     tdc_tap
xs_tap_t8    s_t8    s_b8    vreg_s  vss     tdc_tap
xs_tap_t9    s_t9    s_b9    vreg_s  vss     tdc_tap
xs_tap_t10   s_t10   s_b10   vreg_s  vss     tdc_tap
xs_tap_t11   s_t11   s_b11   vreg_s  vss     tdc_tap
xs_tap_t12   s_t12   s_b12   vreg_s  vss     tdc_tap
xs_tap_t13   s_t13   s_b13   vreg_s  vss     tdc_tap
xs_tap_t14   s_t14   s_b14   vreg_s  vss     tdc_tap

* wire loads
xs_wire_e    s_e     vss     cparasitic c=5f
xs_wire_o1   s_o1    vss     cparasitic c=5f
xs_wire_o2   s_o2    vss     cparasitic c=5f
xs_wire_o3   s_o3    vss     cparasitic c=5f
xs_wire_o4   s_o4    vss     cparasitic c=5f
xs_wire_o5   s_o5    vss     cparasitic c=5f
xs_wire_o6   s_o6    vss     cparasitic c=5f
xs_wire_o7   s_o7    vss     cparasitic c=5f
xs_wire_o8   s_o8    vss     cparasitic c=5f
xs_wire_t0   s_t0    vss     cparasitic c=5f
xs_wire_t1   s_t1    vss     cparasitic c=5f
xs_wire_t2   s_t2    vss     cparasitic c=5f
xs_wire_t3   s_t3    vss     cparasitic c=5f
xs_wire_t4   s_t4    vss     cparasitic c=5f
xs_wire_t5   s_t5    vss     cparasitic c=5f
xs_wire_t6   s_t6    vss     cparasitic c=5f
xs_wire_t7   s_t7    vss     cparasitic c=5f
xs_wire_t8   s_t8    vss     cparasitic c=5f
xs_wire_t9   s_t9    vss     cparasitic c=5f
xs_wire_t10  s_t10   vss     cparasitic c=5f
xs_wire_t11  s_t11   vss     cparasitic c=5f
xs_wire_t12  s_t12   vss     cparasitic c=5f
xs_wire_t13  s_t13   vss     cparasitic c=5f
xs_wire_t14  s_t14   vss     cparasitic c=5f
xs_wire_b0   s_b0    vss     cparasitic c=3f
xs_wire_b1   s_b1    vss     cparasitic c=3f
xs_wire_b2   s_b2    vss     cparasitic c=3f
xs_wire_b3   s_b3    vss     cparasitic c=3f
xs_wire_b4   s_b4    vss     cparasitic c=3f
xs_wire_b5   s_b5    vss     cparasitic c=3f
xs_wire_b6   s_b6    vss     cparasitic c=3f
xs_wire_b7   s_b7    vss     cparasitic c=3f
xs_wire_b8   s_b8    vss     cparasitic c=3f
xs_wire_b9   s_b9    vss     cparasitic c=3f
xs_wire_b10  s_b10   vss     cparasitic c=3f
xs_wire_b11  s_b11   vss     cparasitic c=3f
xs_wire_b12  s_b12   vss     cparasitic c=3f
xs_wire_b13  s_b13   vss     cparasitic c=3f
xs_wire_b14  s_b14   vss     cparasitic c=3f

* -----------------------------------------------------------------------------
* Fast offset chain and line
* -----------------------------------------------------------------------------

* offset cells
xf_off1      f_e     f_o1    vreg_f  vss     tdc_cell
xf_off2      f_o1    f_o2    vreg_f  vss     tdc_cell
xf_off3      f_o2    f_o3    vreg_f  vss     tdc_cell
xf_off4      f_o3    f_o4    vreg_f  vss     tdc_cell
xf_off5      f_o4    f_o5    vreg_f  vss     tdc_cell
xf_off6      f_o5    f_o6    vreg_f  vss     tdc_cell
xf_off7      f_o6    f_o7    vreg_f  vss     tdc_cell
xf_off8      f_o7    f_o8    vreg_f  vss     tdc_cell
xf_off9      f_o8    f_o9    vreg_f  vss     tdc_cell
xf_off10     f_o9    f_o10   vreg_f  vss     tdc_cell
xf_off11     f_o10   f_t0    vreg_f  vss     tdc_cell

* line stages
xf_line1     f_t0    f_t1    vreg_f  vss     tdc_cell
xf_line2     f_t1    f_t2    vreg_f  vss     tdc_cell
xf_line3     f_t2    f_t3    vreg_f  vss     tdc_cell
xf_line4     f_t3    f_t4    vreg_f  vss     tdc_cell
xf_line5     f_t4    f_t5    vreg_f  vss     tdc_cell
xf_line6     f_t5    f_t6    vreg_f  vss     tdc_cell
xf_line7     f_t6    f_t7    vreg_f  vss     tdc_cell
xf_line8     f_t7    f_t8    vreg_f  vss     tdc_cell
xf_line9     f_t8    f_t9    vreg_f  vss     tdc_cell
xf_line10    f_t9    f_t10   vreg_f  vss     tdc_cell
xf_line11    f_t10   f_t11   vreg_f  vss     tdc_cell
xf_line12    f_t11   f_t12   vreg_f  vss     tdc_cell
xf_line13    f_t12   f_t13   vreg_f  vss     tdc_cell
xf_line14    f_t13   f_t14   vreg_f  vss     tdc_cell

* Tap 14 drives one more cell so that the last stage carries a full load.
xf_end       f_t14   f_end   vreg_f  vss     tdc_cell

* tap buffers, open on the offset nodes as on the ring nodes
xf_tap_e     f_e     f_e_b   vreg_f  vss     tdc_tap
xf_tap_o1    f_o1    f_o1_b  vreg_f  vss     tdc_tap
xf_tap_o2    f_o2    f_o2_b  vreg_f  vss     tdc_tap
xf_tap_o3    f_o3    f_o3_b  vreg_f  vss     tdc_tap
xf_tap_o4    f_o4    f_o4_b  vreg_f  vss     tdc_tap
xf_tap_o5    f_o5    f_o5_b  vreg_f  vss     tdc_tap
xf_tap_o6    f_o6    f_o6_b  vreg_f  vss     tdc_tap
xf_tap_o7    f_o7    f_o7_b  vreg_f  vss     tdc_tap
xf_tap_o8    f_o8    f_o8_b  vreg_f  vss     tdc_tap
xf_tap_o9    f_o9    f_o9_b  vreg_f  vss     tdc_tap
xf_tap_o10   f_o10   f_o10_b vreg_f  vss     tdc_tap
xf_tap_t0    f_t0    f_b0    vreg_f  vss     tdc_tap
xf_tap_t1    f_t1    f_b1    vreg_f  vss     tdc_tap
xf_tap_t2    f_t2    f_b2    vreg_f  vss     tdc_tap
xf_tap_t3    f_t3    f_b3    vreg_f  vss     tdc_tap
xf_tap_t4    f_t4    f_b4    vreg_f  vss     tdc_tap
xf_tap_t5    f_t5    f_b5    vreg_f  vss     tdc_tap
xf_tap_t6    f_t6    f_b6    vreg_f  vss     tdc_tap
xf_tap_t7    f_t7    f_b7    vreg_f  vss     tdc_tap
xf_tap_t8    f_t8    f_b8    vreg_f  vss     tdc_tap
xf_tap_t9    f_t9    f_b9    vreg_f  vss     tdc_tap
xf_tap_t10   f_t10   f_b10   vreg_f  vss     tdc_tap
xf_tap_t11   f_t11   f_b11   vreg_f  vss     tdc_tap
xf_tap_t12   f_t12   f_b12   vreg_f  vss     tdc_tap
xf_tap_t13   f_t13   f_b13   vreg_f  vss     tdc_tap
xf_tap_t14   f_t14   f_b14   vreg_f  vss     tdc_tap

* wire loads
xf_wire_e    f_e     vss     cparasitic c=5f
xf_wire_o1   f_o1    vss     cparasitic c=5f
xf_wire_o2   f_o2    vss     cparasitic c=5f
xf_wire_o3   f_o3    vss     cparasitic c=5f
xf_wire_o4   f_o4    vss     cparasitic c=5f
xf_wire_o5   f_o5    vss     cparasitic c=5f
xf_wire_o6   f_o6    vss     cparasitic c=5f
xf_wire_o7   f_o7    vss     cparasitic c=5f
xf_wire_o8   f_o8    vss     cparasitic c=5f
xf_wire_o9   f_o9    vss     cparasitic c=5f
xf_wire_o10  f_o10   vss     cparasitic c=5f
xf_wire_t0   f_t0    vss     cparasitic c=5f
xf_wire_t1   f_t1    vss     cparasitic c=5f
xf_wire_t2   f_t2    vss     cparasitic c=5f
xf_wire_t3   f_t3    vss     cparasitic c=5f
xf_wire_t4   f_t4    vss     cparasitic c=5f
xf_wire_t5   f_t5    vss     cparasitic c=5f
xf_wire_t6   f_t6    vss     cparasitic c=5f
xf_wire_t7   f_t7    vss     cparasitic c=5f
xf_wire_t8   f_t8    vss     cparasitic c=5f
xf_wire_t9   f_t9    vss     cparasitic c=5f
xf_wire_t10  f_t10   vss     cparasitic c=5f
xf_wire_t11  f_t11   vss     cparasitic c=5f
xf_wire_t12  f_t12   vss     cparasitic c=5f
xf_wire_t13  f_t13   vss     cparasitic c=5f
xf_wire_t14  f_t14   vss     cparasitic c=5f
xf_wire_b0   f_b0    vss     cparasitic c=3f
xf_wire_b1   f_b1    vss     cparasitic c=3f
xf_wire_b2   f_b2    vss     cparasitic c=3f
xf_wire_b3   f_b3    vss     cparasitic c=3f
xf_wire_b4   f_b4    vss     cparasitic c=3f
xf_wire_b5   f_b5    vss     cparasitic c=3f
xf_wire_b6   f_b6    vss     cparasitic c=3f
xf_wire_b7   f_b7    vss     cparasitic c=3f
xf_wire_b8   f_b8    vss     cparasitic c=3f
xf_wire_b9   f_b9    vss     cparasitic c=3f
xf_wire_b10  f_b10   vss     cparasitic c=3f
xf_wire_b11  f_b11   vss     cparasitic c=3f
xf_wire_b12  f_b12   vss     cparasitic c=3f
xf_wire_b13  f_b13   vss     cparasitic c=3f
xf_wire_b14  f_b14   vss     cparasitic c=3f

* -----------------------------------------------------------------------------
* Arbiters on the buffered taps 0 to 14
* -----------------------------------------------------------------------------

* The entry and nine or eleven offset cells invert ten or twelve times, so
* the REF and DIV rising edges rise at even taps and fall at odd taps, and
* the tap buffers turn them over once more. q is high when the REF edge
* reached its tap first.
xarb0        s_b0    f_b0    q0      varb    vdd     vss     tdc_arbiter_fall
xarb1        s_b1    f_b1    q1      varb    vdd     vss     tdc_arbiter
xarb2        s_b2    f_b2    q2      varb    vdd     vss     tdc_arbiter_fall
xarb3        s_b3    f_b3    q3      varb    vdd     vss     tdc_arbiter
xarb4        s_b4    f_b4    q4      varb    vdd     vss     tdc_arbiter_fall
xarb5        s_b5    f_b5    q5      varb    vdd     vss     tdc_arbiter
xarb6        s_b6    f_b6    q6      varb    vdd     vss     tdc_arbiter_fall
xarb7        s_b7    f_b7    q7      varb    vdd     vss     tdc_arbiter
xarb8        s_b8    f_b8    q8      varb    vdd     vss     tdc_arbiter_fall
xarb9        s_b9    f_b9    q9      varb    vdd     vss     tdc_arbiter
xarb10       s_b10   f_b10   q10     varb    vdd     vss     tdc_arbiter_fall
xarb11       s_b11   f_b11   q11     varb    vdd     vss     tdc_arbiter
xarb12       s_b12   f_b12   q12     varb    vdd     vss     tdc_arbiter_fall
xarb13       s_b13   f_b13   q13     varb    vdd     vss     tdc_arbiter
xarb14       s_b14   f_b14   q14     varb    vdd     vss     tdc_arbiter_fall

* -----------------------------------------------------------------------------
* Word clock
* -----------------------------------------------------------------------------

* The logic's second rank takes the held word on the next REF edge once it
* has passed the entry cell and eight slow offset cells (s_o8), which leaves
* arbiter 14 about 2 ns and still comes before arbiter 0 of that edge
* decides. The shifter's complement is the open tap buffer one cell earlier
* (s_o7), so it takes nothing from the line rail but gate charge.
xword_ls       s_o8_b   s_o7_b   word_clk vdd  vss  tdc_clock_ls

* wire loads: the clock runs to the logic
xword_wire_8   s_o8_b   vss  cparasitic c=3f
xword_wire_7   s_o7_b   vss  cparasitic c=3f
xword_wire_clk word_clk vss  cparasitic c=20f

.ends tdc_core
