* rr_opamp before its tail ratio was set (commit 1e2a490), as tcl/brs/netlist.tcl wrote it; the variant before_tail must give it again.
.subckt rr_opamp inp inn out ibias vdd vss
Xbias_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=20 L=2
Xpbias_sink pbias ibias vss vss sky130_fd_pr__nfet_01v8 W=5.23 L=2
Xpbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2
Xptail_1 tailp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=18.31 L=2
Xptail_2 tailp pbias vdd vdd sky130_fd_pr__pfet_01v8 W=18.31 L=2
Xpin_minus_1 foldn1 inn tailp tailp sky130_fd_pr__pfet_01v8 W=13.68 L=0.5
Xpin_minus_2 foldn1 inn tailp tailp sky130_fd_pr__pfet_01v8 W=13.68 L=0.5
Xpin_minus_3 foldn1 inn tailp tailp sky130_fd_pr__pfet_01v8 W=13.68 L=0.5
Xpin_minus_4 foldn1 inn tailp tailp sky130_fd_pr__pfet_01v8 W=13.68 L=0.5
Xpin_plus_1 foldn2 inp tailp tailp sky130_fd_pr__pfet_01v8 W=13.68 L=0.5
Xpin_plus_2 foldn2 inp tailp tailp sky130_fd_pr__pfet_01v8 W=13.68 L=0.5
Xpin_plus_3 foldn2 inp tailp tailp sky130_fd_pr__pfet_01v8 W=13.68 L=0.5
Xpin_plus_4 foldn2 inp tailp tailp sky130_fd_pr__pfet_01v8 W=13.68 L=0.5
Xswitch_1 steered vswitch tailp tailp sky130_fd_pr__pfet_01v8 W=13.68 L=0.5
Xswitch_2 steered vswitch tailp tailp sky130_fd_pr__pfet_01v8 W=13.68 L=0.5
Xswitch_3 steered vswitch tailp tailp sky130_fd_pr__pfet_01v8 W=13.68 L=0.5
Xswitch_4 steered vswitch tailp tailp sky130_fd_pr__pfet_01v8 W=13.68 L=0.5
Xswitch_5 steered vswitch tailp tailp sky130_fd_pr__pfet_01v8 W=13.68 L=0.5
Xswitch_6 steered vswitch tailp tailp sky130_fd_pr__pfet_01v8 W=13.68 L=0.5
Xswitch_7 steered vswitch tailp tailp sky130_fd_pr__pfet_01v8 W=13.68 L=0.5
Xswitch_8 steered vswitch tailp tailp sky130_fd_pr__pfet_01v8 W=13.68 L=0.5
Xswitch_diode steered steered vss vss sky130_fd_pr__nfet_01v8 W=8.22 L=2
Xntail tailn steered vss vss sky130_fd_pr__nfet_01v8 W=7.23 L=2
Xnin_minus_1 foldp1 inn tailn vss sky130_fd_pr__nfet_01v8 W=14.46 L=1
Xnin_minus_2 foldp1 inn tailn vss sky130_fd_pr__nfet_01v8 W=14.46 L=1
Xnin_minus_3 foldp1 inn tailn vss sky130_fd_pr__nfet_01v8 W=14.46 L=1
Xnin_minus_4 foldp1 inn tailn vss sky130_fd_pr__nfet_01v8 W=14.46 L=1
Xnin_plus_1 foldp2 inp tailn vss sky130_fd_pr__nfet_01v8 W=14.46 L=1
Xnin_plus_2 foldp2 inp tailn vss sky130_fd_pr__nfet_01v8 W=14.46 L=1
Xnin_plus_3 foldp2 inp tailn vss sky130_fd_pr__nfet_01v8 W=14.46 L=1
Xnin_plus_4 foldp2 inp tailn vss sky130_fd_pr__nfet_01v8 W=14.46 L=1
Xswitch_source vswitch pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2.28 L=2
Xswitch_ref vswitch vswitch vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=8
Xpsource_minus_1 foldp1 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=29.15 L=2
Xpsource_minus_2 foldp1 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=29.15 L=2
Xpsource_minus_3 foldp1 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=29.15 L=2
Xpsource_minus_4 foldp1 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=29.15 L=2
Xpsource_plus_1 foldp2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=29.15 L=2
Xpsource_plus_2 foldp2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=29.15 L=2
Xpsource_plus_3 foldp2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=29.15 L=2
Xpsource_plus_4 foldp2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=29.15 L=2
Xpcascode_minus upper pcas foldp1 vdd sky130_fd_pr__pfet_01v8 W=7.59 L=0.5
Xpcascode_plus gatea pcas foldp2 vdd sky130_fd_pr__pfet_01v8 W=7.59 L=0.5
Xfloat_n_1 upper vbn lower vss sky130_fd_pr__nfet_01v8 W=2.87 L=0.18
Xfloat_n_2 upper vbn lower vss sky130_fd_pr__nfet_01v8 W=2.87 L=0.18
Xfloat_n_3 upper vbn lower vss sky130_fd_pr__nfet_01v8 W=2.87 L=0.18
Xfloat_n_4 upper vbn lower vss sky130_fd_pr__nfet_01v8 W=2.87 L=0.18
Xfloat_p_1 lower vbp upper vdd sky130_fd_pr__pfet_01v8 W=6.6 L=0.18
Xfloat_p_2 lower vbp upper vdd sky130_fd_pr__pfet_01v8 W=6.6 L=0.18
Xfloat_p_3 lower vbp upper vdd sky130_fd_pr__pfet_01v8 W=6.6 L=0.18
Xfloat_p_4 lower vbp upper vdd sky130_fd_pr__pfet_01v8 W=6.6 L=0.18
Xclassab_n_1 gatea vbn gaten vss sky130_fd_pr__nfet_01v8 W=2.87 L=0.18
Xclassab_n_2 gatea vbn gaten vss sky130_fd_pr__nfet_01v8 W=2.87 L=0.18
Xclassab_n_3 gatea vbn gaten vss sky130_fd_pr__nfet_01v8 W=2.87 L=0.18
Xclassab_n_4 gatea vbn gaten vss sky130_fd_pr__nfet_01v8 W=2.87 L=0.18
Xclassab_p_1 gaten vbp gatea vdd sky130_fd_pr__pfet_01v8 W=6.6 L=0.18
Xclassab_p_2 gaten vbp gatea vdd sky130_fd_pr__pfet_01v8 W=6.6 L=0.18
Xclassab_p_3 gaten vbp gatea vdd sky130_fd_pr__pfet_01v8 W=6.6 L=0.18
Xclassab_p_4 gaten vbp gatea vdd sky130_fd_pr__pfet_01v8 W=6.6 L=0.18
Xncascode_minus lower ncas foldn1 vss sky130_fd_pr__nfet_01v8 W=33.96 L=0.5
Xncascode_plus gaten ncas foldn2 vss sky130_fd_pr__nfet_01v8 W=33.96 L=0.5
Xnsink_minus_1 foldn1 lower vss vss sky130_fd_pr__nfet_01v8 W=11.17 L=2
Xnsink_minus_2 foldn1 lower vss vss sky130_fd_pr__nfet_01v8 W=11.17 L=2
Xnsink_plus_1 foldn2 lower vss vss sky130_fd_pr__nfet_01v8 W=11.17 L=2
Xnsink_plus_2 foldn2 lower vss vss sky130_fd_pr__nfet_01v8 W=11.17 L=2
Xpcas_sink pcas ibias vss vss sky130_fd_pr__nfet_01v8 W=2.31 L=2
Xpcas_ref pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=8
Xncas_source ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2.28 L=2
Xncas_ref ncas ncas vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=8
Xvbn_source vbn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=7.71 L=2
Xvbn_ref_upper vbn vbn vbnmid vss sky130_fd_pr__nfet_01v8 W=2.87 L=0.18
Xvbn_ref_lower vbnmid vbnmid vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5
Xvbp_ref_out refa refa vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.5
Xvbp_sink_a refa ibias vss vss sky130_fd_pr__nfet_01v8 W=7.83 L=2
Xvbp_ref_follower refb refb refa refa sky130_fd_pr__nfet_01v8 W=9 L=0.5
Xvbp_source_b refb pbias vdd vdd sky130_fd_pr__pfet_01v8 W=17.03 L=2
Xvbp_ref_upper vbp vbp refb vdd sky130_fd_pr__pfet_01v8 W=6.6 L=0.18
Xvbp_sink vbp ibias vss vss sky130_fd_pr__nfet_01v8 W=4.46 L=2
Xfollower_1 vdd gatea gatep gatep sky130_fd_pr__nfet_01v8 W=9 L=0.5
Xfollower_2 vdd gatea gatep gatep sky130_fd_pr__nfet_01v8 W=9 L=0.5
Xfollower_3 vdd gatea gatep gatep sky130_fd_pr__nfet_01v8 W=9 L=0.5
Xfollower_4 vdd gatea gatep gatep sky130_fd_pr__nfet_01v8 W=9 L=0.5
Xfollower_5 vdd gatea gatep gatep sky130_fd_pr__nfet_01v8 W=9 L=0.5
Xfollower_6 vdd gatea gatep gatep sky130_fd_pr__nfet_01v8 W=9 L=0.5
Xfollower_sink gatep ibias vss vss sky130_fd_pr__nfet_01v8 W=22.59 L=2
Xout_p_1 out gatep vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.5
Xout_p_2 out gatep vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.5
Xout_p_3 out gatep vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.5
Xout_p_4 out gatep vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.5
Xout_p_5 out gatep vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.5
Xout_p_6 out gatep vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.5
Xout_p_7 out gatep vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.5
Xout_p_8 out gatep vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.5
Xout_p_9 out gatep vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.5
Xout_p_10 out gatep vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.5
Xout_p_11 out gatep vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.5
Xout_p_12 out gatep vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.5
Xout_p_13 out gatep vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.5
Xout_p_14 out gatep vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.5
Xout_n_1 out gaten vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5
Xout_n_2 out gaten vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5
Xout_n_3 out gaten vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5
Xout_n_4 out gaten vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5
Xout_n_5 out gaten vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5
Xout_n_6 out gaten vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5
Xout_n_7 out gaten vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5
Xout_n_8 out gaten vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5
Xout_n_9 out gaten vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5
Xout_n_10 out gaten vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5
Xout_n_11 out gaten vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5
Xout_n_12 out gaten vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5
Xout_n_13 out gaten vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5
Xout_n_14 out gaten vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5
Xmiller out foldn2 sky130_fd_pr__cap_mim_m3_1 W=23 L=23
Xncas_bypass ncas vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Xpcas_bypass pcas vdd sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Xvbn_bypass vbn vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Xvbp_bypass vbp vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
.ends
