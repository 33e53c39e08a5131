# rr_opamp: design note

## Topology

rr_opamp is the rail-to-rail-input amplifier with a class-AB output, on 1.8 V into 20 pF, as `.subckt rr_opamp inp inn out ibias vdd vss`. A p-pair and an n-pair feed a folded summing stage. At low common mode only the p-pair conducts. Once the input passes the switch's gate vswitch, the current switch takes the p-pair's tail into switch_diode, and ntail, the n-pair's only tail, mirrors it, so the input gm changes little over the hand-over. The summing stage's two legs end in the high-impedance node pair gatea and gaten. A Monticelli class-AB cell between them, whose gates vbn and vbp come from translinear replicas of the output devices, sets the quiescent current of out_p and out_n. out_n is driven from gaten directly and out_p from gatea through the NMOS source follower `follower`, whose bulk is tied to its source, so that no branch holds two pfet |VGS| between the rails (Design review of the architecture, finding B1). The Miller capacitor runs from out to foldn2, the source of ncascode_plus, which makes the compensation cascoded (indirect) Miller.

The cascode gates hang on diodes at 0.1 µA and the class-AB gates on diodes at 0.2 µA, which hold them only at DC, and without more they moved with the signal in the loop. A MIM capacitor from each to a rail holds it at AC ground. Without the four of them the loop bench at sf, -40 °C, VCM 1.7 V gives 2.5 dB less gain margin and 6.0° less phase margin than the loop run under Budget gives there. `tclsh doc/runs/rr_opamp_variant.tcl no_bypass` writes the block without them (a variant as under "Changes tried on this sizing"), and `signoff sim signoff/rr_opamp.toml -D netlist=build/runs/rr_opamp_no_bypass loop --corner sf --schematic --samples 0 --at temp=-40 --at vcm=1.7` runs it at that point.

| Role | Devices | What they do |
|---|---|---|
| bias | bias_diode, pbias_sink, pbias_diode | take the 1 µA reference at ibias and make pbias for every p source |
| input | pin_plus, pin_minus, ptail | the p-pair, each device in a well tied to its source, and its tail |
| input | nin_plus, nin_minus, ntail | the n-pair and its only tail |
| gm control | switch, switch_diode, switch_source, switch_ref | steer the p tail into switch_diode, which ntail mirrors |
| summing | psource_\*, pcascode_\*, ncascode_\*, nsink_\* | the folded legs, nsink_\* a low-voltage cascode mirror |
| cascode bias | pcas_ref, pcas_sink, ncas_ref, ncas_source | the cascode gates, from long diodes |
| class AB | float_n, float_p | the floating source in leg 1 |
| class AB | classab_n, classab_p | the cell between gatea and gaten in leg 2 |
| translinear replicas | vbn_source, vbn_ref_upper, vbn_ref_lower | vbn from two NMOS diodes |
| translinear replicas | vbp_ref_out, vbp_sink_a, vbp_ref_follower, vbp_source_b, vbp_ref_upper, vbp_sink | vbp from the out_p replica, up through the follower's replica, down through the classab_p replica |
| output | follower, follower_sink, out_p, out_n | the output stage |
| compensation | miller | cap_mim_m3_1 from out to foldn2 |
| bypass | ncas_bypass, pcas_bypass, vbn_bypass, vbp_bypass | cap_mim_m3_1 from ncas, vbn and vbp to vss and from pcas to vdd |

Each device's finger width, fingers, length, current and gm/ID, and each capacitor's sides, are in sizes.tcl, which blocks/rr_opamp/size.tcl writes from its intent and currents.tcl (`make rr_opamp-size`). The figures below were made from the sizing with a p tail of 0.87 µA and an n tail of 0.82 µA. A new sizing changes them, and the commands below make them again.

## Headroom

blocks/rr_opamp/headroom.tcl reads every device from the tables at its sized finger width, fingers, length and current, at all five processes and -40, 27 and 125 °C. A diode, or a device whose gate sets the branch, counts its |VGS|. Any other device counts its saturation voltage, the larger of 4 UT and 2/(gm/ID). Each branch from vdd to vss must fit in 1.7 V, which leaves 0.1 V of the 1.8 V supply spare. Where another branch sets a node, as in the class-AB loops and at the cascode gates, the row holds what its devices need against the voltage they are given, with no spare. The input-stage rule is read at the hand-over's common mode, the switch's gate, with the n-pair's source at VCM less VGS,n. The table gives each row's least spare over the 15 points and where it lies.

Run: `tclsh blocks/rr_opamp/headroom.tcl`, and `tclsh blocks/rr_opamp/headroom.tcl --grid=ROW` for one row at all 15 points.

| Row | Branch | Sum | Least spare (V) | Point | Points missed |
|---|---|---|---|---|---|
| `reference` | the reference into bias_diode | VGS(bias_diode) against 1.7 V | 1.095 | fs, -40 °C | none |
| `pbias` | pbias_diode over pbias_sink | VSG(pbias_diode) + Vsat(pbias_sink) against 1.7 V | 0.468 | sf, -40 °C | none |
| `switch_gate` | switch_source over switch_ref | Vsat(switch_source) + VGS(switch_ref) against 1.7 V | 0.875 | fs, -40 °C | none |
| `pcas` | pcas_ref over pcas_sink | VSG(pcas_ref) + Vsat(pcas_sink) against 1.7 V | 0.356 | sf, -40 °C | none |
| `ncas` | ncas_source over ncas_ref | Vsat(ncas_source) + VGS(ncas_ref) against 1.7 V | 0.875 | fs, -40 °C | none |
| `vbn` | vbn_source over two NMOS diodes | Vsat(vbn_source) + VGS(vbn_ref_upper) + VGS(vbn_ref_lower) against 1.7 V | 0.205 | fs, -40 °C | none |
| `vbp_out` | vbp_ref_out over vbp_sink_a | VSG(vbp_ref_out) + Vsat(vbp_sink_a) against 1.7 V | 0.530 | sf, -40 °C | none |
| `vbp_chain` | the vbp chain over vbp_sink | VSG(vbp_ref_out) - VGS(vbp_ref_follower) + VSG(vbp_ref_upper) + Vsat(vbp_sink) against 1.7 V | 0.088 | sf, -40 °C | none |
| `vbp_source` | vbp_source_b into refb | Vsat(vbp_source_b) + VGS(vbp_ref_follower) against VSG(vbp_ref_out) | 0.104 | fs, 125 °C | none |
| `p_pair` | p-pair at VCM 0.1 V | Vsat(ptail) + VSG(pin_plus) against 1.7 V | 0.613 | sf, -40 °C | none |
| `n_pair` | n-pair at VCM 1.7 V | VGS(nin_plus) + Vsat(ntail) against 1.7 V | 0.895 | fs, -40 °C | none |
| `input_stage` | input stage at the hand-over, VCM at vswitch | VGS(nin_plus) + VSG(pin_plus) + Vsat(ptail) + Vsat(ntail) against 1.7 V | 0.007 | ss, -40 °C | none |
| `switch_steer` | ptail with the switch steering | Vsat(ptail) + VSG(switch) + VGS(switch_ref) against 1.7 V | -0.071 **miss** | ss, -40 °C | 4 of 15 |
| `switch_diode` | ptail and the switch into switch_diode | Vsat(ptail) + Vsat(switch) + VGS(switch_diode) against 1.7 V | 0.879 | fs, -40 °C | none |
| `p_fold` | p-pair into nsink_plus | Vsat(ptail) + Vsat(pin_plus) + Vsat(nsink_plus) against 1.7 V | 1.288 | tt, ss, ff, sf and fs, 125 °C | none |
| `n_fold` | psource_plus into the n-pair | Vsat(psource_plus) + Vsat(nin_plus) + Vsat(ntail) against 1.7 V | 1.287 | tt, ss, ff, sf and fs, 125 °C | none |
| `leg1` | leg 1 over lower | Vsat(psource_minus) + Vsat(pcascode_minus) + Vsat(float_n) + VGS(nsink_minus) against 1.7 V | 0.771 | fs, 125 °C | none |
| `ncas_place` | foldn1 over nsink_minus | Vsat(nsink_minus) against foldn1 | -0.004 **miss** | ff, 125 °C | 6 of 15 |
| `lv_cascode` | low-voltage cascode under lower | foldn1 + Vsat(ncascode_minus) against VGS(nsink_minus) | 0.179 | sf, 125 °C | none |
| `under_gaten` | the n sinks and n cascodes under gaten | VDS(nsink_plus) + Vsat(ncascode_plus) against VGS(out_n) | 0.150 | sf, 125 °C | none |
| `pcas_place` | psource_plus under pcascode_plus | Vsat(psource_plus) against VSD(psource_plus) | -0.023 **miss** | ss, -40 °C | 10 of 15 |
| `above_gatea` | the p sources and p cascodes above gatea | VSD(psource_plus) + Vsat(pcascode_plus) against VSG(out_p) - VGS(follower) | -0.064 **miss** | fs, 125 °C | 1 of 15 |
| `classab` | class-AB cell between gatea and gaten | VSG(out_p) - VGS(follower) + Vsat(classab) + VGS(out_n) against 1.7 V | 0.459 | sf, -40 °C | none |
| `follower` | gatep over follower_sink | VSG(out_p) + Vsat(follower_sink) against 1.7 V | 0.534 | sf, -40 °C | none |
| `output` | output devices | Vsat(out_p) + Vsat(out_n) against 1.7 V | 1.420 | ss, 125 °C | none |

foldn1 is ncas less the n cascode's VGS, and VSD(psource_plus) is VSG(pcas_ref) less VSG(pcascode_plus), each at the VSB it sets. The rows above_gatea and under_gaten are the two rows of the fourth review round, R4.2 (betweenrails-sizer: architecture, section 6.3, "Headroom table"). The room above gatea is least at fs, 125 °C, 0.235 V, against the review's 0.236 V on the schematic, and the room under gaten at sf, 125 °C, 0.422 V against 0.43 V. The same run reads the review's probe devices (W 40, L 1 at 0.5 µA, -40 °C) from the tables and gives VGS,n 0.561 to 0.616 V with the source at 0.3 V and VSG,p 0.990 to 1.074 V over the five processes, against the 0.57 to 0.61 V and 0.99 to 1.07 V measured in the review. 4 UT is 80.4 mV at -40 °C and 137.2 mV at 125 °C. At -40 °C it is the larger of the two for most nfets here, and 2/(gm/ID) is the larger for every pfet. At 125 °C 4 UT is the larger for the p tail and the p-pair too.

Four rows miss, and this sizing keeps them. When the switch steers in the cold, the p tail sits at vswitch plus VSG(switch) and ptail runs short of its saturation voltage. At ss the n-pair needs a common mode of at least 0.640 V, the input-stage row less the p-pair row, and clearing the steering row would take vswitch from 0.720 to 0.649 V, which leaves the n-pair 9 mV. We therefore keep vswitch where it is. The cascode gates come from L 8 diodes meant to sit about 0.2 V above the gates they copy, and they sit closer. So psource_plus is held below its saturation voltage at -40 and 27 °C, and nsink_minus at ff and sf at every temperature, each by at most 23 mV. Hot, the p source keeps 0.151 V across it at fs, which leaves the p cascode 0.084 V against its saturation voltage of 0.148 V, and the row above gatea misses by 64 mV there. The summing stage of the next sizing has to give both cascode diodes more room, which is also what the offset budget below asks of the sinks.

## Budget

blocks/rr_opamp/budget.tcl reads each device from the tables at its sized finger width, fingers, length and current (its gm, gds and Cgg) at each row's own worst point (betweenrails-sizer: architecture, section 6.3, "Budget at each row's own worst point"). It runs the loop macromodel blocks/rr_opamp/macromodel.sp there at VCM 0.1, 0.9 and 1.7 V. The macromodel is broken as the loop bench is and read by the same reader, `tclsh bin/brs loop`. It holds gm1 at the common mode (the p-pair into foldn2, the n-pair half into foldp2 and half through leg 1's mirror, whose gate node lower holds a sink's gm and both sinks' Cgg), both folding nodes, the cascodes with their gds and their gates at AC ground as the bypass capacitors hold them, gatea and gaten as two nodes joined by the class-AB cell, the follower's pole at gatep, both output devices at the follower's output voltage, the MIM capacitor at the row's cap corner and CL 20 pF. The gain margin is read at the pm row's point. The transistor-level figures are the schematic in the benches of the sign-off configuration, at every corner, temperature and common mode of the specification.

| Row | Worst point | From the tables | Transistor level |
|---|---|---|---|
| iq | fs and sf, -40 °C | 12.09 µA, the sized currents | 10.88 µA at fs, 11.00 µA at sf |
| ugf | ss, 125 °C, cap high | 1.022 MHz at VCM 0.1 V | 1.065 MHz at VCM 0.1 V |
| pm | ff, -40 °C, cap low | 79.0° at VCM 1.7 V | 62.1° at VCM 1.7 V |
| gain_margin | ff, -40 °C, cap low | 14.5 dB at VCM 1.7 V | 10.01 dB at VCM 1.7 V |
| follower_error | inputs 0.1 and 1.7 V, 125 °C | 0.92 mV from the load at ff, 0.1 V, and an offset of at most 0.35 mV | 0.77 mV at fs |
| offset_sigma | VCM 0.1 V | 7.66 mV at ff, -40 °C, under "Offset budget" below | 7.04 mV at ss, -40 °C, 40 samples |

The sized iq is the sum of the currents that sizes.tcl gives the devices fed from vdd, with the 1 µA reference. On the schematic the quiescent current is greatest at ff, 125 °C, not at the worst point the architecture names, and it stays within its row there at 14.11 µA. The table's follower error is 8 µA times the closed loop's output resistance, 1/(go·L0), with the sinking or sourcing output device at 8 µA and 0.1 V across it and L0 the macromodel's DC loop gain there. The offset beside it is the follower's systematic offset at the same inputs, largest at fs with the input at 0.1 V. The table's offset_sigma is the offset budget below.

| Figures | Run |
|---|---|
| from the tables | `tclsh blocks/rr_opamp/budget.tcl`, and `tclsh blocks/rr_opamp/mismatch.tcl` for offset_sigma |
| iq | `signoff sim signoff/rr_opamp.toml quiescent --corner tt,ss,ff,sf,fs --schematic --samples 0` |
| ugf, pm and gain_margin | `signoff sim signoff/rr_opamp.toml loop --corner tt,ss,ff,sf,fs --schematic --samples 0`, at every row's own common modes, 0.1 to 1.7 V in 0.1 V steps |
| follower_error | `signoff sim signoff/rr_opamp.toml follower --corner tt,ss,ff,sf,fs --schematic --samples 0` |
| the offset beside the table's follower error | `signoff sim signoff/rr_opamp.toml offset --corner tt,ss,ff,sf,fs --schematic --samples 0 --at vcm=0.1,1.7 --at temp=125` |
| offset_sigma | `signoff sim signoff/rr_opamp.toml offset --corner tt,ss,ff,sf,fs --schematic --samples 40 --at vcm=0.1,0.9,1.7` |

### The macromodel against the transistor level

Each cell is the macromodel's figure less the loop bench's on the schematic, at the same corner, temperature and common mode, and for the ugf its ratio. The macromodel's tt points come from `tclsh blocks/rr_opamp/budget.tcl --at=tt,-40,nom --at=tt,27,nom --at=tt,125,nom` and the others from `tclsh blocks/rr_opamp/budget.tcl`. The loop bench's come from the loop run in the table above.

| Corner, °C | VCM (V) | ugf | pm (°) | gain margin (dB) |
|---|---|---|---|---|
| tt, -40 | 0.9 | +30 % | +13.3 | +3.4 |
| tt, 27 | 0.9 | +11 % | +11.8 | +3.7 |
| tt, 125 | 0.9 | -3 % | +9.7 | +4.6 |
| ss, 125 | 0.1 | -4 % | +11.3 | +0.7 |
| ss, 125 | 0.9 | +0 % | +9.2 | +4.3 |
| ss, 125 | 1.7 | -8 % | +10.1 | +4.3 |
| ff, -40 | 0.1 | +9 % | +14.7 | +1.5 |
| ff, -40 | 0.9 | +21 % | +14.9 | +4.2 |
| ff, -40 | 1.7 | +7 % | +16.9 | +4.5 |

The macromodel's ugf lies within 9 % of the transistor level, except at VCM 0.9 V at tt, 27 °C, at tt in the cold and at ff in the cold, where it reads 11 to 30 % high. Its phase margin and its gain margin read high at every point, so we take the macromodel for a first choice of currents and judge the margin rows on the loop bench alone. The tables hold no junction or gate-drain capacitance, and the macromodel has none.

### Offset budget

The input-referred σ is the root sum of squares over the matched groups of (gm_k / gm_in) · σ_k (betweenrails-sizer: architecture, section 6.3, "Offset budget"). σ_k is the σ of the gate-voltage difference of a pair of the group's devices at their own finger width, fingers, length, current, VDS and VSB, from the kit's own mismatch models (the corner's `_mm` section of the kit's library) in a short Monte Carlo bench of 40 pairs with a fixed seed, at every process and temperature. gm_k and gm_in are read from the tables at each device's bias and at the common mode's currents. The sinks carry their source's current less the n-pair's half and plus the p-pair's half, so at VCM 0.1 V they run at about 3.0 µA, not the 2.19 µA they were sized at. A cascode's mismatch reaches the legs through the conductance at its source.

Run: `tclsh blocks/rr_opamp/mismatch.tcl` (40 pairs, seed 1, 1 min 29 s here), and `make rr_opamp-mismatch SAMPLES=400` for the long form. σ_k of each group moves by less than 1.1 % over the 15 points, because the kit's mismatch is a threshold shift alone. At tt, 27 °C the 40-pair run gives 1.58 mV for the p-pair, 0.66 mV for the n-pair, 0.76 mV for the n sinks, 0.55 mV for the p sources, 1.11 mV for the n cascodes and 3.77 mV for the p cascodes, up to 12 % from the kit's own law, sw_mm_vth0 · √(2 / (W·L)), as a 40-sample σ may be. The 400-pair run (`make rr_opamp-mismatch SAMPLES=400`, 6 min 48 s) gives 1.54, 0.64, 0.70, 0.53, 1.24 and 4.23 mV, each within 2.5 % of the law.

Each cell below is in mV. The terms are those at VCM 0.1 V, the worst common mode.

| Corner | Temperature (C) | p_pair | n_pair | n_sinks | p_sources | n_cascodes | p_cascodes | total at 0.1 V | total at 0.9 V | total at 1.7 V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.579 | 0.000 | 6.619 | 3.450 | 0.233 | 0.655 | 7.661 | 4.159 | 3.970 |
| tt | 27 | 1.583 | 0.000 | 5.948 | 2.999 | 0.317 | 0.943 | 6.919 | 4.204 | 4.011 |
| tt | 125 | 1.586 | 0.000 | 4.789 | 2.636 | 0.503 | 1.488 | 5.905 | 4.485 | 4.280 |
| ss | -40 | 1.580 | 0.000 | 6.597 | 3.449 | 0.232 | 0.654 | 7.642 | 4.177 | 3.983 |
| ss | 27 | 1.584 | 0.000 | 5.956 | 3.003 | 0.319 | 0.945 | 6.928 | 4.213 | 4.016 |
| ss | 125 | 1.587 | 0.000 | 4.786 | 2.637 | 0.507 | 1.495 | 5.905 | 4.491 | 4.285 |
| ff | -40 | 1.578 | 0.000 | 6.620 | 3.458 | 0.233 | 0.652 | 7.665 | 4.154 | 3.970 |
| ff | 27 | 1.581 | 0.000 | 5.948 | 2.996 | 0.315 | 0.939 | 6.916 | 4.200 | 4.009 |
| ff | 125 | 1.584 | 0.000 | 4.788 | 2.635 | 0.502 | 1.482 | 5.901 | 4.477 | 4.274 |
| sf | -40 | 1.583 | 0.000 | 6.601 | 3.454 | 0.230 | 0.657 | 7.648 | 4.155 | 3.972 |
| sf | 27 | 1.587 | 0.000 | 5.953 | 3.002 | 0.317 | 0.947 | 6.925 | 4.194 | 4.003 |
| sf | 125 | 1.590 | 0.000 | 4.780 | 2.637 | 0.505 | 1.497 | 5.901 | 4.473 | 4.271 |
| fs | -40 | 1.575 | 0.000 | 6.609 | 3.448 | 0.233 | 0.653 | 7.651 | 4.183 | 3.985 |
| fs | 27 | 1.579 | 0.000 | 5.959 | 2.996 | 0.316 | 0.940 | 6.926 | 4.221 | 4.022 |
| fs | 125 | 1.582 | 0.000 | 4.792 | 2.635 | 0.506 | 1.480 | 5.904 | 4.493 | 4.286 |

The architecture aims the budget at 2.4 mV at every point, 80 % of the row's 3 mV, because a 40-run σ spreads by about ±11 % (betweenrails-sizer: architecture, section 6.3, "Offset budget"). The budget comes to 3.97 to 7.66 mV, and to at most 2.4 mV at no point. The n sinks alone take 4.8 to 6.6 mV at VCM 0.1 V, the p sources 2.6 to 3.5 mV, the p-pair 1.6 mV and the p cascodes up to 1.5 mV when hot. To reach 2.4 mV everywhere the sinks' term has to fall about four times, the sources' about three times and the p-pair's and the p cascodes' about one and a half times.

What the sinks' area costs the loop shows at the point of least phase margin, sf, -40 °C, cap low, VCM 1.7 V. The macromodel carries both sinks' Cgg on lower, and `tclsh blocks/rr_opamp/budget.tcl --at=sf,-40,low SIZES` reads it with the sizes of a variant under "Changes tried on this sizing", at the VDS that size.tcl's committed intent gives each device. The transistor-level figures are the variants' loop runs.

| Sizing | lower's capacitance, from the tables (pF) | ugf, macromodel (MHz) | pm, macromodel | gain margin, macromodel (dB) | pm, transistor level |
|---|---|---|---|---|---|
| this sizing | 0.48 | 2.38 | 79.1° | 14.5 | 59.4° |
| sinks_l8 | 1.32 | 2.20 | 71.4° | 21.0 | 52.7° |
| sinks_l12 | 2.96 | 1.89 | 67.3° | 23.0 | 47.2° |

The macromodel loses 7.7° and 11.8° of phase margin to the sinks' capacitance, and the transistor level 6.7° and 12.2°, while the gain margin rises in both. The mirror's pole at lower, gsink over that capacitance, is what the longer sinks cost.

The second simulation is `tclsh blocks/rr_opamp/sensitivity.tcl --sigma mismatch`. It puts a source in series with the gate of each device in turn, reads the follower's output shift S_k per volt at tt, 27 °C, and holds the root sum of (S_k · σ_k)² against signoff's offset_sigma at the same point (`signoff sim signoff/rr_opamp.toml offset --corner tt --schematic --samples 40 --at temp=27 --at vcm=V`). S of the n sinks is 7.83 at VCM 0.1 V, the op's gm ratio of 64.5 µS to 8.24 µS. Every device outside the six groups has |S| of 0.02 or less.

| VCM (V) | Budget, tables (mV) | Root sum of S_k · σ_k (mV) | signoff's offset_sigma (mV) |
|---|---|---|---|
| 0.1 | 6.92 | 6.89 | 6.40 |
| 0.9 | 4.20 | 4.70 | 4.38 |
| 1.7 | 4.01 | 4.09 | 3.80 |

Both the budget and the second simulation lie within 9 % of signoff's figure at every common mode, inside the spread of a 40-sample σ (about ±11 %), and the sensitivity run fails only past 25 %. This note's earlier budget of 4.26 mV, Pelgrom's law with the kit's per-device constants, read low for three reasons. It took the constants for a pair's, where a pair's σ is √2 larger, it took the sinks at their sized current, and it left out the p cascodes.

## How the loop rows are read

The loop gain of the follower is swept from 10 Hz to at least ten times its highest 0 dB crossing with the phase unwrapped, ugf is its lowest 0 dB crossing and pm the least margin over every 0 dB crossing (betweenrails-sizer: architecture, section 6.3, "How the loop rows are read"). The gain margin is the least of -20·log10|L| at every -180° crossing up to 1 GHz, because a margin read over every 0 dB crossing still passes a follower that rings.

## What is still missed

Two binding rows of the specification miss on the schematic in the runs under Budget. Every other binding row holds at every point.

| Row | Limit | Worst on the schematic | Point | Points outside |
|---|---|---|---|---|
| gain_margin | at least 10 dB | 9.63 dB | sf, -40 °C, VCM 1.7 V | 4 of 255 |
| offset_sigma | at most 3 mV | 7.04 mV | ss, -40 °C, VCM 0.1 V | 45 of 45 |

The gain margin misses at sf, -40 °C only, with the common mode between 1.4 and 1.7 V, where the n-pair carries the input and the ugf is highest. On the loop bench at nominal capacitance we tried a larger follower and a second Miller capacitor from out to foldp2. Each either lowered the gain margin or raised it only at the cost of the ugf at fs, 125 °C, the gain there or the phase margin, so neither was kept. No netlist of either is committed, so we give no figure for them. Longer class-AB devices, the third change tried then, are run again on this sizing under "Changes tried on this sizing". The sign-off run of this sizing, `signoff run signoff/rr_opamp.toml`, gives the same least gain margin at the same point. It also misses the stretch rows gm_variation, noise_1k and slew, which gate nothing.

offset_sigma is out of reach with this folded stage at 1.8 V as sized. The offset budget above shows why. At VCM 0.1 V the n sinks carry about 3.0 µA at gm/ID 22, so their gm is about eight times the p-pair's, and their term alone is 4.8 to 6.6 mV. The p sources add 2.6 to 3.5 mV. We tried three sizings of the summing stage from the budget, and three more around them, listed with the others under "Changes tried on this sizing". The budget's lever for the sinks is their length, and out of weak inversion a long sink needs the least area and so puts the least capacitance on lower for the same term. So sinks_l8 runs them at L 8 and gm/ID 15, with 0.15 V across them from an ncas diode at L 16. It lowers the offset at tt, 27 °C, VCM 0.1 V from 6.40 to 4.47 mV and clears the gain margin, but the phase margin at sf, -40 °C, VCM 1.7 V falls from 59.4° to 52.7°. sinks_l12 takes them to L 12 for 4.27 mV, and the ugf at fs, 125 °C then falls under 1 MHz with the phase margin at 47.2°. sinks_l8_sources_l4 adds p sources at L 4 and twice the width, for the lowest offset of the sizings that keep the sources saturated, 4.06 mV, at 45.6° and 8.75 dB. The sources alone at L 4 (sources_l4) leave the offset where it was while the sinks dominate, and cost 1.3 dB of gain margin. sources_l8 gives 3.35 mV only because the sources, at L 8 and their old width, run at gm/ID 15.7 with 0.1 V across them, short of saturation, and then the gain and every loop row miss. None of these is kept, and this sizing with 7.04 mV stays the best that meets every other row. In each, the sinks' capacitance on lower moves the mirror's pole towards the loop's highest ugf, at sf, -40 °C, VCM 1.7 V, where the n-pair's gm is highest. So the row needs the summing stage and the compensation changed together, and the n-pair's gm at high common mode set in its window (the next part of this block) frees the phase margin there that the longer sinks need.

### Changes tried on this sizing

Each variant is this sizing with one change. `tclsh doc/runs/rr_opamp_variant.tcl VARIANT` writes its netlist from the committed sources into build/runs/rr_opamp_VARIANT/, and `signoff sim signoff/rr_opamp.toml -D netlist=build/runs/rr_opamp_VARIANT BENCH` runs it on the sign-off's own benches. The loop bench runs as under Budget, with `loop --corner tt,ss,ff,sf,fs --schematic --samples 0`, and the offset bench with `offset --corner tt --schematic --samples 40 --at vcm=0.1,0.9 --at temp=27`. A variant that changes a setting of blocks/rr_opamp/currents.tcl is sized again by size.tcl. The variant resized changes nothing and writes the committed netlist again.

| Variant | Change | Least gain margin | Loop rows missed besides gain_margin | offset_sigma at tt, 27 °C, VCM 0.1 and 0.9 V |
|---|---|---|---|---|
| this sizing | none | as in the table above | none | 6.40 and 4.38 mV, from the offset_sigma run under Budget |
| nsink_l1 | the n sinks at L 1, 2 × 7.23 µm, in place of L 2, 2 × 11.17 µm | 9.94 dB, 1 of 255 points below 10 dB | none | 10.6 and 7.08 mV |
| psource_l4 | pbias_diode and every p device on its gate (ptail, the p sources, switch_source, ncas_source, vbn_source, vbp_source_b) at L 4 in place of 2 µm | 9.05 dB, 17 points below 10 dB | none | 5.99 and 4.01 mV |
| classab_l0.25 | the class-AB cell, the floating source, vbn_ref_upper and vbp_ref_upper at L 0.25 in place of 0.18 µm, at the same finger widths | 9.64 dB, 5 points below 10 dB | none, but at fs, 125 °C the least ugf falls from 1.035 to 1.006 MHz and the gain from 78.8 to 75.9 dB, against the loop run under Budget | not run |
| classab_l0.5 | the same devices at L 0.5 µm | 9.43 dB, 10 points below 10 dB | gain, ugf, pm, ugf_range and pm_range | not run |
| sinks_l8 | the n sinks at L 8 and gm/ID 15 with 0.15 V across them, ncas_ref at L 16 in place of 8 µm | 10.43 dB, none below 10 dB | pm 52.7° and pm_range 54.1° at sf, -40 °C | 4.47 and 3.18 mV |
| sinks_l8_gm18 | the n sinks at L 8 and gm/ID 18 with 0.12 V, ncas_ref at L 16 | 10.40 dB, none below 10 dB | ugf 0.987 MHz at fs, 125 °C, pm 49.9°, ugf_range and pm_range | 4.34 and 3.09 mV |
| sinks_l12 | the n sinks at L 12 and gm/ID 15 with 0.15 V, ncas_ref at L 16 | 11.14 dB, none below 10 dB | ugf 0.954 MHz, pm 47.2°, ugf_range and pm_range | 4.27 and 3.01 mV |
| sources_l4 | pbias_diode at L 4 and 20 µm, and every p device on its gate at L 4, the p sources as 5 fingers | 8.37 dB, 30 points below 10 dB | pm 52.2° and pm_range 53.2° | 6.64 and 3.90 mV |
| sources_l8 | pbias_diode and every p device on its gate at L 8, at the same widths | 8.09 dB, 33 points below 10 dB | gain 74.9 dB, ugf 0.955 MHz, pm 44.0°, ugf_range and pm_range | 3.35 and 2.29 mV |
| sinks_l8_sources_l4 | sinks_l8 and sources_l4 together | 8.75 dB, 20 points below 10 dB | pm 45.6° and pm_range 47.2° | 4.06 and 2.26 mV |

The n sinks at L 1 come closest to the gain_margin row, but they miss offset_sigma by more than any other variant. The six variants from sinks_l8 down ran the offset bench at VCM 1.7 V as well (`--at vcm=0.1,0.9,1.7`), where they give 2.78, 2.70, 2.63, 3.37, 1.99 and 1.96 mV in the table's order, against 3.80 mV for this sizing. Their loop figures are the least over the 255 points of the loop run, each at sf, -40 °C for the phase margin and at fs, 125 °C for the ugf and the gain.

## Crossings

The crossings page, which the variant rr_opamp-crossings of the sign-off configuration makes (`make crossings`, run outside CI), holds each process at the resistor and capacitor end that its sign-off corner leaves out, with every row of the quiescent and loop benches at its own temperatures and common modes. signoff judged every row it ran there as met on the schematic, and the amplifier works at all six crossings. The least gain margin there is 10.20 dB, at tt with both ends low, −40 °C and VCM 1.7 V (`make crossings` on 2026-12-25).
