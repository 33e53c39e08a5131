# rr_opamp: the currents, lengths and finger counts of the design, at tt, 27 C.
set iref 1e-6
set ipbias 0.25e-6
set iaux 0.1e-6
set iloop 0.2e-6
set itail_p 0.87e-6
# The n-pair's tail over the p-pair's, the switch's mirror ratio, chosen on
# the extracted layout (design note, "Rows after extraction"); tail.tcl
# prints the schematic's window beside it.
set ntail_ratio 1.075
set isource 2.6e-6
set follower_fingers 6
set out_fingers 14
set lab 0.18
set lout 0.5
# Cascode and switch gates come from long narrow diodes at 0.1 uA, which
# sit closer than 0.2 V above the gates they copy (headroom.tcl --grid=ncas_place).
set lcascode_ref 8
set wcascode_ref 0.5
set lswitch 8
set wswitch 0.5
set miller_side 22.75
set lpin 0.5
set lnin 1
set nin_gmid 24
set nin_fingers 2
set lpcascode 0.5
set lncascode 0.5
set classab_fingers 4
set follower_finger 6.75
set out_p_finger 1.5
set classab_n_finger 2.87
set classab_p_finger 6.6
set lsink 2
set sink_fingers 2
set sink_gmid 22
set sink_vds 0.1
set lncas_ref 8
set lpsource 2
set wpbias 10
set source_fingers 4
set bypass_side 22
