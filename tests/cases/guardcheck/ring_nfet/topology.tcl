# An NMOS input pair on its tail, for the guard-ring check.
set ports {inp inn d1 d2 bias vss}
set devices {
    ntail     {d tail g bias s vss  b vss}
    nin_plus  {d d1   g inp  s tail b vss}
    nin_minus {d d2   g inn  s tail b vss}
}
