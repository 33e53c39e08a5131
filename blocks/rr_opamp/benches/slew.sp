* slew: the unity-gain follower stepped from 0.4 V to 1.4 V and back, 20 pF
* The 10 and 90 % points of the 1 V step are 0.5 and 1.3 V.
Vdd vdd 0 {vdd}
Vin inp 0 dc 0.4 pulse(0.4 1.4 1u 1n 1n 10u 20u)
Iref vdd ibias 1u
Cload out 0 20p
Xdut inp out out ibias vdd 0 rr_opamp
.control
tran 5n 21u
meas tran t_rise trig v(out) val=0.5 rise=1 targ v(out) val=1.3 rise=1
meas tran t_fall trig v(out) val=1.3 td=11u fall=1 targ v(out) val=0.5 td=11u fall=1
meas tran high_max max v(out) from=10u to=11u
meas tran high_min min v(out) from=10u to=11u
let rise_vus = 0.8 / t_rise / 1e6
let fall_vus = 0.8 / t_fall / 1e6
print rise_vus
print fall_vus

* An output still ringing in the last 1 us before the falling step gives a
* falling edge that is not the step's own, so sr_vus is left out and the
* run gives no value.
if high_max < 1.41 & high_min > 1.39
  let sr_vus = rise_vus
  if fall_vus < rise_vus
    let sr_vus = fall_vus
  end
  print sr_vus
else
  echo slew: v(out) lies from $&high_min to $&high_max V in the 1 us before the falling step, not within 10 mV of 1.4 V
end
.endc
.end
