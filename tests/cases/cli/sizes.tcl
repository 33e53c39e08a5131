# The pair's sizes as the block reader's cases start from.
set sizes {
    M1 {model sky130_fd_pr__nfet_01v8 wf 1.650 l 1 nf 2}
    M2 {model sky130_fd_pr__nfet_01v8 wf 1.650 l 1 nf 2}
    M5 {model sky130_fd_pr__nfet_01v8 wf 8.240 l 1 nf 1}
}
