* divider ratio bench: DCO/32 count at both ends of the DCO band, below the least tank swing

.include $ROOT/analog/divider/divider.spice

* =============================================================================
* Stimulus and supplies
* =============================================================================

* The tank is driven under the least DCO swing, about 0.21 V per side at slow.
.param swing     = 0.16
.param f_low     = 7.49e9
.param f_high    = 7.87e9
.param t_edge    = 30p
.param t_release = 1n
.param vreg_line = 0.7

vdd_core   vdd_core   0  {vdd}
vdd_div    vdd_div    0  {vdd}
vdd_buf    vdd_buf    0  {vdd}

* The entry cell's rail is the fast line supply, regulated near 0.7 V in lock.
vreg_line  vreg_line  0  {vreg_line}

xbias  vbn vbp vdd_core 0  bias_core

* Control lines come from kit inverters of the logic, here a source behind 2 kohm.
vrst   rst_src  0  pwl 0 0 {t_release} 0 {t_release+t_edge} {vdd}
ven    en_src   0  {vdd}
vp0    p0_src   0  0
vp1    p1_src   0  0
vp2    p2_src   0  0
xr_rst rst_src  rst_n  0  rppd w=0.5u l=3.6u
xr_en  en_src   en     0  rppd w=0.5u l=3.6u
xr_p0  p0_src   p0     0  rppd w=0.5u l=3.6u
xr_p1  p1_src   p1     0  rppd w=0.5u l=3.6u
xr_p2  p2_src   p2     0  rppd w=0.5u l=3.6u

* =============================================================================
* Low end of the band
* =============================================================================

* Tank at its common mode near vdd, seen through 50 ohm per side
vlow_p  low_sp  0  sin({vdd} {swing} {f_low} 0 0 0)
vlow_n  low_sn  0  sin({vdd} {swing} {f_low} 0 0 180)
xr_lowp low_sp  low_inp  0  rppd w=4u l=0.5u
xr_lown low_sn  low_inn  0  rppd w=4u l=0.5u
xw_lowp low_inp 0  cparasitic C=5f
xw_lown low_inn 0  cparasitic C=5f

xdiv_low  low_inp low_inn low_div low_o2p low_o2n rst_n p0 p1 p2 en vbn vdd_div 0  divider
xbuf_low  low_o2p low_o2n low_outp low_outn en vbn vdd_buf 0                     cml_buf
xw_low2p  low_o2p 0  cparasitic C=5f
xw_low2n  low_o2n 0  cparasitic C=5f

* TDC entry cell and its route
xtdc_low  low_div en low_entry vreg_line 0  tdc_entry
xw_low    low_div 0  cparasitic C=10f

* 100 ohm differential receiver and pad load
xrl_low1  low_outp low_mid 0  rppd w=4u l=0.5u
xrl_low2  low_mid low_outn 0  rppd w=4u l=0.5u
xcl_lowp  low_outp 0  cap_cmim w=11.5u l=11.5u
xcl_lown  low_outn 0  cap_cmim w=11.5u l=11.5u

* =============================================================================
* High end of the band
* =============================================================================

vhigh_p high_sp 0  sin({vdd} {swing} {f_high} 0 0 0)
vhigh_n high_sn 0  sin({vdd} {swing} {f_high} 0 0 180)
xr_highp high_sp high_inp 0  rppd w=4u l=0.5u
xr_highn high_sn high_inn 0  rppd w=4u l=0.5u
xw_highp high_inp 0  cparasitic C=5f
xw_highn high_inn 0  cparasitic C=5f

xdiv_high high_inp high_inn high_div high_o2p high_o2n rst_n p0 p1 p2 en vbn vdd_div 0  divider
xbuf_high high_o2p high_o2n high_outp high_outn en vbn vdd_buf 0                        cml_buf
xw_high2p high_o2p 0  cparasitic C=5f
xw_high2n high_o2n 0  cparasitic C=5f

xtdc_high high_div en high_entry vreg_line 0  tdc_entry
xw_high   high_div 0  cparasitic C=10f

xrl_high1 high_outp high_mid 0  rppd w=4u l=0.5u
xrl_high2 high_mid high_outn 0  rppd w=4u l=0.5u
xcl_highp high_outp 0  cap_cmim w=11.5u l=11.5u
xcl_highn high_outn 0  cap_cmim w=11.5u l=11.5u

* =============================================================================
* Analysis and figures
* =============================================================================

* 50 steps per input cycle at the high end
.option klu
.tran 2.5p 19n

* Two DIV periods counted separately, each in input cycles, from 5 ns after release
.meas tran low_t1   when v(low_div)=0.6 rise=1 td=6n
.meas tran low_t2   when v(low_div)=0.6 rise=2 td=6n
.meas tran low_t3   when v(low_div)=0.6 rise=3 td=6n
.meas tran high_t1  when v(high_div)=0.6 rise=1 td=6n
.meas tran high_t2  when v(high_div)=0.6 rise=2 td=6n
.meas tran high_t3  when v(high_div)=0.6 rise=3 td=6n
.meas tran low_n1   param='floor((low_t2-low_t1)*f_low+0.5)'
.meas tran low_n2   param='floor((low_t3-low_t2)*f_low+0.5)'
.meas tran high_n1  param='floor((high_t2-high_t1)*f_high+0.5)'
.meas tran high_n2  param='floor((high_t3-high_t2)*f_high+0.5)'

* The period further from 32 is the figure, so one slip in either period shows.
.meas tran ratio_low  param='abs(low_n1-32) >= abs(low_n2-32) ? low_n1 : low_n2'
.meas tran ratio_high param='abs(high_n1-32) >= abs(high_n2-32) ? high_n1 : high_n2'

* Supply currents of both chains together, halved to one divider and one buffer
.meas tran idd_div_ma avg par('-500*i(vdd_div)') from=6n to=19n
.meas tran idd_buf_ma avg par('-500*i(vdd_buf)') from=6n to=19n

.end
