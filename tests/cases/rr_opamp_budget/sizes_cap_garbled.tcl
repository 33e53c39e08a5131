# A sizes file whose bypass capacitor's side has a letter O for a zero.
set sizes {
    bias_diode {model sky130_fd_pr__nfet_01v8 wf 20.000 l 2 nf 1 role bias id 1e-06 gm 2.2e-05 gmid 22.0}
    pcas_bypass {model sky130_fd_pr__cap_mim_m3_1 w 22 l 2O}
}
