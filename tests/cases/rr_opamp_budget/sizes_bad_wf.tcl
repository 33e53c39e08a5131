# A sizes file whose finger width has a letter O for a zero.
set sizes {
    bias_diode {model sky130_fd_pr__nfet_01v8 wf 2O.000 l 2 nf 1 role bias id 1e-06 gm 2.2e-05 gmid 22.0}
}
