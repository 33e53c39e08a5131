# Both pairs of a rail-to-rail input, for the guard-ring check.
set ports {inp inn p1 p2 n1 n2 pbias nbias vdd vss}
set devices {
    ptail     {d ptail g pbias s vdd   b vdd}
    pin_plus  {d p1    g inp   s ptail b vdd}
    pin_minus {d p2    g inn   s ptail b vdd}
    ntail     {d ntail g nbias s vss   b vss}
    nin_plus  {d n1    g inp   s ntail b vss}
    nin_minus {d n2    g inn   s ntail b vss}
}
