* =============================================================================
* replica.spice      Behavioural replica stand-in, fixed line supplies
* =============================================================================

.subckt replica ref vreg_s vreg_f ring17_ls ring19_ls rep_up rep_dn rep_fll
+ en vbn vbp vdd vss

* controls
* The nodes exist so that the loop deck's presets apply unchanged.
cctrl_s vctrl_s vss 10p
cctrl_f vctrl_f vss 10p
rctrl_s vctrl_s vss 1g
rctrl_f vctrl_f vss 1g

* line supplies
vsupply_s supply_s vss 0.60
vsupply_f supply_f vss 0.66
rsupply_s supply_s vreg_s 100
rsupply_f supply_f vreg_f 100

* ring outputs
rring17 ring17_ls vss 10k
rring19 ring19_ls vss 10k

.ends replica
