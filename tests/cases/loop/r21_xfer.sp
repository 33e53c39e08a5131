* Second review, case 1, with 80 dB at DC, in the loop bench's data lines
V1 inn 0 dc 0 ac 1
A1 inn lp xf
.model xf s_xfer(gain=7.5e6 num_coeff=[1] den_coeff=[2e-15 1.20015e-8 1.000009 750] int_ic=[0 0 0])
E1 out 0 lp 0 -1
.control
ac dec 100 1 1e9
let lr = real(-v(out)/v(inn))
let li = imag(-v(out)/v(inn))
set wr_singlescale
set wr_vecnames
wrdata loop.dat lr li
.endc
.end
