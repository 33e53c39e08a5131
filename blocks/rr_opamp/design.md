# rr_opamp: design note

## Topology

rr_opamp is the rail-to-rail-input amplifier with a class-AB output, on 1.8 V into 20 pF, as `.subckt rr_opamp inp inn out ibias vdd vss`. A p-pair and an n-pair feed a folded summing stage. At low common mode only the p-pair conducts. Once the input passes the switch's gate vswitch, the current switch takes the p-pair's tail into switch_diode, and ntail, the n-pair's only tail, mirrors it at a ratio chosen in its window (see "The two pairs' gm"). The summing stage's two legs end in the high-impedance node pair gatea and gaten. A Monticelli class-AB cell between them, whose gates vbn and vbp come from translinear replicas of the output devices, sets the quiescent current of out_p and out_n. out_n is driven from gaten directly and out_p from gatea through the NMOS source follower `follower`, whose bulk is tied to its source, so that no branch holds two pfet |VGS| between the rails (Design review of the architecture, finding B1). The Miller capacitor runs from out to foldn2, the source of ncascode_plus, which makes the compensation cascoded (indirect) Miller.

The cascode gates hang on diodes at 0.1 µA and the class-AB gates on diodes at 0.2 µA, which hold them only at DC, and without more they moved with the signal in the loop. A MIM capacitor from each to a rail holds it at AC ground. Without the four of them the loop bench at sf, -40 °C, VCM 1.7 V gives 8.38 dB of gain margin and 60.0° of phase margin, 2.9 dB and 4.9° less than the loop run under Budget gives there. `tclsh doc/runs/rr_opamp_variant.tcl no_bypass` writes the block without them (a variant as under "Changes tried on the sizing before"), and `signoff sim signoff/rr_opamp.toml -D netlist=build/runs/rr_opamp_no_bypass loop --corner sf --schematic --samples 0 --at temp=-40 --at vcm=1.7` runs it at that point.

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

Each device's finger width, fingers, length, current and gm/ID, and each capacitor's sides, are in sizes.tcl, which blocks/rr_opamp/size.tcl writes from its intent and currents.tcl (`make rr_opamp-size`). The figures from Headroom to "How the loop rows are read", and under "What is still missed", were made on the sizing before part 3, with a p tail of 0.87 µA, an n tail of 1.02 µA (ntail_ratio 1.175), follower fingers of 9 µm and a Miller capacitor of 23 µm. Part 3 changed those three after extraction (see "Rows after extraction"). We have not run those sections' commands again on the new sizing, and they make the figures anew.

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
| `n_pair` | n-pair at VCM 1.7 V | VGS(nin_plus) + Vsat(ntail) against 1.7 V | 0.824 | fs, -40 °C | none |
| `input_stage` | input stage at the hand-over, VCM at vswitch | VGS(nin_plus) + VSG(pin_plus) + Vsat(ptail) + Vsat(ntail) against 1.7 V | -0.064 **miss** | ss, -40 °C | 4 of 15 |
| `switch_steer` | ptail with the switch steering | Vsat(ptail) + VSG(switch) + VGS(switch_ref) against 1.7 V | -0.071 **miss** | ss, -40 °C | 4 of 15 |
| `switch_diode` | ptail and the switch into switch_diode | Vsat(ptail) + Vsat(switch) + VGS(switch_diode) against 1.7 V | 0.879 | fs, -40 °C | none |
| `p_fold` | p-pair into nsink_plus | Vsat(ptail) + Vsat(pin_plus) + Vsat(nsink_plus) against 1.7 V | 1.288 | tt, ss, ff, sf and fs, 125 °C | none |
| `n_fold` | psource_plus into the n-pair | Vsat(psource_plus) + Vsat(nin_plus) + Vsat(ntail) against 1.7 V | 1.287 | tt, ss, ff, sf and fs, 125 °C | none |
| `leg1` | leg 1 over lower | Vsat(psource_minus) + Vsat(pcascode_minus) + Vsat(float_n) + VGS(nsink_minus) against 1.7 V | 0.771 | fs, 125 °C | none |
| `ncas_place` | foldn1 over nsink_minus | Vsat(nsink_minus) against foldn1 | -0.004 **miss** | ff, 125 °C | 6 of 15 |
| `lv_cascode` | low-voltage cascode under lower | foldn1 + Vsat(ncascode_minus) against VGS(nsink_minus) | 0.179 | sf, 125 °C | none |
| `under_gaten` | the n sinks and n cascodes under gaten | VDS(nsink_plus) + Vsat(ncascode_plus) against VGS(out_n) | 0.152 | sf, 125 °C | none |
| `pcas_place` | psource_plus under pcascode_plus | Vsat(psource_plus) against VSD(psource_plus) | -0.022 **miss** | ss, -40 °C | 10 of 15 |
| `above_gatea` | the p sources and p cascodes above gatea | VSD(psource_plus) + Vsat(pcascode_plus) against VSG(out_p) - VGS(follower) | -0.062 **miss** | fs, 125 °C | 1 of 15 |
| `classab` | class-AB cell between gatea and gaten | VSG(out_p) - VGS(follower) + Vsat(classab) + VGS(out_n) against 1.7 V | 0.455 | sf, -40 °C | none |
| `follower` | gatep over follower_sink | VSG(out_p) + Vsat(follower_sink) against 1.7 V | 0.533 | sf, -40 °C | none |
| `output` | output devices | Vsat(out_p) + Vsat(out_n) against 1.7 V | 1.420 | tt, ss, ff, sf and fs, 125 °C | none |

foldn1 is ncas less the n cascode's VGS, and VSD(psource_plus) is VSG(pcas_ref) less VSG(pcascode_plus), each at the VSB it sets. The rows above_gatea and under_gaten are the two rows of the fourth review round, R4.2 (betweenrails-sizer: architecture, section 6.3, "Headroom table"). The room above gatea is least at fs, 125 °C, 0.238 V, against the review's 0.236 V on the schematic, and the room under gaten at sf, 125 °C, 0.424 V against 0.43 V (`--grid=above_gatea --grid=under_gaten`). The same run reads the review's probe devices (W 40, L 1 at 0.5 µA, -40 °C) from the tables and gives VGS,n 0.561 to 0.616 V with the source at 0.3 V and VSG,p 0.990 to 1.074 V over the five processes, against the 0.57 to 0.61 V and 0.99 to 1.07 V measured in the review. 4 UT is 80.4 mV at -40 °C and 137.2 mV at 125 °C. At -40 °C it is the larger of the two for most nfets here, and 2/(gm/ID) is the larger for every pfet. At 125 °C 4 UT is the larger for the p tail and the p-pair too.

Five rows miss, and this sizing keeps them. When the switch steers in the cold, the p tail sits at vswitch plus VSG(switch) and ptail runs short of its saturation voltage. The input-stage row, which asks both pairs to be saturated at one common mode and so does not depend on vswitch, misses in the cold at tt, ss, sf and fs, by up to 64 mV at ss. It held with 7 mV to spare before the n-pair went to gm/ID 24, whose VGS is about 70 mV larger (see "The two pairs' gm"). Lowering vswitch would clear the steering row but would take the n-pair's room at the hand-over, so we keep vswitch where it is. The loop bench shows no dip in the ugf over the hand-over at ss, −40 °C, so we take both as misses of the table's rule, whose saturation voltage is at least 4 UT, and not of the amplifier. The cascode gates come from L 8 diodes meant to sit about 0.2 V above the gates they copy, and they sit closer. So psource_plus is held below its saturation voltage at -40 and 27 °C, and nsink_minus at ff and sf at every temperature, each by at most 22 mV. Hot, the p source keeps 0.151 V across it at fs, which leaves the p cascode 0.087 V against its saturation voltage of 0.148 V, and the row above gatea misses by 62 mV there. The summing stage of the next sizing has to give both cascode diodes more room, which is also what the offset budget below asks of the sinks.

## The two pairs' gm

The n-pair's tail is the switch's share of the p tail times ntail_ratio, the mirror ratio of ntail to switch_diode, which currents.tcl sets. The ratio is chosen in a window (betweenrails-sizer: architecture, section 6.3, "gm of the two pairs"). Its least value keeps the ugf at 1 MHz or more where the n-pair carries the input, its greatest keeps the gain margin at 10 dB or more, and the ratio sits where the lesser relative margin of the two is greatest. blocks/rr_opamp/tail.tcl sizes the block again at each ratio, runs the sign-off's loop bench at both ends' points and, before part 3, failed unless currents.tcl set its choice (`make rr_opamp-tail`, 6 min 22 s here with JOBS=6). Since part 3 it prints its choice beside the ratio of currents.tcl, which the extracted layout sets. The ugf end is read at ss and fs, 125 °C, VCM 0.7 to 1.7 V, and the gain margin end at sf and ff, −40 °C, at every common mode.

| ntail_ratio | Least ugf where the n-pair carries | Least gain margin | Window |
|---|---|---|---|
| 1.000 | 0.996 MHz at fs, VCM 0.8 V | 12.63 dB at sf, VCM 1.7 V | outside |
| 1.025 | 1.018 MHz at fs, VCM 0.8 V | 12.42 dB at sf, VCM 1.7 V | lower end |
| 1.175 | 1.123 MHz at fs, VCM 0.7 V | 11.29 dB at sf, VCM 1.7 V | chosen |
| 1.350 | 1.227 MHz at fs, VCM 0.7 V | 10.07 dB at sf, VCM 1.7 V | upper end |
| 1.375 | 1.241 MHz at fs, VCM 0.7 V | 9.90 dB at sf, VCM 1.7 V | outside |

At 1.175 the ugf end keeps 12.3 % and the gain margin 12.9 %. The n tail is then 1.02 µA against the p tail's 0.87 µA, and the legs carry 2.09 µA. The run prints every ratio from 0.900 to 1.400 in steps of 0.025.

The window opens only with the n-pair at gm/ID 24 on two fingers of 3.03 µm at L 1. At gm/ID 28 on four fingers, as the block was sized before, it is empty. The ugf reaches 1 MHz at a ratio of 0.9125 (1.004 MHz), where the gain margin is already 9.91 dB, and at 0.900 the gain margin holds at 10.03 dB with the ugf at 0.992 MHz (`tclsh blocks/rr_opamp/tail.tcl --set=nin_gmid=28 --set=nin_fingers=4 --ratios=0.8:1.0:0.0125`). The narrower pair opens it for two reasons that these runs do not separate. Its gate capacitance between the input and the folding node is about an eighth, and its gm/ID lies further from weak inversion, where gm at a fixed current falls as 1/T.

The architecture reads the ugf end at ss, 125 °C, VCM 1.7 V. On this block the n-pair's ugf is least just above the hand-over, at fs, 125 °C, VCM 0.7 to 0.8 V, and rises with the common mode. The first window we ran, read at ss, 125 °C, VCM 1.7 V alone, chose a ratio of 0.8375 with the n-pair at gm/ID 28, and the sign-off run of that sizing then missed the ugf at fs, 125 °C, VCM 0.8 V with 0.925 MHz, as the gm/ID 28 run above gives it at that ratio. So tail.tcl reads the ugf over every common mode from 0.7 V up. Below 0.7 V the p-pair alone sets the ugf and the ratio does not move it. There the least is 1.035 MHz at fs, 125 °C, VCM 0.1 V, the least ugf of the block. The rise with the common mode comes mostly from ntail's drain conductance, which the macromodel leaves out. At tt, 27 °C ntail carries 0.881 µA at VCM 0.9 V and 0.972 µA at 1.7 V while switch_diode stays at 0.857 µA, and one finger of the n-pair rises from 5.19 to 5.85 µS (`tclsh doc/runs/rr_opamp_ntail_op.tcl`).

The plot shows the ugf over the common mode at each of the 15 points, from the gmvar bench on the schematic, beside the macromodel's (`make rr_opamp-gmvar-plot`, which runs `signoff sim signoff/rr_opamp.toml gmvar --corner tt,ss,ff,sf,fs --schematic --samples 0` and then blocks/rr_opamp/gmvar_plot.tcl). In a follower the ugf is the input gm over the Miller capacitor, so each curve is the input gm to scale.

![ugf over the input common mode](gmvar.png)

The macromodel holds the n tail at the switch's share times the sized ratio and is flat above the hand-over, where the bench rises by 16 to 20 % from VCM 0.8 to 1.7 V. It reads high in the cold and close to the bench when hot.

The stretch row gm_variation reads 28.1 to 55.0 % over the 15 points, worst at sf, 27 °C, against 14.6 to 59.3 %, worst at ff, −40 °C, on the sizing before (`signoff sim signoff/rr_opamp.toml -D netlist=build/runs/rr_opamp_before_tail gmvar --corner tt,ss,ff,sf,fs --schematic --samples 0` after `tclsh doc/runs/rr_opamp_variant.tcl before_tail`). A lower ratio flattens it. At the window's lower end, 1.025, it reads 13.7 to 36.0 %, and at 1.100 19.9 to 45.6 % (`signoff sim signoff/rr_opamp.toml -D netlist=build/runs/rr_opamp_tail_R gmvar --corner tt,ss,ff,sf,fs --schematic --samples 0` after `make rr_opamp-tail`). The row gates nothing and the window's rule keeps the choice at 1.175. A longer or cascoded ntail would flatten the rise above the hand-over, and we have not tried it.

The fault that halves ntail's width stays caught by the ugf row. The sign-off run gives 0.543 MHz at fs, 125 °C, VCM 0.9 V under the fault, with 30 of the row's 45 points under 1 MHz. On the clean block the least ugf at VCM 1.7 V is 1.326 MHz at fs, 125 °C, under twice the row's limit, as the architecture asks.

The n-pair's larger VGS at gm/ID 24 costs the input-stage row of the headroom table 71 mV, and the row now misses at ss, −40 °C (see Headroom). The loop bench shows no dip in the ugf over the hand-over there. At ss, −40 °C the ugf runs 1.048 MHz at VCM 0.5 V, 1.059 MHz at 0.6 V and 1.110 MHz at 0.7 V.

## Budget

blocks/rr_opamp/budget.tcl reads each device from the tables at its sized finger width, fingers, length and current (its gm, gds and Cgg) at each row's own worst point (betweenrails-sizer: architecture, section 6.3, "Budget at each row's own worst point"). It runs the loop macromodel blocks/rr_opamp/macromodel.sp there at VCM 0.1, 0.9 and 1.7 V. The macromodel is broken as the loop bench is and read by the same reader, `tclsh bin/brs loop`. It holds gm1 at the common mode (the p-pair into foldn2, the n-pair half into foldp2 and half through leg 1's mirror, whose gate node lower holds a sink's gm and both sinks' Cgg), both folding nodes, the cascodes with their gds and their gates at AC ground as the bypass capacitors hold them, gatea and gaten as two nodes joined by the class-AB cell, the follower's pole at gatep, both output devices at the follower's output voltage, the MIM capacitor at the row's cap corner and CL 20 pF. The gain margin is read at its own worst point, sf, -40 °C, cap low, VCM 1.4 to 1.7 V, and budgeted with the macromodel's largest excess over the loop bench held back, 4.6 dB at tt, 125 °C on the sizing before the tail ratio was set (fourth review round, R4.4). The transistor-level figures are the schematic in the benches of the sign-off configuration, at every corner, temperature and common mode of the specification, from the sign-off run `signoff run signoff/rr_opamp.toml` of 2026-12-25.

| Row | Worst point | From the tables | Transistor level |
|---|---|---|---|
| iq | fs and sf, -40 °C | 12.18 µA, the sized currents | 10.94 µA at fs, 11.05 µA at sf |
| ugf | ss, 125 °C, cap high | 1.024 MHz at VCM 0.1 V | 1.065 MHz at VCM 0.1 V |
| pm | ff, -40 °C, cap low | 79.7° at VCM 1.7 V | 67.4° at VCM 1.7 V |
| gain_margin | sf, -40 °C, cap low, VCM 1.4 to 1.7 V | 14.1 dB at VCM 1.7 V, 9.5 dB with 4.6 dB held back | 11.29 dB at VCM 1.7 V |
| follower_error | inputs 0.1 and 1.7 V, 125 °C | 0.90 mV from the load at ff, 0.1 V, and an offset of at most 0.41 mV | 0.74 mV at fs |
| offset_sigma | VCM 0.1 V | 7.77 mV at ff, -40 °C, under "Offset budget" below | 6.69 mV at ss, -40 °C, 40 samples |

The sized iq is the sum of the currents that sizes.tcl gives the devices fed from vdd, with the 1 µA reference. On the schematic the quiescent current is greatest at ff, 125 °C, not at the worst point the architecture names, and it stays within its row there at 14.21 µA. The gain margin's budget, 9.5 dB, lies under the row once the excess is held back, so the tables alone do not assure it here, and the loop bench is its judge. The excess measured on this sizing is at most 2.8 dB (the table below). The table's follower error is 8 µA times the closed loop's output resistance, 1/(go·L0), with the sinking or sourcing output device at 8 µA and 0.1 V across it and L0 the macromodel's DC loop gain there. The offset beside it is the follower's systematic offset at the same inputs, largest at fs with the input at 0.1 V. The table's offset_sigma is the offset budget below.

| Figures | Run |
|---|---|
| from the tables | `tclsh blocks/rr_opamp/budget.tcl`, and `tclsh blocks/rr_opamp/mismatch.tcl` for offset_sigma |
| iq | `signoff sim signoff/rr_opamp.toml quiescent --corner tt,ss,ff,sf,fs --schematic --samples 0` |
| ugf, pm and gain_margin | `signoff sim signoff/rr_opamp.toml loop --corner tt,ss,ff,sf,fs --schematic --samples 0`, at every row's own common modes, 0.1 to 1.7 V in 0.1 V steps |
| follower_error | `signoff sim signoff/rr_opamp.toml follower --corner tt,ss,ff,sf,fs --schematic --samples 0` |
| the offset beside the table's follower error | `signoff sim signoff/rr_opamp.toml offset --corner tt,ss,ff,sf,fs --schematic --samples 0 --at vcm=0.1,1.7 --at temp=125` |
| offset_sigma | `signoff sim signoff/rr_opamp.toml offset --corner tt,ss,ff,sf,fs --schematic --samples 40 --at vcm=0.1,0.9,1.7` |

### The macromodel against the transistor level

Each cell is the macromodel's figure less the loop bench's on the schematic, at the same corner, temperature and common mode, and for the ugf its ratio. The macromodel's tt points come from `tclsh blocks/rr_opamp/budget.tcl --at=tt,-40,nom --at=tt,27,nom --at=tt,125,nom` and the others from `tclsh blocks/rr_opamp/budget.tcl`. The loop bench's come from the sign-off run named above.

| Corner, °C | VCM (V) | ugf | pm (°) | gain margin (dB) |
|---|---|---|---|---|
| tt, -40 | 0.9 | +36 % | +9.9 | +1.0 |
| tt, 27 | 0.9 | +15 % | +9.0 | +1.3 |
| tt, 125 | 0.9 | 0 % | +7.2 | +2.2 |
| ss, 125 | 0.1 | -4 % | +10.6 | -0.1 |
| ss, 125 | 0.9 | +3 % | +7.0 | +1.9 |
| ss, 125 | 1.7 | -7 % | +8.3 | +2.3 |
| ff, -40 | 0.1 | +9 % | +13.9 | +0.6 |
| ff, -40 | 0.9 | +27 % | +10.7 | +1.7 |
| ff, -40 | 1.7 | +11 % | +12.3 | +2.4 |
| sf, -40 | 1.4 | +18 % | +13.6 | +2.7 |
| sf, -40 | 1.5 | +16 % | +13.8 | +2.8 |
| sf, -40 | 1.6 | +14 % | +14.1 | +2.8 |
| sf, -40 | 1.7 | +12 % | +15.0 | +2.8 |

The macromodel's ugf lies within 9 % of the transistor level at 125 °C and at VCM 0.1 V, and reads 11 to 36 % high at 27 and -40 °C where the n-pair carries, because it holds the n tail at its sized share (see "The two pairs' gm"). Its phase margin reads high at every point, by 7.0 to 15.0°, and its gain margin by up to 2.8 dB, against up to 4.6 dB on the sizing before the tail ratio was set. So we take the macromodel for a first choice of currents and judge the margin rows on the loop bench alone. The tables hold no junction or gate-drain capacitance, and the macromodel has none.

### Offset budget

The input-referred σ is the root sum of squares over the matched groups of (gm_k / gm_in) · σ_k (betweenrails-sizer: architecture, section 6.3, "Offset budget"). σ_k is the σ of the gate-voltage difference of a pair of the group's devices at their own finger width, fingers, length, current, VDS and VSB, from the kit's own mismatch models (the corner's `_mm` section of the kit's library) in a short Monte Carlo bench of 40 pairs with a fixed seed, at every process and temperature. gm_k and gm_in are read from the tables at each device's bias and at the common mode's currents. The sinks carry their source's current less the n-pair's half and plus the p-pair's half, so at VCM 0.1 V they run at about 3.0 µA, not the 2.09 µA they were sized at. A cascode's mismatch reaches the legs through the conductance at its source.

Run: `tclsh blocks/rr_opamp/mismatch.tcl` (40 pairs, seed 1, 1 min 25 s here), and `make rr_opamp-mismatch SAMPLES=400` for the long form. σ_k of each group moves by less than 1.1 % over the 15 points, because the kit's mismatch is a threshold shift alone. At tt, 27 °C the 40-pair run gives 1.58 mV for the p-pair, 2.31 mV for the n-pair, 0.78 mV for the n sinks, 0.55 mV for the p sources, 1.14 mV for the n cascodes and 3.86 mV for the p cascodes, up to 12 % from the kit's own law, sw_mm_vth0 · √(2 / (W·L)), as a 40-sample σ may be. The 400-pair run (`make rr_opamp-mismatch SAMPLES=400`, 6 min 5 s) gives 1.54, 2.13, 0.72, 0.53, 1.27 and 4.33 mV, each within 2.5 % of the law.

Each cell below is in mV. The terms are those at VCM 0.1 V, the worst common mode.

| Corner | Temperature (C) | p_pair | n_pair | n_sinks | p_sources | n_cascodes | p_cascodes | total at 0.1 V | total at 0.9 V | total at 1.7 V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.579 | 0.000 | 6.738 | 3.450 | 0.228 | 0.670 | 7.765 | 4.544 | 4.497 |
| tt | 27 | 1.583 | 0.000 | 6.062 | 2.999 | 0.310 | 0.964 | 7.019 | 4.386 | 4.311 |
| tt | 125 | 1.586 | 0.000 | 4.882 | 2.636 | 0.492 | 1.521 | 5.988 | 4.482 | 4.374 |
| ss | -40 | 1.580 | 0.000 | 6.724 | 3.449 | 0.227 | 0.669 | 7.753 | 4.555 | 4.512 |
| ss | 27 | 1.584 | 0.000 | 6.066 | 3.003 | 0.312 | 0.967 | 7.026 | 4.392 | 4.319 |
| ss | 125 | 1.587 | 0.000 | 4.879 | 2.637 | 0.496 | 1.529 | 5.988 | 4.489 | 4.378 |
| ff | -40 | 1.578 | 0.000 | 6.742 | 3.458 | 0.228 | 0.666 | 7.771 | 4.537 | 4.486 |
| ff | 27 | 1.581 | 0.000 | 6.064 | 2.996 | 0.309 | 0.960 | 7.019 | 4.381 | 4.304 |
| ff | 125 | 1.584 | 0.000 | 4.877 | 2.635 | 0.490 | 1.515 | 5.981 | 4.475 | 4.368 |
| sf | -40 | 1.583 | 0.000 | 6.727 | 3.454 | 0.226 | 0.672 | 7.758 | 4.549 | 4.496 |
| sf | 27 | 1.587 | 0.000 | 6.063 | 3.002 | 0.310 | 0.968 | 7.022 | 4.382 | 4.307 |
| sf | 125 | 1.590 | 0.000 | 4.871 | 2.637 | 0.494 | 1.530 | 5.983 | 4.473 | 4.370 |
| fs | -40 | 1.575 | 0.000 | 6.732 | 3.448 | 0.228 | 0.667 | 7.758 | 4.548 | 4.505 |
| fs | 27 | 1.579 | 0.000 | 6.077 | 2.996 | 0.309 | 0.961 | 7.030 | 4.391 | 4.318 |
| fs | 125 | 1.582 | 0.000 | 4.881 | 2.635 | 0.494 | 1.513 | 5.984 | 4.488 | 4.375 |

The architecture aims the budget at 2.4 mV at every point, 80 % of the row's 3 mV, because a 40-run σ spreads by about ±11 % (betweenrails-sizer: architecture, section 6.3, "Offset budget"). The budget comes to 4.30 to 7.77 mV, and to at most 2.4 mV at no point. The n sinks alone take 4.9 to 6.7 mV at VCM 0.1 V, the p sources 2.6 to 3.5 mV, the p-pair 1.6 mV and the p cascodes up to 1.5 mV when hot. To reach 2.4 mV everywhere the sinks' term has to fall about four times, the sources' about three times and the p-pair's and the p cascodes' about one and a half times.

What the sinks' area costs the loop showed, on the sizing before the tail ratio was set, at its point of least phase margin, sf, -40 °C, cap low, VCM 1.7 V. The macromodel carries both sinks' Cgg on lower, and `tclsh blocks/rr_opamp/budget.tcl --at=sf,-40,low SIZES` reads it with the sizes of a variant under "Changes tried on the sizing before", at the VDS that size.tcl's committed intent gives each device. The transistor-level figures are the variants' loop runs.

| Sizing | lower's capacitance, from the tables (pF) | ugf, macromodel (MHz) | pm, macromodel | gain margin, macromodel (dB) | pm, transistor level |
|---|---|---|---|---|---|
| before_tail | 0.48 | 2.38 | 79.1° | 14.5 | 59.4° |
| sinks_l8 | 1.32 | 2.20 | 71.4° | 21.0 | 52.7° |
| sinks_l12 | 2.96 | 1.89 | 67.3° | 23.0 | 47.2° |

The macromodel loses 7.7° and 11.8° of phase margin to the sinks' capacitance, and the transistor level 6.7° and 12.2°, while the gain margin rises in both. The mirror's pole at lower, gsink over that capacitance, is what the longer sinks cost.

The second simulation is `tclsh blocks/rr_opamp/sensitivity.tcl --sigma mismatch`. It puts a source in series with the gate of each device in turn, reads the follower's output shift S_k per volt at tt, 27 °C, and holds the root sum of (S_k · σ_k)² against signoff's offset_sigma at the same point (`signoff sim signoff/rr_opamp.toml offset --corner tt --schematic --samples N --at temp=27 --at vcm=V`), with signoff's 40 samples unless `--samples N` gives more. S of the n sinks is 7.77 at VCM 0.1 V. Every device outside the six groups has |S| of 0.021 or less.

| VCM (V) | Budget, tables (mV) | Root sum of S_k · σ_k (mV) | signoff's offset_sigma, 40 samples (mV) | signoff's offset_sigma, 400 samples (mV) |
|---|---|---|---|---|
| 0.1 | 7.02 | 6.99 | 5.64 | 6.83 |
| 0.9 | 4.39 | 4.92 | 3.73 | 4.67 |
| 1.7 | 4.31 | 4.47 | 3.41 | 4.22 |

Against 400 samples (`--samples 400`, 3 min 9 s) the root sum lies within 6 % and the budget within 7 % at every common mode. Against signoff's 40 samples the root sum reads 24 to 32 % high, and the run fails at VCM 0.9 and 1.7 V, past its 25 %. The 40-sample figure is itself a draw, and this one reads 17 to 20 % under the 400-sample σ at all three common modes. Its seed is fixed, and we take the n-pair's two fingers, where it had four, to have moved the numbers that the devices after it draw. We have not checked this. The offset_sigma figures of the sign-off run are therefore likely low by about as much at the other points too. The run before the tail ratio was set agreed within 9 % with 40 samples. This note's earlier budget of 4.26 mV, Pelgrom's law with the kit's per-device constants, read low for three reasons. It took the constants for a pair's, where a pair's σ is √2 larger, it took the sinks at their sized current, and it left out the p cascodes.

## How the loop rows are read

The loop gain of the follower is swept from 10 Hz to at least ten times its highest 0 dB crossing with the phase unwrapped, ugf is its lowest 0 dB crossing and pm the least margin over every 0 dB crossing (betweenrails-sizer: architecture, section 6.3, "How the loop rows are read"). The gain margin is the least of -20·log10|L| at every -180° crossing up to 1 GHz, because a margin read over every 0 dB crossing still passes a follower that rings.

## Layout

blocks/rr_opamp/layout.tcl draws the cell rr_opamp in Magic Tcl from sizes.tcl alone, on the procedures under layout/ (`make layouts` writes build/gds/rr_opamp.gds). Three bands run west to east. The PMOS band sits over a routing channel, the NMOS band under it, and the bypass capacitors under that. In both transistor bands the signal path comes first, from the input pairs through the summing stage and the class-AB cell to the output devices, and the bias devices follow, so that the high-impedance nets stay short.

![rr_opamp's layout, routed](layout.png)

| Band | What it holds, west to east |
|---|---|
| PMOS | the p-pair, the switch, the p sources, the p cascodes, float_p, classab_p, out_p, then ptail and the p bias and reference devices |
| NMOS | the n-pair, ntail, switch_diode, the n sinks, the n cascodes, the Miller capacitor, float_n, classab_n, follower, follower_sink, out_n, then the n bias and reference devices and vbp_ref_follower |
| MIM capacitors | the four bypass capacitors |

The p-pair is a common-centroid quad, A B B A over B A A B, with a shorted dummy at each end of each row, in one n-well that its n+ ring ties to the pair's source. The n-pair is likewise a quad of A B over B A inside a p+ ring. The p sources share one row as A B B A A B B A and the n sinks as A B B A, each row with its dummies and in a ring of its own. Each dummy is tied to its ring on first metal. Every other device is one cell as the kit's generator draws it, all its fingers in its own guard ring. follower and vbp_ref_follower have their bulk on their source, so each sits in its p+ ring on an isolated p-well, inside a deep n-well whose edge an n-well ring with an n+ tap covers, 8 µm from its neighbours. The fingers of each input device are instances of a cell named after it (rr_opamp__pin_plus and so on), which the guard-ring check reads.

### Routing

Each device cell is wired inside first. Its diffusion contacts of one net share a strap on second metal, each net at its own height, and each row of gate contacts a strap on first metal. The router (layout/channel.tcl) then gives every net of a cell one vertical on third metal, which lands on that net's straps and on the ring where the net is the body. A vertical leaves the PMOS band downwards and the NMOS band upwards into the channel, where each net has one track on second metal. vdd's verticals in the PMOS band go up to a strap of vdd over the band, and vss's in the NMOS band down to a strap of vss under it. The capacitors' plates reach up through the NMOS band, the top plates on fourth metal. Two verticals of different nets keep 0.7 µm apart wherever they cross the same band or the channel, and the tracks are packed from the top, each row's spans a track apart.

The verticals of the pairs and of the summing stage's arrays are fixed, mirrored about each array's centre. In the pairs, foldn1 and foldn2 sit 2.1 µm either side of the tail, inn and inp 1.4 µm. The n-pair's columns fall between the p-pair's, with inp and inn on the same columns as the p-pair's, and its foldp1 and foldp2 at 2.8 µm. The p sources have foldp1 and foldp2 at 0.7 µm either side of pbias, and the n sinks foldn1 and foldn2 either side of lower. No wire crosses either input pair but its own verticals. The capacitors' verticals keep out of the n-pair and of the Miller capacitor, and the channel and the supply straps run clear of both pairs. The Miller capacitor sits in the NMOS band beside ncascode_plus, whose source is foldn2, with four cells between it and out_n. The ports are pins on second metal at the west end of their tracks (inp, inn, out, ibias) and of the supply straps.

### Sign-off on the layout

signoff judges the layout by default (signoff/rr_opamp.layout.toml), with `parasitics = "rc"`, and simulates every row on the extracted netlist. `signoff run signoff/rr_opamp.toml -D layout=schematic` runs the same rows on the schematic alone, as rr_opamp-schematic. In the sign-off run of the kept sizing (a3 below, `signoff run signoff/rr_opamp.toml` of 2026-12-26 at 03:46) DRC is clean in the kit's KLayout deck and in Magic's full rules, and LVS matches the schematic with its ports and device sizes. The extraction holds 121 transistors, the schematic's 109 and the 12 dummies, 5 MIM capacitors, 898 wiring capacitors and 3,010 resistors on 697 nodes. The area is 24,150 µm², over the stretch row's 15,000 µm². The part 2b sizing before it gave 894 capacitors, 3,303 resistors and 24,042 µm².

That netlist made the rows slow, and three changes keep CI inside its hour. signoff/rr_opamp.toml sets ngspice's KLU solver. On the first routing's extraction, `ngspice -b` on the loop bench's deck at tt, 27 °C took 0.59 s for the operating point with KLU against 1.87 s with the default solver (`rusage time`), and `signoff sim signoff/rr_opamp.toml loop --corner tt,ss --schematic --at vcm=0.1 --at temp=-40` gave the ugf, phase margin and gain margin of the last schematic run to five digits. The noise bench alone takes the default solver back, since ngspice's noise analysis refuses KLU. The loop and gmvar benches sweep 100 points a decade in place of 400. `tclsh doc/runs/loop_resolution.tcl` reran eight points of the loop rows' extremes at both on the part 2b sizing and found the ugf within 0.0012 %, the phase margin within 0.002° and the gain margin within 0.0015 dB. The follower bench ramps its input over 20 ms in place of a dc sweep. With signoff's HSPICE compatibility ngspice solves each point of a dc sweep from scratch, with gmin stepping on the extracted netlist, and a corner took about 3 minutes. `signoff sim signoff/rr_opamp.toml follower --corner tt,ss,fs --schematic --samples 0 --at temp=-40,125` ran both decks. The ramp read 0.0075 to 0.0098 mV above the sweep at five of the six points and the same at fs, 125 °C, about the lag of 6 to 13 µV that the ramp's 80 V/s over 2π times a ugf of 1 to 2 MHz gives.

### Parasitics

`make rr_opamp-parasitics` reads the netlist that the last sign-off left (`tclsh bin/brs parasitics`). It sums each net's capacitors, and it gives each net's wire resistance as the resistance from its port, or its first piece, to its farthest piece through the whole network. The sum of a net's resistors ranks nothing, because the extraction adds a mesh of resistors of megohms beside each wire. On the netlist of the kept sizing's sign-off run, the supplies carry the most capacitance, and after them pbias, tailp, foldn2 and the bypassed bias nets.

| Net | Capacitance (fF) |
|---|---|
| vss | 686.7 |
| vdd | 460.6 |
| pbias | 126.0 |
| tailp | 117.4 |
| foldn2 | 106.9 |
| ncas | 106.5 |
| pcas | 93.2 |
| vbp | 91.1 |

The most resistance lies in the gates. vbp, ncas and vbn reach 1.2 to 2.3 kΩ inside the polysilicon of the long fingers they drive, and inp and inn 0.87 kΩ inside the pairs' fingers, each contacted at one end. vss reaches 2.1 kΩ in the local interconnect of a kit guard ring, which carries no current. The high-impedance nets stay lower, gatea at 514 Ω, gatep at 427 Ω and gaten at 287 Ω, with 43.7, 53.8 and 57.0 fF.

| Net | To its farthest piece (Ω) |
|---|---|
| vbp | 2,251 |
| vss | 2,132 |
| ncas | 1,802 |
| vbn | 1,230 |
| pcas | 972 |
| inn | 869 |
| inp | 869 |
| vswitch | 853 |

### Rows after extraction

The table puts each row's worst point on the extracted layout beside its worst on the schematic, from the two runs it names, with the points outside the limit. A change marked "more than its margin" moved the row further than the schematic's distance from its limit. It is written by `make rr_opamp-rows` after `make signoff-rr_opamp`.

<!-- rows: generated by doc/runs/rr_opamp_rows.tcl (make rr_opamp-rows); do not edit -->

Extracted: `signoff run signoff/rr_opamp.toml` (make signoff-rr_opamp), build/signoff/rr_opamp/spec/values.csv, verdict OPEN.
Schematic: `signoff run signoff/rr_opamp.toml -D layout=schematic --only spec`, build/signoff/rr_opamp-schematic/spec/values.csv, verdict FAIL, which signoff gives any run without a layout, so only its figures are read here.

| Row | Limit | Schematic | Extracted | Change |
|---|---|---|---|---|
| iq | at most 15 uA | 14.23 at ff temp=125 | 14.24 at ff temp=125 | +0.01688 uA |
| gain | at least 75 dB | 75.67 at fs temp=125 vcm=0.9 | 75.62 at fs temp=125 vcm=0.9 | -0.05503 dB |
| ugf | at least 1 MHz | 1.036 at fs temp=125 vcm=0.1 | 0.98 at fs temp=125 vcm=0.1, 1 of 45 outside | -0.05614 MHz, more than its margin |
| pm | at least 55 deg | 63.94 at sf temp=125 vcm=0.1 | 54.4 at sf temp=125 vcm=0.1, 1 of 45 outside | -9.532 deg, more than its margin |
| ugf_range | at least 1 MHz | 1.05 at fs temp=125 vcm=0.2 | 0.9966 at fs temp=125 vcm=0.2, 2 of 210 outside | -0.05314 MHz, more than its margin |
| pm_range | at least 55 deg | 64.65 at sf temp=125 vcm=0.2 | 54.85 at sf temp=125 vcm=0.2, 1 of 210 outside | -9.803 deg, more than its margin |
| gain_margin | at least 10 dB | 12.31 at sf temp=-40 vcm=1.7 | 9.666 at sf temp=27 vcm=1.7, 4 of 255 outside | -2.644 dB, more than its margin |
| follower_error | at most 5 mV | 1.067 at fs temp=125 | 1.023 at fs temp=125 | -0.04346 mV |
| offset_sigma | at most 3 mV | 6.617 at ss temp=-40 vcm=0.1, 45 of 45 outside | 6.71 at ss temp=-40 vcm=0.1, 45 of 45 outside | +0.09312 mV |
| gm_variation (stretch) | at most 15 % | 43.01 at sf temp=27, 15 of 15 outside | 41.88 at ff temp=-40, 15 of 15 outside | -1.128 % |
| noise_1k (stretch) | at most 100 nV/rtHz | 1271 at fs temp=125, 15 of 15 outside | 1272 at fs temp=125, 15 of 15 outside | +1.257 nV/rtHz |
| psrr_10k (stretch) | at least 60 dB | 60.65 at fs temp=125 | 60.41 at fs temp=125 | -0.2345 dB |
| slew (stretch) | at least 0.5 V/us | 0.5356 at ss temp=-40 | 0.5021 at ss temp=-40 | -0.03352 V/us |
| area (stretch) | at most 15000 um2 | no value | 24150 at the bounding box of rr_opamp, 1 of 1 outside | — |

<!-- end of rows -->

The loop rows lose most where the NMOS devices are slow. `tclsh doc/runs/rr_opamp_wiring.tcl` ran the loop at sf, 27 °C, VCM 1.7 V on the extraction of the part 2b sizing with one net's wiring capacitors taken out at a time.

| Netlist | ugf (MHz) | pm (°) | Gain margin (dB) |
|---|---|---|---|
| extracted | 1.907 | 52.56 | 8.63 |
| without any wiring capacitor | 2.087 | 59.83 | 10.84 |
| without gatea's | 1.964 | 58.14 | 8.47 |
| without gaten's | 1.953 | 54.84 | 8.59 |
| without gatep's | 1.885 | 53.31 | 10.05 |
| without foldn2's | 1.967 | 49.71 | 8.49 |
| without out's | 1.975 | 49.90 | 8.42 |
| schematic | 2.115 | 64.27 | 11.40 |

The 4.4° between the schematic and the extraction without wiring is the drain and source junctions, which the schematic leaves at zero area. Of the wiring, gatea's 45 fF costs the most phase margin and gatep's the most gain margin. The capacitance between out and foldn2 acts with the Miller capacitor, so taking it out lowers the margin. The first routing, with the follower at the far east of the NMOS band, gave 50.2° there, and the band order above won back 2.4°. The ugf's worst point on the kept sizing, fs, 125 °C, VCM 0.1 V, gives 0.980 MHz on the extraction, 1.030 MHz without any wiring capacitor and 1.036 MHz on the schematic (`tclsh doc/runs/rr_opamp_wiring.tcl fs 125 0.1 gatea gatep foldn1 foldn2 out tailp`). Without foldn2's or out's wiring it reads 1.009 and 1.017 MHz, so the wiring between out and foldn2 adds about 3 % to the Miller capacitor there.

We then changed the sizing on the extraction. `tclsh doc/runs/rr_opamp_layout_variant.tcl NAME SETTING=VALUE ... --jobs=4` sizes the committed sources again with the settings of currents.tcl changed, draws and extracts the block and runs the loop and quiescent benches at every point. The four attempts ran on the sources of commit 61ab112, whose sizing the first line gives.

| Attempt | Settings | ugf | pm | ugf_range | pm_range | gain_margin | Other |
|---|---|---|---|---|---|---|---|
| part 2b sizing | ntail_ratio 1.175, miller_side 23, follower_finger 9 | 0.983 MHz, 4 of 45 out | 52.6°, 4 out | 0.999 MHz, 2 of 210 out | 53.3°, 9 out | 8.63 dB, 41 of 255 out | |
| a1 | ntail_ratio 1.075, miller_side 22.5 | 1.018 MHz | 52.3°, 6 out | 1.035 MHz | 52.7°, 25 out | 9.16 dB, 19 out | |
| a2 | a1 with follower_fingers 8 of 6.75 µm | 0.997 MHz, 1 out | 52.8°, 5 out | 1.014 MHz | 53.2°, 17 out | 9.55 dB, 7 out | iq 14.64 µA |
| a3, kept | ntail_ratio 1.075, miller_side 22.75, follower_finger 6.75 | 0.980 MHz, 1 out | 54.4°, 1 out | 0.997 MHz, 2 out | 54.8°, 1 out | 9.67 dB, 4 out | |
| a4 | a3 with follower_finger 5.5 | 0.963 MHz, 1 out | 54.96°, 1 out | 0.979 MHz, 5 out | 55.4° | 9.91 dB, 1 out | gain 73.0 dB at fs, 125 °C |

The ratio acts above the hand-over. At 1.075 the n-pair's gm at VCM 1.7 V falls, which brings the gain margin there from 8.63 to 9.67 dB. Below the hand-over the p-pair alone sets the loop, and two rows pull apart there. The phase margin is least at sf, 125 °C, where the NMOS follower and output devices are slow, and the ugf at fs, 125 °C. A smaller Miller capacitor raises the ugf by its area and costs the phase margin (a1). A narrower follower puts less capacitance on gatea and raises the phase margin (a3, a4), but its larger VGS lifts gatea. At fs, 125 °C, VCM 0.1 V gatea then sits at 1.58 V and pcascode_plus has 0.10 V across it, short of saturation, so the gain and with it the ugf fall (a4). More follower current on more fingers (a2) adds as much capacitance as it takes away. We kept a3, which leaves each loop row at most 3.3 % short (the gain margin), at 9 of the 765 points of the five rows. The rows stay on signoff/pending with these figures. What would close them is a change of topology or bias, such as a follower whose level shift tracks the p source's headroom, or a cascode bias for pcascode_plus that follows gatea, which this part did not try.

The two faults that fail pm and ugf, rr_opamp_miller_open and rr_opamp_ntail_half, cannot fail rows that miss without them, so they stay on signoff/pending with the rows. The other three, rr_opamp_classab_wide, rr_opamp_ring_removed and rr_opamp_output_shorted, are caught on the redrawn and extracted layout.

The planted fault rr_opamp_output_shorted joins out to inp on first metal at the west end of their tracks (tests/faults/rr_opamp_output_shorted.patch), and LVS finds the two ports on one net. The guard-ring check, `tclsh layout/guardcheck.tcl rr_opamp build/gds/rr_opamp.gds` (`make rr_opamp-guardcheck`), reads the input devices from sizes.tcl by their role and finds their fingers in the GDS by their cells' names. Each finger's diffusion must lie in a hole of one closed ring of the right type, n+ tap in n-well round a pfet pair and p+ tap round an nfet pair, and each device must have as many fingers there as sizes.tcl gives it. On this layout it finds all four input devices enclosed. The planted fault rr_opamp_ring_removed draws the p-pair without its ring, and the check then reports both of its devices. The check's tests draw their own small layouts in Magic (tests/cases/guardcheck/draw.tcl).

### The offset row's long run

`make mc500` runs the offset bench with 500 mismatch samples on the extracted netlist at the row's worst point and at tt, 27 °C, both at VCM 0.1 V. It gave σ = 7.55 mV at ss, -40 °C and 6.58 mV at tt, 27 °C, on the kept sizing, against 6.71 mV and 5.70 mV from the sign-off's 40 samples there. The 40 fixed samples read 11 and 13 % low, as they read low on the schematic, and the row misses by more than twice its limit either way.

## What is still missed

On the extracted layout the loop rows and offset_sigma miss, as under "Rows after extraction", after three attempts and a fourth. On the schematic, in the sign-off run under Budget, only offset_sigma missed, at 6.69 mV at ss, -40 °C, VCM 0.1 V in 40 samples, at all 45 points. The gain margin, which missed at sf, -40 °C, VCM 1.4 to 1.7 V on the sizing before, held there at all 255 points with the tail ratio in its window (see "The two pairs' gm"). Both runs also miss the stretch rows gm_variation and noise_1k, which gate nothing.

offset_sigma is out of reach with this folded stage at 1.8 V as sized. The offset budget above shows why. At VCM 0.1 V the n sinks carry about 3.0 µA at gm/ID 22, so their gm is about eight times the p-pair's, and their term alone is 4.9 to 6.7 mV. The p sources add 2.6 to 3.5 mV. On the sizing before the tail ratio was set we tried three sizings of the summing stage from the budget, and three more around them, listed with the others under "Changes tried on the sizing before". The budget's lever for the sinks is their length, and out of weak inversion a long sink needs the least area and so puts the least capacitance on lower for the same term. So sinks_l8 runs them at L 8 and gm/ID 15, with 0.15 V across them from an ncas diode at L 16. It lowered the offset at tt, 27 °C, VCM 0.1 V from 6.40 to 4.47 mV and cleared the gain margin, but the phase margin at sf, -40 °C, VCM 1.7 V fell from 59.4° to 52.7°. sinks_l12 took them to L 12 for 4.27 mV, and the ugf at fs, 125 °C then fell under 1 MHz with the phase margin at 47.2°. sinks_l8_sources_l4 added p sources at L 4 and twice the width, for the lowest offset of the sizings that kept the sources saturated, 4.06 mV, at 45.6° and 8.75 dB. The sources alone at L 4 (sources_l4) left the offset where it was while the sinks dominate, and cost 1.3 dB of gain margin. sources_l8 gave 3.35 mV only because the sources, at L 8 and their old width, ran at gm/ID 15.7 with 0.1 V across them, short of saturation, and then the gain and every loop row missed. In each, the sinks' capacitance on lower moved the mirror's pole towards the loop's highest ugf, at sf, -40 °C, VCM 1.7 V.

The tail ratio in its window frees phase margin there, and the sinks at L 8 now keep every loop row. We ran the two sink lengths again on this sizing, as the variants committed_sinks_l8 and committed_sinks_l12, with the loop and offset benches as under "Changes tried on the sizing before".

| Variant | Change | Least phase margin | Loop rows missed | offset_sigma at tt, 27 °C, VCM 0.1, 0.9 and 1.7 V, 40 samples |
|---|---|---|---|---|
| this sizing | none | 64.0° at sf, 125 °C, VCM 0.1 V | none | 5.64, 3.73 and 3.41 mV (under Budget) |
| committed_sinks_l8 | the n sinks at L 8 and gm/ID 15 with 0.15 V across them, ncas_ref at L 16 | 56.1° at sf, 27 °C, VCM 1.7 V | none | 3.78, 3.12 and 2.94 mV |
| committed_sinks_l12 | the same at L 12 | 49.4° at sf, 27 °C, VCM 1.7 V | ugf 0.981 MHz at fs, 125 °C, pm, ugf_range and pm_range | 3.51, 3.07 and 2.91 mV |

committed_sinks_l8 lowers the 40-sample σ by a third at VCM 0.1 V, and the two runs draw the same numbers, since their netlists hold the same devices. It leaves 1.1° of phase margin before extraction and still misses 3 mV at tt, 27 °C. After extraction the phase margin of this sizing is already 2.4° short, so the sinks stay at L 2 and the offset row stays open.

### Changes tried on the sizing before

Each variant is the sizing before the tail ratio was set, which the variant before_tail writes again, with one change. `tclsh doc/runs/rr_opamp_variant.tcl VARIANT` writes its netlist from the committed sources into build/runs/rr_opamp_VARIANT/, and `signoff sim signoff/rr_opamp.toml -D netlist=build/runs/rr_opamp_VARIANT BENCH` runs it on the sign-off's own benches. The loop bench runs as under Budget, with `loop --corner tt,ss,ff,sf,fs --schematic --samples 0`, and the offset bench with `offset --corner tt --schematic --samples 40 --at vcm=0.1,0.9 --at temp=27`. A variant that changes a setting of blocks/rr_opamp/currents.tcl is sized again by size.tcl. The variant resized changes nothing and writes the committed netlist again.

| Variant | Change | Least gain margin | Loop rows missed besides gain_margin | offset_sigma at tt, 27 °C, VCM 0.1 and 0.9 V |
|---|---|---|---|---|
| before_tail | none | 9.63 dB, 4 of 255 points below 10 dB | none | 6.40 and 4.38 mV |
| nsink_l1 | the n sinks at L 1, 2 × 7.23 µm, in place of L 2, 2 × 11.17 µm | 9.94 dB, 1 of 255 points below 10 dB | none | 10.6 and 7.08 mV |
| psource_l4 | pbias_diode and every p device on its gate (ptail, the p sources, switch_source, ncas_source, vbn_source, vbp_source_b) at L 4 in place of 2 µm | 9.05 dB, 17 points below 10 dB | none | 5.99 and 4.01 mV |
| classab_l0.25 | the class-AB cell, the floating source, vbn_ref_upper and vbp_ref_upper at L 0.25 in place of 0.18 µm, at the same finger widths | 9.64 dB, 5 points below 10 dB | none, but at fs, 125 °C the least ugf falls from 1.035 to 1.006 MHz and the gain from 78.8 to 75.9 dB, against before_tail's loop run | not run |
| classab_l0.5 | the same devices at L 0.5 µm | 9.43 dB, 10 points below 10 dB | gain, ugf, pm, ugf_range and pm_range | not run |
| sinks_l8 | the n sinks at L 8 and gm/ID 15 with 0.15 V across them, ncas_ref at L 16 in place of 8 µm | 10.43 dB, none below 10 dB | pm 52.7° and pm_range 54.1° at sf, -40 °C | 4.47 and 3.18 mV |
| sinks_l8_gm18 | the n sinks at L 8 and gm/ID 18 with 0.12 V, ncas_ref at L 16 | 10.40 dB, none below 10 dB | ugf 0.987 MHz at fs, 125 °C, pm 49.9°, ugf_range and pm_range | 4.34 and 3.09 mV |
| sinks_l12 | the n sinks at L 12 and gm/ID 15 with 0.15 V, ncas_ref at L 16 | 11.14 dB, none below 10 dB | ugf 0.954 MHz, pm 47.2°, ugf_range and pm_range | 4.27 and 3.01 mV |
| sources_l4 | pbias_diode at L 4 and 20 µm, and every p device on its gate at L 4, the p sources as 5 fingers | 8.37 dB, 30 points below 10 dB | pm 52.2° and pm_range 53.2° | 6.64 and 3.90 mV |
| sources_l8 | pbias_diode and every p device on its gate at L 8, at the same widths | 8.09 dB, 33 points below 10 dB | gain 74.9 dB, ugf 0.955 MHz, pm 44.0°, ugf_range and pm_range | 3.35 and 2.29 mV |
| sinks_l8_sources_l4 | sinks_l8 and sources_l4 together | 8.75 dB, 20 points below 10 dB | pm 45.6° and pm_range 47.2° | 4.06 and 2.26 mV |

The n sinks at L 1 come closest to the gain_margin row, but they miss offset_sigma by more than any other variant. The six variants from sinks_l8 down ran the offset bench at VCM 1.7 V as well (`--at vcm=0.1,0.9,1.7`), where they give 2.78, 2.70, 2.63, 3.37, 1.99 and 1.96 mV in the table's order, against 3.80 mV for before_tail. Their loop figures are the least over the 255 points of the loop run, each at sf, -40 °C for the phase margin and at fs, 125 °C for the ugf and the gain.

## Crossings

The crossings page, which the variant rr_opamp-crossings of the sign-off configuration makes (`make crossings`, run outside CI), holds each process at the resistor and capacitor end that its sign-off corner leaves out, with every row of the quiescent and loop benches at its own temperatures and common modes, now on the extracted layout of the kept sizing. The amplifier works at all six crossings. iq, gain, ugf, ugf_range and gain_margin hold there. pm and pm_range miss at ss with both ends low, 125 °C, VCM 0.1 and 0.2 V, with 53.4° at least, one of the slow-corner misses that "Rows after extraction" describes (`tclsh doc/runs/crossings.tcl rr_opamp`, the rr_opamp part of `make crossings`, on 2026-12-26).
