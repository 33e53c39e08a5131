# The NMOS pair's sizes, two fingers each.
set sizes {
    ntail     {model sky130_fd_pr__nfet_01v8 wf 4.000 l 1 nf 1 role tail}
    nin_plus  {model sky130_fd_pr__nfet_01v8 wf 2.000 l 0.5 nf 2 role input}
    nin_minus {model sky130_fd_pr__nfet_01v8 wf 2.000 l 0.5 nf 2 role input}
}
