# A sizes file that holds one device of the block.
set sizes {
    bias_diode {model sky130_fd_pr__nfet_01v8 wf 20.000 l 2 nf 1 role bias id 1e-06 gm 2.2e-05 gmid 22.0}
}
