* =============================================================================
* replica.spice      Replica REF load and line supplies for alignment
* =============================================================================

* The phase detector is the replica's only load on REF. Its ring inputs stay
* low, and the line supplies sit at their locked values.
.subckt replica ref vreg_s vreg_f ring17_ls ring19_ls rep_up rep_dn rep_fll
+ en vbn vbp vdd vss

* phase detector
xpfd  ref ring17_ls ring19_ls rep_up rep_dn rep_fll en
+     upa_n upb_n dna dnb vdd vss  rep_pfd

* ring outputs
rring17 ring17_ls vss 10k
rring19 ring19_ls vss 10k

* line supplies
vsupply_s supply_s vss {vreg_s_preset}
vsupply_f supply_f vss {vreg_f_preset}
rsupply_s supply_s vreg_s 100
rsupply_f supply_f vreg_f 100

.ends replica
