* DCO: current-fed pseudo-differential three-stage ring
.subckt dco vdd vss en vbp settle band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ inj inj_pd inj_rep out000 out060 out120 out180 out240 out300

* source gate
* The resistor and the source's own gate capacitance (about 200 pF) low-pass vbp at 4.7 to
* 6.6 kHz over corners, so the bias chain's noise and vbp's ripple reach the ring only below
* the frequency loop's bandwidth. No DC current flows in it.
XRgate gate vbp vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XMgateoff gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the DCO off while en is low

* start-up bypass
* vbp sits from 0.85 V (ss, -40 C, 1.71 V) to 1.5 V (ff, 125 C, 1.89 V), so both halves are lvt.
* The gate follows vbp within 0.1 mV once the bias has settled. When settle falls the
* switches' charge moves the gate -15 uV at ss, -40 C and +85 uV at ss, 125 C (0.06 % of the current).
XMsettlen settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsettlep settleb settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbypassn gate settle vbp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbypassp gate settleb vbp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

* current source
* The bias diode's unit, four times the former length at the same W/L. d ln I / d Vsd at fine 255
* is about 0.05 /V at tt and 0.08 /V at ss, 125 C, 1.71 V, but 0.22 /V at ss, -40 C, 1.71 V,
* where the ring needs 1.41 V.
* The count is set by the range and the fine step. Band 0 at fine 255 must reach 1.2 GHz at ff,
* -40 C, 1.71 V with high passives once drawn (the drawn ring ran at 0.68 of the schematic there),
* and 3 units must stay under 0.05 % of f where the ring is most current-limited (band 15, -40 C).
XMsource ring gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=5400
XCring ring vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20

* fine DAC
* Bit k is 3 x 2^k units, always on, and steers its current at the drain to the ring or to dump,
* so the gate's charge stays put and every step is 3 units. Switches are 0.5 um per 3 units;
* wider ones cut their drop but their node charge set the carry's phase step.
XMfine0n fineb0 fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfine0p fineb0 fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdac0 dac0 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=3
XMtoring0 ring fineb0 dac0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtodump0 dump fine0 dac0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMfine1n fineb1 fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfine1p fineb1 fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdac1 dac1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=6
XMtoring1 ring fineb1 dac1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtodump1 dump fine1 dac1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfine2n fineb2 fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfine2p fineb2 fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdac2 dac2 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=12
XMtoring2 ring fineb2 dac2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtodump2 dump fine2 dac2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfine3n fineb3 fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfine3p fineb3 fine3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdac3 dac3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=24
XMtoring3 ring fineb3 dac3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtodump3 dump fine3 dac3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfine4n fineb4 fine4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfine4p fineb4 fine4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdac4 dac4 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=48
XMtoring4 ring fineb4 dac4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtodump4 dump fine4 dac4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMfine5n fineb5 fine5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfine5p fineb5 fine5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMdac5 dac5 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=96
XMtoring5 ring fineb5 dac5 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMtodump5 dump fine5 dac5 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMfine6n fineb6 fine6 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfine6p fineb6 fine6 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMdac6 dac6 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=192
XMtoring6 ring fineb6 dac6 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMtodump6 dump fine6 dac6 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMfine7n fineb7 fine7 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMfine7p fineb7 fine7 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XMdac7 dac7 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=384
XMtoring7 ring fineb7 dac7 vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6
XMtodump7 dump fine7 dac7 vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6

* dump
* An lvt diode stack in its own well. At the carries (0.1 to 0.3 mA) it sits from 0.13 V below to 0.07 V above
* the ring, so a bit's drain node swings little when it moves; regular devices sat 0.3 V above.
XMdumpp dump_mid dump_mid dump dump sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMdumpn dump_mid dump_mid vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCdump dump vss sky130_fd_pr__cap_mim_m3_1 w=18 l=14

* stage 0
* Sized for 2.2 mA at ss, -40 C (ring node near 1.35 V, source in saturation at 1.71 V);
* it now draws 3.1 mA there at fine 255. l=0.15 because the top band needs the speed.
XMn0a out000 out120 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp0a out000 out120 ring vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMn0b out180 out300 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp0b out180 out300 ring vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* cross-coupled load, 0.3 of the inverter
XMln0a out000 out180 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMlp0a out000 out180 ring vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMln0b out180 out000 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMlp0b out180 out000 ring vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* stage 1
XMn1a out240 out000 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp1a out240 out000 ring vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMn1b out060 out180 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp1b out060 out180 ring vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* cross-coupled load
XMln1a out240 out060 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMlp1a out240 out060 ring vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMln1b out060 out240 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMlp1b out060 out240 ring vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* stage 2
XMn2a out120 out240 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp2a out120 out240 ring vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMn2b out300 out060 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp2b out300 out060 ring vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* cross-coupled load
XMln2a out120 out300 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMlp2a out120 out300 ring vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMln2b out300 out120 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMlp2b out300 out120 ring vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* band decoder
* Line k is high for band >= k. Each 2-bit half is decoded to 3 lines (high1-3 from band3-2,
* low1-3 from band1-0), and line 4i+j = high(i+1) or (high(i) and low(j)). Static, minimum size.
XMhigh1na high1b band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhigh1nb high1b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhigh1pa high1_stack band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhigh1pb high1b band2 high1_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhigh1n high1 high1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhigh1p high1 high1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhigh2bn high2b band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhigh2bp high2b band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhigh2n high2 high2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhigh2p high2 high2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhigh3na high3b band3 high3_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhigh3nb high3_stack band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhigh3pa high3b band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhigh3pb high3b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhigh3n high3 high3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhigh3p high3 high3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMlow1na low1b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlow1nb low1b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlow1pa low1_stack band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMlow1pb low1b band0 low1_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMlow1n low1 low1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlow1p low1 low1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMlow2bn low2b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlow2bp low2b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMlow2n low2 low2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlow2p low2 low2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMlow3na low3b band1 low3_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlow3nb low3_stack band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlow3pa low3b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlow3pb low3b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlow3n low3 low3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlow3p low3 low3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMline1na line1 high1b line1_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline1nb line1_stack low1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline1pa line1 high1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline1pb line1 low1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline5na line5 high1b line5_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline5nb line5 low1b line5_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline5nc line5_stack high2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline5pa line5_pstack high1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMline5pb line5 low1b line5_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMline5pc line5 high2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline9na line9 high2b line9_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline9nb line9 low1b line9_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline9nc line9_stack high3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline9pa line9_pstack high2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMline9pb line9 low1b line9_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMline9pc line9 high3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline13na line13 high3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline13nb line13 low1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline13pa line13_stack high3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMline13pb line13 low1b line13_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMline2na line2 high1b line2_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline2nb line2_stack low2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline2pa line2 high1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline2pb line2 low2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline6na line6 high1b line6_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline6nb line6 low2b line6_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline6nc line6_stack high2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline6pa line6_pstack high1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMline6pb line6 low2b line6_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMline6pc line6 high2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline10na line10 high2b line10_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline10nb line10 low2b line10_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline10nc line10_stack high3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline10pa line10_pstack high2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMline10pb line10 low2b line10_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMline10pc line10 high3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline14na line14 high3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline14nb line14 low2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline14pa line14_stack high3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMline14pb line14 low2b line14_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMline3na line3 high1b line3_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline3nb line3_stack low3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline3pa line3 high1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline3pb line3 low3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline7na line7 high1b line7_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline7nb line7 low3b line7_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline7nc line7_stack high2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline7pa line7_pstack high1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMline7pb line7 low3b line7_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMline7pc line7 high2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline11na line11 high2b line11_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline11nb line11 low3b line11_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline11nc line11_stack high3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline11pa line11_pstack high2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMline11pb line11 low3b line11_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMline11pc line11 high3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline15na line15 high3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline15nb line15 low3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMline15pa line15_stack high3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMline15pb line15 low3b line15_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bands
* Line k adds C(k) - C(k-1) to every node, with C(b) = 183 fF x 1.066^b. The former 1.052^b left
* the lowest band of the drawn ring at 0.811 GHz at ss, 125 C, 1.89 V with low passives, and the
* source now carries 20 % more. The drawn ring's wiring dilutes the steps, most in band 0, and
* the least overlap with it sits at 3.9 % (ff with high passives, 125 C). Switches are 0.08 um
* per fF, 0.42 um at least.
* line 1, 12.1 fF
XCband1_000 out000 band1_000 sky130_fd_pr__cap_mim_m3_1 w=2.32 l=2.32
XMband1_000 band1_000 line1 vss vss sky130_fd_pr__nfet_01v8 w=0.97 l=0.15 ad=0.2813 as=0.2813 pd=2.52 ps=2.52
XCband1_060 out060 band1_060 sky130_fd_pr__cap_mim_m3_1 w=2.32 l=2.32
XMband1_060 band1_060 line1 vss vss sky130_fd_pr__nfet_01v8 w=0.97 l=0.15 ad=0.2813 as=0.2813 pd=2.52 ps=2.52
XCband1_120 out120 band1_120 sky130_fd_pr__cap_mim_m3_1 w=2.32 l=2.32
XMband1_120 band1_120 line1 vss vss sky130_fd_pr__nfet_01v8 w=0.97 l=0.15 ad=0.2813 as=0.2813 pd=2.52 ps=2.52
XCband1_180 out180 band1_180 sky130_fd_pr__cap_mim_m3_1 w=2.32 l=2.32
XMband1_180 band1_180 line1 vss vss sky130_fd_pr__nfet_01v8 w=0.97 l=0.15 ad=0.2813 as=0.2813 pd=2.52 ps=2.52
XCband1_240 out240 band1_240 sky130_fd_pr__cap_mim_m3_1 w=2.32 l=2.32
XMband1_240 band1_240 line1 vss vss sky130_fd_pr__nfet_01v8 w=0.97 l=0.15 ad=0.2813 as=0.2813 pd=2.52 ps=2.52
XCband1_300 out300 band1_300 sky130_fd_pr__cap_mim_m3_1 w=2.32 l=2.32
XMband1_300 band1_300 line1 vss vss sky130_fd_pr__nfet_01v8 w=0.97 l=0.15 ad=0.2813 as=0.2813 pd=2.52 ps=2.52
* line 2, 12.9 fF
XCband2_000 out000 band2_000 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39
XMband2_000 band2_000 line2 vss vss sky130_fd_pr__nfet_01v8 w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
XCband2_060 out060 band2_060 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39
XMband2_060 band2_060 line2 vss vss sky130_fd_pr__nfet_01v8 w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
XCband2_120 out120 band2_120 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39
XMband2_120 band2_120 line2 vss vss sky130_fd_pr__nfet_01v8 w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
XCband2_180 out180 band2_180 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39
XMband2_180 band2_180 line2 vss vss sky130_fd_pr__nfet_01v8 w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
XCband2_240 out240 band2_240 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39
XMband2_240 band2_240 line2 vss vss sky130_fd_pr__nfet_01v8 w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
XCband2_300 out300 band2_300 sky130_fd_pr__cap_mim_m3_1 w=2.39 l=2.39
XMband2_300 band2_300 line2 vss vss sky130_fd_pr__nfet_01v8 w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
* line 3, 13.7 fF
XCband3_000 out000 band3_000 sky130_fd_pr__cap_mim_m3_1 w=2.48 l=2.48
XMband3_000 band3_000 line3 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XCband3_060 out060 band3_060 sky130_fd_pr__cap_mim_m3_1 w=2.48 l=2.48
XMband3_060 band3_060 line3 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XCband3_120 out120 band3_120 sky130_fd_pr__cap_mim_m3_1 w=2.48 l=2.48
XMband3_120 band3_120 line3 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XCband3_180 out180 band3_180 sky130_fd_pr__cap_mim_m3_1 w=2.48 l=2.48
XMband3_180 band3_180 line3 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XCband3_240 out240 band3_240 sky130_fd_pr__cap_mim_m3_1 w=2.48 l=2.48
XMband3_240 band3_240 line3 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
XCband3_300 out300 band3_300 sky130_fd_pr__cap_mim_m3_1 w=2.48 l=2.48
XMband3_300 band3_300 line3 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
* line 4, 14.6 fF
XCband4_000 out000 band4_000 sky130_fd_pr__cap_mim_m3_1 w=2.56 l=2.56
XMband4_000 band4_000 high1 vss vss sky130_fd_pr__nfet_01v8 w=1.17 l=0.15 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XCband4_060 out060 band4_060 sky130_fd_pr__cap_mim_m3_1 w=2.56 l=2.56
XMband4_060 band4_060 high1 vss vss sky130_fd_pr__nfet_01v8 w=1.17 l=0.15 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XCband4_120 out120 band4_120 sky130_fd_pr__cap_mim_m3_1 w=2.56 l=2.56
XMband4_120 band4_120 high1 vss vss sky130_fd_pr__nfet_01v8 w=1.17 l=0.15 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XCband4_180 out180 band4_180 sky130_fd_pr__cap_mim_m3_1 w=2.56 l=2.56
XMband4_180 band4_180 high1 vss vss sky130_fd_pr__nfet_01v8 w=1.17 l=0.15 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XCband4_240 out240 band4_240 sky130_fd_pr__cap_mim_m3_1 w=2.56 l=2.56
XMband4_240 band4_240 high1 vss vss sky130_fd_pr__nfet_01v8 w=1.17 l=0.15 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
XCband4_300 out300 band4_300 sky130_fd_pr__cap_mim_m3_1 w=2.56 l=2.56
XMband4_300 band4_300 high1 vss vss sky130_fd_pr__nfet_01v8 w=1.17 l=0.15 ad=0.3393 as=0.3393 pd=2.92 ps=2.92
* line 5, 15.6 fF
XCband5_000 out000 band5_000 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
XMband5_000 band5_000 line5 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XCband5_060 out060 band5_060 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
XMband5_060 band5_060 line5 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XCband5_120 out120 band5_120 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
XMband5_120 band5_120 line5 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XCband5_180 out180 band5_180 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
XMband5_180 band5_180 line5 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XCband5_240 out240 band5_240 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
XMband5_240 band5_240 line5 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XCband5_300 out300 band5_300 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
XMband5_300 band5_300 line5 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* line 6, 16.6 fF
XCband6_000 out000 band6_000 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
XMband6_000 band6_000 line6 vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XCband6_060 out060 band6_060 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
XMband6_060 band6_060 line6 vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XCband6_120 out120 band6_120 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
XMband6_120 band6_120 line6 vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XCband6_180 out180 band6_180 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
XMband6_180 band6_180 line6 vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XCband6_240 out240 band6_240 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
XMband6_240 band6_240 line6 vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XCband6_300 out300 band6_300 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
XMband6_300 band6_300 line6 vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
* line 7, 17.7 fF
XCband7_000 out000 band7_000 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
XMband7_000 band7_000 line7 vss vss sky130_fd_pr__nfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
XCband7_060 out060 band7_060 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
XMband7_060 band7_060 line7 vss vss sky130_fd_pr__nfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
XCband7_120 out120 band7_120 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
XMband7_120 band7_120 line7 vss vss sky130_fd_pr__nfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
XCband7_180 out180 band7_180 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
XMband7_180 band7_180 line7 vss vss sky130_fd_pr__nfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
XCband7_240 out240 band7_240 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
XMband7_240 band7_240 line7 vss vss sky130_fd_pr__nfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
XCband7_300 out300 band7_300 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
XMband7_300 band7_300 line7 vss vss sky130_fd_pr__nfet_01v8 w=1.42 l=0.15 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
* line 8, 18.9 fF
XCband8_000 out000 band8_000 sky130_fd_pr__cap_mim_m3_1 w=2.93 l=2.93
XMband8_000 band8_000 high2 vss vss sky130_fd_pr__nfet_01v8 w=1.51 l=0.15 ad=0.4379 as=0.4379 pd=3.6 ps=3.6
XCband8_060 out060 band8_060 sky130_fd_pr__cap_mim_m3_1 w=2.93 l=2.93
XMband8_060 band8_060 high2 vss vss sky130_fd_pr__nfet_01v8 w=1.51 l=0.15 ad=0.4379 as=0.4379 pd=3.6 ps=3.6
XCband8_120 out120 band8_120 sky130_fd_pr__cap_mim_m3_1 w=2.93 l=2.93
XMband8_120 band8_120 high2 vss vss sky130_fd_pr__nfet_01v8 w=1.51 l=0.15 ad=0.4379 as=0.4379 pd=3.6 ps=3.6
XCband8_180 out180 band8_180 sky130_fd_pr__cap_mim_m3_1 w=2.93 l=2.93
XMband8_180 band8_180 high2 vss vss sky130_fd_pr__nfet_01v8 w=1.51 l=0.15 ad=0.4379 as=0.4379 pd=3.6 ps=3.6
XCband8_240 out240 band8_240 sky130_fd_pr__cap_mim_m3_1 w=2.93 l=2.93
XMband8_240 band8_240 high2 vss vss sky130_fd_pr__nfet_01v8 w=1.51 l=0.15 ad=0.4379 as=0.4379 pd=3.6 ps=3.6
XCband8_300 out300 band8_300 sky130_fd_pr__cap_mim_m3_1 w=2.93 l=2.93
XMband8_300 band8_300 high2 vss vss sky130_fd_pr__nfet_01v8 w=1.51 l=0.15 ad=0.4379 as=0.4379 pd=3.6 ps=3.6
* line 9, 20.1 fF
XCband9_000 out000 band9_000 sky130_fd_pr__cap_mim_m3_1 w=3.03 l=3.03
XMband9_000 band9_000 line9 vss vss sky130_fd_pr__nfet_01v8 w=1.61 l=0.15 ad=0.4669 as=0.4669 pd=3.8 ps=3.8
XCband9_060 out060 band9_060 sky130_fd_pr__cap_mim_m3_1 w=3.03 l=3.03
XMband9_060 band9_060 line9 vss vss sky130_fd_pr__nfet_01v8 w=1.61 l=0.15 ad=0.4669 as=0.4669 pd=3.8 ps=3.8
XCband9_120 out120 band9_120 sky130_fd_pr__cap_mim_m3_1 w=3.03 l=3.03
XMband9_120 band9_120 line9 vss vss sky130_fd_pr__nfet_01v8 w=1.61 l=0.15 ad=0.4669 as=0.4669 pd=3.8 ps=3.8
XCband9_180 out180 band9_180 sky130_fd_pr__cap_mim_m3_1 w=3.03 l=3.03
XMband9_180 band9_180 line9 vss vss sky130_fd_pr__nfet_01v8 w=1.61 l=0.15 ad=0.4669 as=0.4669 pd=3.8 ps=3.8
XCband9_240 out240 band9_240 sky130_fd_pr__cap_mim_m3_1 w=3.03 l=3.03
XMband9_240 band9_240 line9 vss vss sky130_fd_pr__nfet_01v8 w=1.61 l=0.15 ad=0.4669 as=0.4669 pd=3.8 ps=3.8
XCband9_300 out300 band9_300 sky130_fd_pr__cap_mim_m3_1 w=3.03 l=3.03
XMband9_300 band9_300 line9 vss vss sky130_fd_pr__nfet_01v8 w=1.61 l=0.15 ad=0.4669 as=0.4669 pd=3.8 ps=3.8
* line 10, 21.5 fF
XCband10_000 out000 band10_000 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
XMband10_000 band10_000 line10 vss vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
XCband10_060 out060 band10_060 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
XMband10_060 band10_060 line10 vss vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
XCband10_120 out120 band10_120 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
XMband10_120 band10_120 line10 vss vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
XCband10_180 out180 band10_180 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
XMband10_180 band10_180 line10 vss vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
XCband10_240 out240 band10_240 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
XMband10_240 band10_240 line10 vss vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
XCband10_300 out300 band10_300 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
XMband10_300 band10_300 line10 vss vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.15 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
* line 11, 22.9 fF
XCband11_000 out000 band11_000 sky130_fd_pr__cap_mim_m3_1 w=3.23 l=3.23
XMband11_000 band11_000 line11 vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=0.15 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
XCband11_060 out060 band11_060 sky130_fd_pr__cap_mim_m3_1 w=3.23 l=3.23
XMband11_060 band11_060 line11 vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=0.15 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
XCband11_120 out120 band11_120 sky130_fd_pr__cap_mim_m3_1 w=3.23 l=3.23
XMband11_120 band11_120 line11 vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=0.15 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
XCband11_180 out180 band11_180 sky130_fd_pr__cap_mim_m3_1 w=3.23 l=3.23
XMband11_180 band11_180 line11 vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=0.15 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
XCband11_240 out240 band11_240 sky130_fd_pr__cap_mim_m3_1 w=3.23 l=3.23
XMband11_240 band11_240 line11 vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=0.15 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
XCband11_300 out300 band11_300 sky130_fd_pr__cap_mim_m3_1 w=3.23 l=3.23
XMband11_300 band11_300 line11 vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=0.15 ad=0.5307 as=0.5307 pd=4.24 ps=4.24
* line 12, 24.4 fF
XCband12_000 out000 band12_000 sky130_fd_pr__cap_mim_m3_1 w=3.34 l=3.34
XMband12_000 band12_000 high3 vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
XCband12_060 out060 band12_060 sky130_fd_pr__cap_mim_m3_1 w=3.34 l=3.34
XMband12_060 band12_060 high3 vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
XCband12_120 out120 band12_120 sky130_fd_pr__cap_mim_m3_1 w=3.34 l=3.34
XMband12_120 band12_120 high3 vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
XCband12_180 out180 band12_180 sky130_fd_pr__cap_mim_m3_1 w=3.34 l=3.34
XMband12_180 band12_180 high3 vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
XCband12_240 out240 band12_240 sky130_fd_pr__cap_mim_m3_1 w=3.34 l=3.34
XMband12_240 band12_240 high3 vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
XCband12_300 out300 band12_300 sky130_fd_pr__cap_mim_m3_1 w=3.34 l=3.34
XMband12_300 band12_300 high3 vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
* line 13, 26.0 fF
XCband13_000 out000 band13_000 sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46
XMband13_000 band13_000 line13 vss vss sky130_fd_pr__nfet_01v8 w=2.08 l=0.15 ad=0.6032 as=0.6032 pd=4.74 ps=4.74
XCband13_060 out060 band13_060 sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46
XMband13_060 band13_060 line13 vss vss sky130_fd_pr__nfet_01v8 w=2.08 l=0.15 ad=0.6032 as=0.6032 pd=4.74 ps=4.74
XCband13_120 out120 band13_120 sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46
XMband13_120 band13_120 line13 vss vss sky130_fd_pr__nfet_01v8 w=2.08 l=0.15 ad=0.6032 as=0.6032 pd=4.74 ps=4.74
XCband13_180 out180 band13_180 sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46
XMband13_180 band13_180 line13 vss vss sky130_fd_pr__nfet_01v8 w=2.08 l=0.15 ad=0.6032 as=0.6032 pd=4.74 ps=4.74
XCband13_240 out240 band13_240 sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46
XMband13_240 band13_240 line13 vss vss sky130_fd_pr__nfet_01v8 w=2.08 l=0.15 ad=0.6032 as=0.6032 pd=4.74 ps=4.74
XCband13_300 out300 band13_300 sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46
XMband13_300 band13_300 line13 vss vss sky130_fd_pr__nfet_01v8 w=2.08 l=0.15 ad=0.6032 as=0.6032 pd=4.74 ps=4.74
* line 14, 27.7 fF
XCband14_000 out000 band14_000 sky130_fd_pr__cap_mim_m3_1 w=3.57 l=3.57
XMband14_000 band14_000 line14 vss vss sky130_fd_pr__nfet_01v8 w=2.22 l=0.15 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
XCband14_060 out060 band14_060 sky130_fd_pr__cap_mim_m3_1 w=3.57 l=3.57
XMband14_060 band14_060 line14 vss vss sky130_fd_pr__nfet_01v8 w=2.22 l=0.15 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
XCband14_120 out120 band14_120 sky130_fd_pr__cap_mim_m3_1 w=3.57 l=3.57
XMband14_120 band14_120 line14 vss vss sky130_fd_pr__nfet_01v8 w=2.22 l=0.15 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
XCband14_180 out180 band14_180 sky130_fd_pr__cap_mim_m3_1 w=3.57 l=3.57
XMband14_180 band14_180 line14 vss vss sky130_fd_pr__nfet_01v8 w=2.22 l=0.15 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
XCband14_240 out240 band14_240 sky130_fd_pr__cap_mim_m3_1 w=3.57 l=3.57
XMband14_240 band14_240 line14 vss vss sky130_fd_pr__nfet_01v8 w=2.22 l=0.15 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
XCband14_300 out300 band14_300 sky130_fd_pr__cap_mim_m3_1 w=3.57 l=3.57
XMband14_300 band14_300 line14 vss vss sky130_fd_pr__nfet_01v8 w=2.22 l=0.15 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
* line 15, 29.6 fF
XCband15_000 out000 band15_000 sky130_fd_pr__cap_mim_m3_1 w=3.69 l=3.69
XMband15_000 band15_000 line15 vss vss sky130_fd_pr__nfet_01v8 w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3
XCband15_060 out060 band15_060 sky130_fd_pr__cap_mim_m3_1 w=3.69 l=3.69
XMband15_060 band15_060 line15 vss vss sky130_fd_pr__nfet_01v8 w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3
XCband15_120 out120 band15_120 sky130_fd_pr__cap_mim_m3_1 w=3.69 l=3.69
XMband15_120 band15_120 line15 vss vss sky130_fd_pr__nfet_01v8 w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3
XCband15_180 out180 band15_180 sky130_fd_pr__cap_mim_m3_1 w=3.69 l=3.69
XMband15_180 band15_180 line15 vss vss sky130_fd_pr__nfet_01v8 w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3
XCband15_240 out240 band15_240 sky130_fd_pr__cap_mim_m3_1 w=3.69 l=3.69
XMband15_240 band15_240 line15 vss vss sky130_fd_pr__nfet_01v8 w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3
XCband15_300 out300 band15_300 sky130_fd_pr__cap_mim_m3_1 w=3.69 l=3.69
XMband15_300 band15_300 line15 vss vss sky130_fd_pr__nfet_01v8 w=2.36 l=0.15 ad=0.6844 as=0.6844 pd=5.3 ps=5.3

* injection
* The pulse switches both inputs of stage 0 at once, out120 low and out300 high, so stage 0
* turns with its own drive and the ring restarts from the pulse. A switch on the stage-0
* outputs fought the stage and its cross-coupled load and stalled the whole ring.
XMinjinvn injb inj vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinjinvp injb inj vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pull-up gate follows inj within about 30 ps
XMinjdown120 out120 inj vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ beats stage 2's starved pull-up; corrects 0.7 of the ring's error a pulse
XMinjup300 out300 injb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ from vdd, so the ring supply gives no charge to the pulse
* off copies, so that out120 and out300 carry the same load
XMinjoff300 out300 vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMinjoff120 out120 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* gate-load copy for the replica pulse generator
XMrepinvn rep_b inj_rep vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrepinvp rep_b inj_rep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrepdown vss inj_rep vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrepup vdd rep_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* pull-downs make out000 rise at the pulse; dummies on the other phases
XMpull060 out060 inj_pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpull120 out120 inj_pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpull240 out240 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpull300 out300 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dco
