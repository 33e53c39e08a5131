# pair: the 20 uA NMOS pair of "Steer the current" (lesson E5.1.1).
# Connections only; every size lives in sizes.tcl.
# The signed-off cell adds vss; the grader's form ties it to node 0.
set ports        {inp inn d1 d2 nb vss}
set grader_ports {inp inn d1 d2 nb}
set devices {
    M1 {d d1   g inp s tail b vss}
    M2 {d d2   g inn s tail b vss}
    M5 {d tail g nb  s vss  b vss}
}
