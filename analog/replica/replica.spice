* =============================================================================
* replica.spice      Switched replica ring PLL with split followers
* =============================================================================

.subckt replica ref vreg_s vreg_f ring17_ls ring19_ls rep_up rep_dn rep_fll en vbn vbp vdd vss

* rings
xring17     tap17 tap17_b ring_s vss vdd                   replica_ring17
xring19     tap19 tap19_b ring_f vss                       replica_ring19

* level shifters
xls17       tap17 tap17_b ring17_ls vbp vdd vss            ring_ls
xls19       tap19 tap19_b ring19_ls vbp vdd vss            ring_ls

* phase detector and pump
xpfd        ref ring17_ls ring19_ls rep_up rep_dn rep_fll en
+           upa_n upb_n dna dnb vdd vss                    rep_pfd
xcp         upa_n upb_n dna dnb vctrl_s vctrl_f vbn vbp vdd vss  rep_cp

* loop filters
xfilter_s   vctrl_s vss                                    rep_filter
xfilter_f   vctrl_f vss                                    rep_filter

* followers
* Each control drives a ring follower and a line follower, so the TDC's conversions never load the ring supplies.
xfollower   vctrl_s vctrl_f ring_s ring_f vreg_s vreg_f vdd vss  rep_follower

.ends replica
