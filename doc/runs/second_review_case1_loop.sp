* Second review, case 1: loop gain of cascoded Miller compensation with a low-gm cascode
* gm1 30 uS, gmc 20 uS, gmo 200 uS, Cc 4 pF, C1 0.4 pF, CL 20 pF: L(s) = 7.5e6 / (s + 1.2e-8 s^2 + 2e-15 s^3)
V1 in 0 dc 0 ac 1
A1 in out xf
.model xf s_xfer(gain=7.5e6 num_coeff=[1] den_coeff=[2e-15 1.2e-8 1 0] int_ic=[0 0 0])
R1 out 0 1G
.control
ac dec 2000 10k 100meg
let mag = abs(v(out))
let ph = 180/pi*cph(v(out))
let db = vdb(out)
meas ac f1 when db=0 cross=1
meas ac f2 when db=0 cross=2
meas ac f3 when db=0 cross=3
meas ac ph1 find ph when db=0 cross=1
meas ac ph2 find ph when db=0 cross=2
meas ac ph3 find ph when db=0 cross=3
meas ac f180 when ph=-180 cross=1
meas ac m180 find mag when ph=-180 cross=1
meas ac mmin min mag from=1.5e6 to=3e6
.endc
.end
