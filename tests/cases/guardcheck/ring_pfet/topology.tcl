# A PMOS input pair on its tail, for the guard-ring check.
set ports {inp inn d1 d2 bias vdd}
set devices {
    ptail     {d tail g bias s vdd  b vdd}
    pin_plus  {d d1   g inp  s tail b vdd}
    pin_minus {d d2   g inn  s tail b vdd}
}
