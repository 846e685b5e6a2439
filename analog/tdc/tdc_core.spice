* =============================================================================
* tdc_core.spice      Vernier lines with their offset chains and arbiters
* =============================================================================

.subckt tdc_core ref div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 en vreg_s vreg_f vdd vss

* -----------------------------------------------------------------------------
* Arbiter supply and entry cells
* -----------------------------------------------------------------------------

xrail        en      varb    vdd     vss     tdc_rail
xentry_s     ref     en      s_e     vreg_s  vss     tdc_entry
xentry_f     div     en      f_e     vreg_f  vss     tdc_entry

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
xs_off9      s_o8    s_o9    vreg_s  vss     tdc_cell
xs_off10     s_o9    s_t0    vreg_s  vss     tdc_cell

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

* Offset nodes carry a copy of the arbiter input, so offset cells switch
* like line cells.
xs_load_e    s_e     varb    vss     tdc_load
xs_load_o1   s_o1    varb    vss     tdc_load
xs_load_o2   s_o2    varb    vss     tdc_load
xs_load_o3   s_o3    varb    vss     tdc_load
xs_load_o4   s_o4    varb    vss     tdc_load
xs_load_o5   s_o5    varb    vss     tdc_load
xs_load_o6   s_o6    varb    vss     tdc_load
xs_load_o7   s_o7    varb    vss     tdc_load
xs_load_o8   s_o8    varb    vss     tdc_load
xs_load_o9   s_o9    varb    vss     tdc_load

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
xs_wire_o9   s_o9    vss     cparasitic c=5f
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
xf_off11     f_o10   f_o11   vreg_f  vss     tdc_cell
xf_off12     f_o11   f_t0    vreg_f  vss     tdc_cell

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

* Offset nodes carry a copy of the arbiter input, so offset cells switch
* like line cells.
xf_load_e    f_e     varb    vss     tdc_load
xf_load_o1   f_o1    varb    vss     tdc_load
xf_load_o2   f_o2    varb    vss     tdc_load
xf_load_o3   f_o3    varb    vss     tdc_load
xf_load_o4   f_o4    varb    vss     tdc_load
xf_load_o5   f_o5    varb    vss     tdc_load
xf_load_o6   f_o6    varb    vss     tdc_load
xf_load_o7   f_o7    varb    vss     tdc_load
xf_load_o8   f_o8    varb    vss     tdc_load
xf_load_o9   f_o9    varb    vss     tdc_load
xf_load_o10  f_o10   varb    vss     tdc_load
xf_load_o11  f_o11   varb    vss     tdc_load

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
xf_wire_o11  f_o11   vss     cparasitic c=5f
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

* -----------------------------------------------------------------------------
* Arbiters on taps 0 to 14
* -----------------------------------------------------------------------------

* The entry inverts, so the REF and DIV rising edges fall at even taps and
* rise at odd taps. q is high when the REF edge reached its tap first.
xarb0        s_t0    f_t0    q0      varb    vdd     vss     tdc_arbiter_fall
xarb1        s_t1    f_t1    q1      varb    vdd     vss     tdc_arbiter
xarb2        s_t2    f_t2    q2      varb    vdd     vss     tdc_arbiter_fall
xarb3        s_t3    f_t3    q3      varb    vdd     vss     tdc_arbiter
xarb4        s_t4    f_t4    q4      varb    vdd     vss     tdc_arbiter_fall
xarb5        s_t5    f_t5    q5      varb    vdd     vss     tdc_arbiter
xarb6        s_t6    f_t6    q6      varb    vdd     vss     tdc_arbiter_fall
xarb7        s_t7    f_t7    q7      varb    vdd     vss     tdc_arbiter
xarb8        s_t8    f_t8    q8      varb    vdd     vss     tdc_arbiter_fall
xarb9        s_t9    f_t9    q9      varb    vdd     vss     tdc_arbiter
xarb10       s_t10   f_t10   q10     varb    vdd     vss     tdc_arbiter_fall
xarb11       s_t11   f_t11   q11     varb    vdd     vss     tdc_arbiter
xarb12       s_t12   f_t12   q12     varb    vdd     vss     tdc_arbiter_fall
xarb13       s_t13   f_t13   q13     varb    vdd     vss     tdc_arbiter
xarb14       s_t14   f_t14   q14     varb    vdd     vss     tdc_arbiter_fall

.ends tdc_core
