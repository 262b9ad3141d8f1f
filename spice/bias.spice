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

* replica of the core's output branch (same device, resistor and NMOS diode, same
* voltages), outside the core's loop: the sink's filter and its start-up bypass hang
* on sd, and a 1.6 pF load on drain slowed the core to 2.5 to 3 us at ss, -40 C
XMrep sd gate rsource vdd sky130_fd_pr__pfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=4
XRrep0 vdd rsource vss sky130_fd_pr__res_high_po_0p35 l=8
XRrep1 vdd rsource vss sky130_fd_pr__res_high_po_0p35 l=8
XRrep2 vdd rsource vss sky130_fd_pr__res_high_po_0p35 l=8
XRrep3 vdd rsource vss sky130_fd_pr__res_high_po_0p35 l=8
XMsd sd sd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DCO gate
* 288 units at 32 times the core current, 0.5 uA a unit at tt as in the DCO
* source, whose units are w=1.68 l=4. The 144 uA leg keeps vbp's impedance low,
* so that vbp follows supply ripple at 5 MHz across the DCO's gate and its wiring.
* Through the core current vdd - vbp moves by 2.5 to 2.9 % of a supply step, so the
* sink's gate is filtered, 260 kohm and 1.3 pF (w=32: 0.96 % at 5 MHz, ss, -40 C,
* where w=25 gave 1.02 % with the bypass's junctions on sink_gate)
XRfilter sd sink_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=35
XCfilter sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=32 l=20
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

* start-up timer
* After en, done charges from 0 through about 480 kohm onto 1.8 pF; byp falls when done
* passes the inverter, 0.56 to 1.20 us after en with the supply up and 1.19 to 1.79 us
* from the start of a 1 us supply ramp. The l=4 pull-downs make byp fall and bypb rise
* over about 0.2 us, so that the bypass's channel charge leaves mostly through sd.
XMtp tr enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRt tr done vss sky130_fd_pr__res_xhigh_po_0p35 l=65
XCt done vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMip byp done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMin byp done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbypi bypb byp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbypj bypb byp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* filter bypass
* While byp is high the sink's gate sits on sd, so the sink follows the core at once.
* lvt, because sd is 0.91 V at ss, -40 C, 1.71 V; w=0.42 alone left sink_gate 2.5 mV
* short there at release. The PMOS half (w=1) carries the opposite channel charge:
* without it the release left sink_gate 0.5 mV low and 0.1 % took up to 2.2 us.
* An NMOS dummy did the same but tied sink_gate to vdd through its channel (1.11 %
* at 5 MHz, tt).
XMbyp sd byp sink_gate vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbypp sd bypb sink_gate vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp slew assist
* A current comparator between 18 diode units (1/16 of the diode) and two sink units
* (1/16 of the sink) on sd: while the diode carries less than the sink, cmp is low and
* boost pulls vbp down, about 0.5 mA at tt. The sink alone takes about 1.3 us to pull
* 224 pF down 0.86 V at ss, -40 C; with boost vbp arrives in 0.35 to 0.5 us. Boost is
* gated by bypb, so a comparator that mismatch leaves on cannot outlast the timer.
* A 3/4 threshold left a 25 % step for the diode's tail (0.27 us time constant at ff,
* 125 C), and 0.1 % then took 1.5 to 1.8 us.
XMcmpp cmp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.96 ps=3.96 m=18
XMcmpn cmp sd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMnor1 nor1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnor0 nor0 bypb nor1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnor2 boost cmp nor0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnor3 boost cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnor4 boost enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnor5 boost bypb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMassist vbp boost vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off state
XMoff1 gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoff2 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoff3 drain enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff4 vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff5 start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff6 sd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff7 done enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff8 cmp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias
