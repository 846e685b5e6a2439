* divider ratio bench: DCO/32 count at both ends of the DCO band, least tank swing

.include $ROOT/analog/divider/divider.spice

* =============================================================================
* Stimulus and supplies
* =============================================================================

.param swing    = 0.25
.param f_low    = 7.49e9
.param f_high   = 7.87e9
.param t_edge   = 30p
.param t_release = 1n

vdd_core   vdd_core   0  {vdd}
vdd_div    vdd_div    0  {vdd}
vdd_buf    vdd_buf    0  {vdd}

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

* Tank at its least swing, common mode at vdd, seen through 50 ohm per side
vlow_p  low_sp  0  sin({vdd} {swing} {f_low} 0 0 0)
vlow_n  low_sn  0  sin({vdd} {swing} {f_low} 0 0 180)
xr_lowp low_sp  low_inp  0  rppd w=4u l=0.5u
xr_lown low_sn  low_inn  0  rppd w=4u l=0.5u

xdiv_low  low_inp low_inn low_div low_o2p low_o2n rst_n p0 p1 p2 en vbn vdd_div 0  divider
xbuf_low  low_o2p low_o2n low_outp low_outn en vbn vdd_buf 0                     cml_buf

* TDC entry stand-in and its wire
xtdc_low  low_tdc low_div vdd_core 0  sg13g2_inv_2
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

xdiv_high high_inp high_inn high_div high_o2p high_o2n rst_n p0 p1 p2 en vbn vdd_div 0  divider
xbuf_high high_o2p high_o2n high_outp high_outn en vbn vdd_buf 0                        cml_buf

xtdc_high high_tdc high_div vdd_core 0  sg13g2_inv_2
xw_high   high_div 0  cparasitic C=10f

xrl_high1 high_outp high_mid 0  rppd w=4u l=0.5u
xrl_high2 high_mid high_outn 0  rppd w=4u l=0.5u
xcl_highp high_outp 0  cap_cmim w=11.5u l=11.5u
xcl_highn high_outn 0  cap_cmim w=11.5u l=11.5u

* =============================================================================
* Analysis and figures
* =============================================================================

* 50 steps per input cycle at the high end
.tran 2.5p 24n

* Two DIV periods counted separately, each in input cycles, after 10 ns of start-up
.meas tran low_t1   when v(low_div)=0.6 rise=1 td=10n
.meas tran low_t2   when v(low_div)=0.6 rise=2 td=10n
.meas tran low_t3   when v(low_div)=0.6 rise=3 td=10n
.meas tran high_t1  when v(high_div)=0.6 rise=1 td=10n
.meas tran high_t2  when v(high_div)=0.6 rise=2 td=10n
.meas tran high_t3  when v(high_div)=0.6 rise=3 td=10n
.meas tran low_n1   param='floor((low_t2-low_t1)*f_low+0.5)'
.meas tran low_n2   param='floor((low_t3-low_t2)*f_low+0.5)'
.meas tran high_n1  param='floor((high_t2-high_t1)*f_high+0.5)'
.meas tran high_n2  param='floor((high_t3-high_t2)*f_high+0.5)'

* The period further from 32 is the figure, so one slip in either period shows.
.meas tran ratio_low  param='abs(low_n1-32) >= abs(low_n2-32) ? low_n1 : low_n2'
.meas tran ratio_high param='abs(high_n1-32) >= abs(high_n2-32) ? high_n1 : high_n2'

* Supply currents of both chains together, halved to one divider and one buffer
.meas tran idd_div_ma avg par('-500*i(vdd_div)') from=10n to=24n
.meas tran idd_buf_ma avg par('-500*i(vdd_buf)') from=10n to=24n

.end
