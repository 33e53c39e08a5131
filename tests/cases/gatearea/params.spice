* Example 2 with its sizes as .params, bare, braced, quoted and nested
.param wn=1.92 length = 150n
.PARAM WP='6.1'
.subckt drv dn gn dp gp vdd vss lp=length
XN dn gn vss vss sky130_fd_pr__nfet_01v8 W=wn L={length}
XP dp gp vdd vdd sky130_fd_pr__pfet_01v8 W='wp' L={ lp }
.ends
