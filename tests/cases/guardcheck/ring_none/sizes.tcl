# The tail's size.
set sizes {
    ntail {model sky130_fd_pr__nfet_01v8 wf 4.000 l 1 nf 1 role tail}
}
