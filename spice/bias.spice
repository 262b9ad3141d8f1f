* Bias: threshold-difference beta multiplier with start-up
.subckt bias vdd vss en vbp vbn

* enable inverter
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* core
* The hvt diode sits 55 to 90 mV above the regular device, more at the slow corner, and the
* half-width device on the resistor turns that into a current up to 17 % higher at ss and 6 to
* 18 % lower at ff than at tt, falling 7 to 14 % from -40 to 125 C. The ring needs that shape,
* because its MIM capacitance and node swing are highest at ss and at -40 C.
XMcore1 gate gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XMcore2 drain gate source vdd sky130_fd_pr__pfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=4
* high_po for its small positive temperature coefficient, about 2.3 kohm in all
XRcore0 vdd source vss sky130_fd_pr__res_high_po_0p35 l=8
XRcore1 vdd source vss sky130_fd_pr__res_high_po_0p35 l=8
XRcore2 vdd source vss sky130_fd_pr__res_high_po_0p35 l=8
XRcore3 vdd source vss sky130_fd_pr__res_high_po_0p35 l=8
* l=2 lifts drain above the sense threshold at the 4 uA core current
XMmirror1 drain drain vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmirror2 gate drain vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DCO gate
* 288 units at 32 times the core current, 0.5 uA a unit at tt as in the DCO
* source, whose units are w=1.68 l=4 (the former w=0.42 l=1 at four times the
* length). The 144 uA leg keeps vbp's impedance low, so that vbp follows supply
* ripple at 5 MHz across the DCO's gate and its wiring.
* Through the core current vdd - vbp moves by 2 % of a supply step, so the sink's
* gate is filtered, 260 kohm and 1 pF, pole near 0.6 MHz.
XRfilter drain sink_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=35
XCfilter sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20
XMsink vbp sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XMdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.96 ps=3.96 m=288
cw_vbp vbp vss 20f
* vbp routed about 150 um to the DCO

* buffer bias
* 103 units give 50 uA at tt into a w=2 l=1 diode, 39 to 61 uA over corners
XMbuffer vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.96 ps=3.96 m=103
XMbufferdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_vbn vbn vss 15f
* vbn routed about 100 um to the output buffer

* start-up
* The bleeder lifts start while the core is off and the kick device then pulls the core gate
* down. Once drain passes a threshold the sense device holds start low.
XMbleed start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsense start drain vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkick gate start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* off state
XMoff1 gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoff2 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoff3 drain enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff4 vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff5 start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias
