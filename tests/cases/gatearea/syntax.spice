* Example 2 with continuation lines, comments and upper-case keys
.SUBCKT DRV dn gn dp gp vdd vss
* the pull-down
XN dn gn vss vss sky130_fd_pr__nfet_01v8 ; its sizes follow
+ W = 1.92 $ the tables' width
* a comment between a line and its continuation
+ L=0.15

XP dp gp vdd vdd SKY130_FD_PR__PFET_01V8
+ w=6.1 l=0.15 M=1
.ENDS DRV
.end
