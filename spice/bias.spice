* Bias: threshold-difference core and Vgs/R reference summed into the DCO's sink
.subckt bias vdd vss en vbp vbn

* enable inverter
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* core
* The hvt diode sits 55 to 90 mV above the regular device and about 10 mV of that lands on
* the 770 ohm resistor, so the core current rises 23 to 31 % at ss and falls 24 to 34 % at ff.
* That gain also applies to the pair's offset: 1 mV in series with XMcore2's gate moves the
* DCO source 2.5 % (tt). The devices are large for that reason, 0.056 and 0.077 mV sigma from
* the kit's matching constants, which keeps the pair's share of the ring current at 0.26 %
* sigma. Single wide instances, so that the kit's mismatch draw sees the whole area.
* The large gate node makes the loop slow: 2.8 to 3.8 us time constant, 13 to 19 us to 0.1 %
* after en.
XMcore1 gate gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=480 l=20 ad=139.2 as=139.2 pd=960.6 ps=960.6
XMcore2 drain gate source vdd sky130_fd_pr__pfet_01v8 w=290 l=20 ad=84.1 as=84.1 pd=580.6 ps=580.6
XRcore0 vdd source vss sky130_fd_pr__res_high_po_0p35 l=8
XRcore1 vdd source vss sky130_fd_pr__res_high_po_0p35 l=8
XRcore2 vdd source vss sky130_fd_pr__res_high_po_0p35 l=8
XRcore3 vdd source vss sky130_fd_pr__res_high_po_0p35 l=8
XRcore4 vdd source vss sky130_fd_pr__res_high_po_0p35 l=8
XRcore5 vdd source vss sky130_fd_pr__res_high_po_0p35 l=8
XRcore6 vdd source vss sky130_fd_pr__res_high_po_0p35 l=8
XRcore7 vdd source vss sky130_fd_pr__res_high_po_0p35 l=8
XRcore8 vdd source vss sky130_fd_pr__res_high_po_0p35 l=8
XRcore9 vdd source vss sky130_fd_pr__res_high_po_0p35 l=8
XRcore10 vdd source vss sky130_fd_pr__res_high_po_0p35 l=8
XRcore11 vdd source vss sky130_fd_pr__res_high_po_0p35 l=8
* Stacked pairs, effectively w=48 l=40. A ratio error here moves the core like an offset of
* the pair (1.2 %/mV at the upper device); the long stack keeps the headroom that the gate node
* needs, 0.36 V at ss, -40 C, 1.71 V.
XMmirror1a drain drain mirror1 vss sky130_fd_pr__nfet_01v8 w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMmirror1b mirror1 drain vss vss sky130_fd_pr__nfet_01v8 w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMmirror2a gate drain mirror2 vss sky130_fd_pr__nfet_01v8 w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMmirror2b mirror2 drain vss vss sky130_fd_pr__nfet_01v8 w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMcopy1 sum gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=340 l=20 ad=98.6 as=98.6 pd=680.6 ps=680.6

* Vgs/R reference
* The long-channel core current is nearly flat over temperature, where the ring needs it to
* fall about 16 % from -40 to 125 C. This reference falls 48 % (weak-inversion Vgs over an
* n-diffusion resistor with +1400 ppm/K) and barely moves with process, so its 40 % share of
* the sum sets the slope without the core's offset gain.
XMvgs refa refb vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 ad=116 as=116 pd=800.6 ps=800.6
XMfollow refc refa refb vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRvgs refb vss vss sky130_fd_pr__res_generic_nd w=1 l=540
* lvt for headroom at ss, -40 C, 1.71 V; l=16 for matching
XMrefp1 refc refc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMrefp2 refa refc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMcopy2 sum refc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20.5 l=16 ad=5.945 as=5.945 pd=41.58 ps=41.58

* sum and DCO gate
* 9.4 uA from the core and 6.4 uA from the reference at tt, times 9 in the sink. The 288 units
* match the DCO source's w=1.68 l=4 unit, 0.5 uA a unit at tt.
* Through the core current vdd - vbp moves by 2 % of a supply step, so the sink's gate is
* filtered by 20 kohm into its own 15 pF, pole near 0.5 MHz.
XMsum sum sum vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRfilter sum sink_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5
XMsink vbp sink_gate vss vss sky130_fd_pr__nfet_01v8 w=144 l=16 ad=41.76 as=41.76 pd=288.6 ps=288.6
XMdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.96 ps=3.96 m=288
cw_vbp vbp vss 20f
* vbp routed about 150 um to the DCO

* buffer bias
* 103 units give 50 uA at tt into a w=2 l=1 diode, 39 to 66 uA over corners
XMbuffer vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.96 ps=3.96 m=103
XMbufferdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_vbn vbn vss 15f
* vbn routed about 100 um to the output buffer

* start-up
* The bleeder lifts start while either loop is off, and the kick devices pull the core gate
* and the reference's mirror down. start falls only once both the core's drain and the
* reference's refa are up, because a released core alone overshoots while the reference lags.
XMbleed start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsense start drain sense vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsense2 sense refa vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMkick gate start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long, so that it cannot starve the follower
XMkick2 refc start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off state
XMoff1 gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoff2 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoff3 drain enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff4 vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff5 start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff6 refc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoff7 sum enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias
