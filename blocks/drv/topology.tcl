# drv: the push-pull stage of the push-pull stage sizing exercise.
# Connections only; every size lives in sizes.tcl.
# The signed-off cell adds vss; the grader's form ties it to node 0.
set ports        {dn gn dp gp vdd vss}
set grader_ports {dn gn dp gp vdd}
set devices {
    N {d dn g gn s vss b vss}
    P {d dp g gp s vdd b vdd}
}
