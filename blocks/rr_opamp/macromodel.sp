* macromodel: the follower's loop of rr_opamp as gm stages, broken like the loop bench
* budget.tcl writes each point's .param lines after these defaults, and the later one wins.
* The defaults are budget.tcl's figures at tt, 27 C, VCM 0.9 V, rounded.
.param gm1p=0 gm1n=11u gx=2.3u cx=63f gxp=2.2u cxp=16f gmc=53u gmcp=36u gsink=48u clower=0.2p
+ gdsc=0.68u cn=63f gdscp=0.62u ca=17f gmabn=31u gmabp=15u gab=1.8u
+ gmf=29u gf=0.42u cf=91f cgp=41f gmon=56u gmop=42u go=0.67u
+ cc=1.1p cl=20p

* p-pair into foldn2 (X); n-pair half into foldp2 and half through leg 1's mirror into X
Gin_p x 0 inp inn {gm1p}

* the mirror's gate node lower, held by a sink's gm and both sinks' Cgg
Gin_n_leg 0 lower inp inn {gm1n/2}
Rlower lower 0 {1/gsink}
Clower lower 0 {clower}
Gmirror x 0 lower 0 {gsink}
Rx x 0 {1/gx}
Gin_n xp 0 inp inn {gm1n/2}
Rxp xp 0 {1/gxp}

* cascodes into the node pair, gates on their bypass MIMs at AC ground
Gcascode_n gaten x 0 x {gmc}
Rcascode_n gaten x {1/gdsc}
Cx x 0 {cx}
Gcascode_p gatea xp 0 xp {gmcp}
Rcascode_p gatea xp {1/gdscp}
Cxp xp 0 {cxp}
Cgaten gaten 0 {cn}
Cgatea gatea 0 {ca}

* class-AB cell between gatea and gaten, gates at AC ground
Gclassab_p gatea gaten gatea 0 {gmabp}
Gclassab_n gatea gaten 0 gaten {gmabn}
Rclassab gatea gaten {1/gab}

* follower from gatea into gatep
Gfollower 0 gatep gatea gatep {gmf}
Rgatep gatep 0 {1/gf}
Cgs gatea gatep {cf}
Cgatep gatep 0 {cgp}

* output devices and the Miller capacitor from out to X
Gout_n out 0 gaten 0 {gmon}
Gout_p out 0 gatep 0 {gmop}
Rout out 0 {1/go}
Cmiller out x {cc}

* the loop bench's break
Vin inp 0 dc 0
Cload out 0 {cl}
Lbreak out inn 1G
Cdrive drive inn 1
Vac drive 0 dc 0 ac 1
.control
ac dec 400 1 1e9
let lr = real(-v(out)/v(inn))
let li = imag(-v(out)/v(inn))
set wr_singlescale
set wr_vecnames
wrdata loop.dat lr li
.endc
.end
