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

blocks/rr_opamp/headroom.tcl reads every device from the tables at its sized finger width, fingers, length and current, at ss, sf and fs, -40 °C. A diode, or a device whose gate sets the branch, counts its |VGS|. Any other device counts its saturation voltage, the larger of 4 UT and 2/(gm/ID). Each branch from vdd to vss must fit in 1.7 V, which leaves 0.1 V of the 1.8 V supply spare. Where another branch sets a node, as in the class-AB loops and at the cascode gates, the row holds what its devices need against the voltage they are given, with no spare. The input-stage rule is read at the hand-over's common mode, the switch's gate, with the n-pair's source at VCM less VGS,n.

Run: `tclsh blocks/rr_opamp/headroom.tcl`.

| Branch | Sum | ss | sf | fs |
|---|---|---|---|---|
| the reference into bias_diode | VGS(bias_diode) against 1.7 V | 0.594 | 0.552 | 0.605 |
| pbias_diode over pbias_sink | VSG(pbias_diode) + Vsat(pbias_sink) against 1.7 V | 1.203 | 1.232 | 1.153 |
| switch_source over switch_ref | Vsat(switch_source) + VGS(switch_ref) against 1.7 V | 0.814 | 0.747 | 0.825 |
| pcas_ref over pcas_sink | VSG(pcas_ref) + Vsat(pcas_sink) against 1.7 V | 1.299 | 1.344 | 1.243 |
| ncas_source over ncas_ref | Vsat(ncas_source) + VGS(ncas_ref) against 1.7 V | 0.814 | 0.747 | 0.825 |
| vbn_source over two NMOS diodes | Vsat(vbn_source) + VGS(vbn_ref_upper) + VGS(vbn_ref_lower) against 1.7 V | 1.470 | 1.335 | 1.495 |
| vbp_ref_out over vbp_sink_a | VSG(vbp_ref_out) + Vsat(vbp_sink_a) against 1.7 V | 1.132 | 1.170 | 1.058 |
| the vbp chain over vbp_sink | VSG(vbp_ref_out) - VGS(vbp_ref_follower) + VSG(vbp_ref_upper) + Vsat(vbp_sink) against 1.7 V | 1.484 | 1.612 | 1.277 |
| vbp_source_b into refb | Vsat(vbp_source_b) + VGS(vbp_ref_follower) against VSG(vbp_ref_out) | 0.654 of 1.051 | 0.607 of 1.090 | 0.667 of 0.978 |
| p-pair at VCM 0.1 V | Vsat(ptail) + VSG(pin_plus) against 1.7 V | 1.053 | 1.087 | 0.988 |
| n-pair at VCM 1.7 V | VGS(nin_plus) + Vsat(ntail) against 1.7 V | 0.794 | 0.756 | 0.805 |
| input stage at the hand-over, VCM 0.72 V | VGS(nin_plus) + VSG(pin_plus) + Vsat(ptail) + Vsat(ntail) against 1.7 V | 1.693 | 1.678 | 1.640 |
| ptail with the switch steering | Vsat(ptail) + VSG(switch) + VGS(switch_ref) against 1.7 V | 1.771 **miss** | 1.738 **miss** | 1.718 **miss** |
| ptail and the switch into switch_diode | Vsat(ptail) + Vsat(switch) + VGS(switch_diode) against 1.7 V | 0.809 | 0.766 | 0.821 |
| p-pair into nsink_plus | Vsat(ptail) + Vsat(pin_plus) + Vsat(nsink_plus) against 1.7 V | 0.267 | 0.267 | 0.267 |
| psource_plus into the n-pair | Vsat(psource_plus) + Vsat(nin_plus) + Vsat(ntail) against 1.7 V | 0.252 | 0.252 | 0.252 |
| leg 1 over lower | Vsat(psource_minus) + Vsat(pcascode_minus) + Vsat(float_n) + VGS(nsink_minus) against 1.7 V | 0.893 | 0.850 | 0.905 |
| foldn1 over nsink_minus | Vsat(nsink_minus) against foldn1 | 0.080 of 0.097 | 0.080 of 0.080 **miss** | 0.080 of 0.096 |
| low-voltage cascode under lower | foldn1 + Vsat(ncascode_minus) against VGS(nsink_minus) | 0.178 of 0.623 | 0.160 of 0.580 | 0.177 of 0.635 |
| cascode stack under gaten | foldn2 + Vsat(ncascode_plus) against VGS(out_n) | 0.178 of 0.623 | 0.160 of 0.568 | 0.177 of 0.637 |
| psource_plus under pcascode_plus | Vsat(psource_plus) against VSD(psource_plus) | 0.091 of 0.068 **miss** | 0.091 of 0.077 **miss** | 0.091 of 0.076 **miss** |
| cascode stack and follower within VSG(out_p) | VSD(psource_plus) + Vsat(pcascode_plus) + VGS(follower) against VSG(out_p) | 0.727 of 1.046 | 0.689 of 1.085 | 0.748 of 0.972 |
| class-AB cell between gatea and gaten | VSG(out_p) - VGS(follower) + Vsat(classab) + VGS(out_n) against 1.7 V | 1.209 | 1.241 | 1.136 |
| gatep over follower_sink | VSG(out_p) + Vsat(follower_sink) against 1.7 V | 1.127 | 1.166 | 1.053 |
| output devices | Vsat(out_p) + Vsat(out_n) against 1.7 V | 0.175 | 0.175 | 0.175 |

foldn1 and foldn2 are ncas less the n cascode's VGS, and VSD(psource_plus) is VSG(pcas_ref) less VSG(pcascode_plus), each at the VSB it sets. The same run reads the review's probe devices (W 40, L 1 at 0.5 µA, -40 °C) from the tables and gives VGS,n 0.561 to 0.616 V with the source at 0.3 V and VSG,p 0.990 to 1.074 V over the five corners, against the 0.57 to 0.61 V and 0.99 to 1.07 V measured in the review (betweenrails-sizer: architecture, section 6.3, "Headroom table"). 4 UT is 80.4 mV at -40 °C. It is the larger of the two for most nfets here, and 2/(gm/ID) is the larger for every pfet.

Four rows miss or are tight, and this sizing keeps them. When the switch steers, the p tail sits at vswitch plus VSG(switch), and ptail keeps 29 to 82 mV above its saturation voltage instead of 100 mV. Lowering vswitch would free it. At ss the n-pair needs a common mode of at least 0.640 V, the input-stage row less the p-pair row, and clearing the steering row would take vswitch from 0.720 to 0.649 V, which leaves the n-pair 9 mV. We therefore keep vswitch where it is and let the steering row give up its spare. The input-stage rule itself holds with 7 mV to spare at ss. The cascode gates come from L 8 diodes meant to sit about 0.2 V above the gates they copy. In the cold they sit closer, so psource_plus keeps 68 to 77 mV across it against a saturation voltage of 91 mV, and nsink_minus at sf has no more than its saturation voltage. Both then run at the edge of triode in the cold. Giving them their saturation voltage would take about 25 mV more between each cascode diode and its cascode, from more current in the diode or a wider cascode.

## Budget

blocks/rr_opamp/budget.tcl reads each device from the tables at its sized finger width, fingers, length and current (its gm, gds and Cgg) at each row's own worst point (betweenrails-sizer: architecture, section 6.3, "Budget at each row's own worst point"). It runs the loop macromodel blocks/rr_opamp/macromodel.sp there at VCM 0.1, 0.9 and 1.7 V. The macromodel is broken as the loop bench is and read by the same reader, `tclsh bin/brs loop`. It holds gm1 at the common mode (the p-pair into foldn2, the n-pair half into foldp2 and half through leg 1's mirror), both folding nodes, the cascodes with their gds and their gates at AC ground as the bypass capacitors hold them, gatea and gaten as two nodes joined by the class-AB cell, the follower's pole at gatep, both output devices at the follower's output voltage, the MIM capacitor at the row's cap corner and CL 20 pF. The gain margin is read at the pm row's point. The transistor-level figures are the schematic in the benches of the sign-off configuration, at every corner, temperature and common mode of the specification.

| Row | Worst point | From the tables | Transistor level |
|---|---|---|---|
| iq | fs and sf, -40 °C | 12.09 µA, the sized currents | 10.88 µA at fs, 11.00 µA at sf |
| ugf | ss, 125 °C, cap high | 1.022 MHz at VCM 0.1 V | 1.065 MHz at VCM 0.1 V |
| pm | ff, -40 °C, cap low | 80.8° at VCM 0.1 V | 62.1° at VCM 1.7 V |
| gain_margin | ff, -40 °C, cap low | 14.4 dB at VCM 1.7 V | 10.01 dB at VCM 1.7 V |
| follower_error | inputs 0.1 and 1.7 V, 125 °C | 0.92 mV from the load at ff, 0.1 V, and an offset of at most 0.35 mV | 0.77 mV at fs |
| offset_sigma | VCM 0.1 V | 4.26 mV at ff, -40 °C | 7.04 mV at ff, -40 °C, 40 samples |

The sized iq is the sum of the currents that sizes.tcl gives the devices fed from vdd, with the 1 µA reference. On the schematic the quiescent current is greatest at ff, 125 °C, not at the worst point the architecture names, and it stays within its row there at 14.11 µA. The table's follower error is 8 µA times the closed loop's output resistance, 1/(go·L0), with the sinking or sourcing output device at 8 µA and 0.1 V across it and L0 the macromodel's DC loop gain there. The offset beside it is the follower's systematic offset at the same inputs, largest at fs with the input at 0.1 V. The table's offset_sigma is Pelgrom's law with AVT 5.9 mV·µm for pfet and 3.4 mV·µm for nfet, for the p-pair, the n sinks and the p sources referred to the input through their gm, the largest over the five corners and three temperatures.

| Figures | Run |
|---|---|
| from the tables | `tclsh blocks/rr_opamp/budget.tcl` |
| iq | `signoff sim signoff/rr_opamp.toml quiescent --corner tt,ss,ff,sf,fs --schematic --samples 0` |
| ugf, pm and gain_margin | `signoff sim signoff/rr_opamp.toml loop --corner tt,ss,ff,sf,fs --schematic --samples 0`, at every row's own common modes, 0.1 to 1.7 V in 0.1 V steps |
| follower_error | `signoff sim signoff/rr_opamp.toml follower --corner tt,ss,ff,sf,fs --schematic --samples 0` |
| the offset beside the table's follower error | `signoff sim signoff/rr_opamp.toml offset --corner tt,ss,ff,sf,fs --schematic --samples 0 --at vcm=0.1,1.7 --at temp=125` |
| offset_sigma | `signoff sim signoff/rr_opamp.toml offset --corner tt,ss,ff,sf,fs --schematic --samples 40 --at vcm=0.1,0.9,1.7` |

### The macromodel against the transistor level

Each cell is the macromodel's figure less the loop bench's on the schematic, at the same corner, temperature and common mode, and for the ugf its ratio. The macromodel's tt points come from `tclsh blocks/rr_opamp/budget.tcl --at=tt,-40,nom --at=tt,27,nom --at=tt,125,nom` and the others from `tclsh blocks/rr_opamp/budget.tcl`. The loop bench's come from the loop run in the table above.

| Corner, °C | VCM (V) | ugf | pm (°) | gain margin (dB) |
|---|---|---|---|---|
| tt, -40 | 0.9 | +32 % | +16.1 | +2.9 |
| tt, 27 | 0.9 | +12 % | +14.5 | +3.2 |
| tt, 125 | 0.9 | -2 % | +12.4 | +4.0 |
| ss, 125 | 0.1 | -4 % | +11.3 | +0.7 |
| ss, 125 | 0.9 | +1 % | +11.5 | +3.4 |
| ss, 125 | 1.7 | -7 % | +12.6 | +3.4 |
| ff, -40 | 0.1 | +9 % | +14.7 | +1.5 |
| ff, -40 | 0.9 | +23 % | +18.0 | +4.0 |
| ff, -40 | 1.7 | +8 % | +20.2 | +4.4 |

The macromodel's ugf lies within 9 % of the transistor level, except at VCM 0.9 V at tt, 27 °C and in the cold, where it reads 12 to 32 % high. Its phase margin and its gain margin read high at every point, so we take the macromodel for a first choice of currents and judge the margin rows on the loop bench alone. The tables hold no junction or gate-drain capacitance, and the macromodel has none.

## How the loop rows are read

The loop gain of the follower is swept from 10 Hz to at least ten times its highest 0 dB crossing with the phase unwrapped, ugf is its lowest 0 dB crossing and pm the least margin over every 0 dB crossing (betweenrails-sizer: architecture, section 6.3, "How the loop rows are read"). The gain margin is the least of -20·log10|L| at every -180° crossing up to 1 GHz, because a margin read over every 0 dB crossing still passes a follower that rings.

## What is still missed

Two binding rows of the specification miss on the schematic in the runs under Budget. Every other binding row holds at every point.

| Row | Limit | Worst on the schematic | Point | Points outside |
|---|---|---|---|---|
| gain_margin | at least 10 dB | 9.63 dB | sf, -40 °C, VCM 1.7 V | 4 of 255 |
| offset_sigma | at most 3 mV | 7.04 mV | ss, -40 °C, VCM 0.1 V | 45 of 45 |

The gain margin misses at sf, -40 °C only, with the common mode between 1.4 and 1.7 V, where the n-pair carries the input and the ugf is highest. On the loop bench at nominal capacitance we tried a larger follower and a second Miller capacitor from out to foldp2. Each either lowered the gain margin or raised it only at the cost of the ugf at fs, 125 °C, the gain there or the phase margin, so neither was kept. No netlist of either is committed, so we give no figure for them. Longer class-AB devices, the third change tried then, are run again on this sizing under "Changes tried on this sizing". The sign-off run of this sizing, `signoff run signoff/rr_opamp.toml`, gives the same least gain margin at the same point. It also misses the stretch rows gm_variation, noise_1k and slew, which gate nothing.

offset_sigma is out of reach with this folded stage at 1.8 V as sized. The n sinks and the p sources carry 2.19 and 2.60 µA against the input device's 0.435 µA, five and six times as much, at gm/ID 22 and 17 (sizes.tcl), in weak inversion so that each fits in its 0.1 V of headroom. Their gm is then about six times the p-pair's, and so is their mismatch referred to the input. Pelgrom's law gives the n sinks alone 2.96 mV at tt, 27 °C, VCM 0.1 V and 3.31 mV at ff, -40 °C, about the whole limit on their own (`tclsh blocks/rr_opamp/budget.tcl`). The sizings of the summing stage that we tried before this one were not kept, so their figures are not given here. Of the changes below, the n sinks at L 1 raise the offset at both common modes. The p sources at L 4 lower it by 0.4 mV and cost 0.6 dB of gain margin, which the gain_margin row cannot spare, so we keep L 2. None of them comes near the limit, and the row stays open until the summing stage changes.

### Changes tried on this sizing

Each variant is this sizing with one change. `tclsh doc/runs/rr_opamp_variant.tcl VARIANT` writes its netlist from the committed sources into build/runs/rr_opamp_VARIANT/, and `signoff sim signoff/rr_opamp.toml -D netlist=build/runs/rr_opamp_VARIANT BENCH` runs it on the sign-off's own benches. The loop bench runs as under Budget, with `loop --corner tt,ss,ff,sf,fs --schematic --samples 0`, and the offset bench with `offset --corner tt --schematic --samples 40 --at vcm=0.1,0.9 --at temp=27`. A variant that changes a setting of blocks/rr_opamp/currents.tcl is sized again by size.tcl. The variant resized changes nothing and writes the committed netlist again.

| Variant | Change | Least gain margin | Loop rows missed besides gain_margin | offset_sigma at tt, 27 °C, VCM 0.1 and 0.9 V |
|---|---|---|---|---|
| this sizing | none | as in the table above | none | 6.40 and 4.38 mV, from the offset_sigma run under Budget |
| nsink_l1 | the n sinks at L 1, 2 × 7.23 µm, in place of L 2, 2 × 11.17 µm | 9.94 dB, 1 of 255 points below 10 dB | none | 10.6 and 7.08 mV |
| psource_l4 | pbias_diode and every p device on its gate (ptail, the p sources, switch_source, ncas_source, vbn_source, vbp_source_b) at L 4 in place of 2 µm | 9.05 dB, 17 points below 10 dB | none | 5.99 and 4.01 mV |
| classab_l0.25 | the class-AB cell, the floating source, vbn_ref_upper and vbp_ref_upper at L 0.25 in place of 0.18 µm, at the same finger widths | 9.64 dB, 5 points below 10 dB | none, but at fs, 125 °C the least ugf falls from 1.035 to 1.006 MHz and the gain from 78.8 to 75.9 dB, against the loop run under Budget | not run |
| classab_l0.5 | the same devices at L 0.5 µm | 9.43 dB, 10 points below 10 dB | gain, ugf, pm, ugf_range and pm_range | not run |

The n sinks at L 1 come closest to the gain_margin row, but they miss offset_sigma by more than any other variant.

## Crossings

The crossings page, which the variant rr_opamp-crossings of the sign-off configuration makes (`make crossings`, run outside CI), holds each process at the resistor and capacitor end that its sign-off corner leaves out, with every row of the quiescent and loop benches at its own temperatures and common modes. signoff judged every row it ran there as met on the schematic, and the amplifier works at all six crossings. The least gain margin there is 10.20 dB, at tt with both ends low, −40 °C and VCM 1.7 V (`make crossings` on 2026-12-25).
