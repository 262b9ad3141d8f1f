* Bias: threshold-difference beta multiplier with start-up
.subckt bias vdd vss en vbp vbn

* enable inverter
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* core
* The hvt diode sits 55 to 90 mV above the regular device, more at the slow corner, and the
* narrower device on the resistor turns that into the current's process shape. The small lvt
* device beside it takes a larger share of its branch at the fast corner, so the shape is only
* +4 and +5 % at ss and -4 and -5 % at ff against tt (locked corners, -40 and 125 C). Without it
* the current rose 14 % at ss and 23 to 25 % at ss with low passives, where the MIM bands are
* smallest, and band 15 ran above 0.8 GHz there. The current falls 16.6 % from -40 to 125 C.
* The pair sets the current's offset (1.8 %/mV on core1, 1.0 %/mV on core2 and 0.03 %/mV on
* the lvt device, operating point at tt), so the pair is wide at a modest current density.
* A longer pair (l=4, same W/L) lost the shape (+23/+27 % at ss) and half the current.
XMcore1 gate gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
XMcore2 drain gate source vdd sky130_fd_pr__pfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=16
XMcore2b drain gate source vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* high_po for its small positive temperature coefficient, about 1 kohm in all; l=18 sets the
* DCO source 5.7 % below l=8.4 to centre the band ladder on the crossings (vbp 1.139 V at tt)
XRcore0 vdd source vss sky130_fd_pr__res_high_po_0p35 l=18
XRcore1 vdd source vss sky130_fd_pr__res_high_po_0p35 l=18
XRcore2 vdd source vss sky130_fd_pr__res_high_po_0p35 l=18
XRcore3 vdd source vss sky130_fd_pr__res_high_po_0p35 l=18
XRcore4 vdd source vss sky130_fd_pr__res_high_po_0p35 l=18
XRcore5 vdd source vss sky130_fd_pr__res_high_po_0p35 l=18
XRcore6 vdd source vss sky130_fd_pr__res_high_po_0p35 l=18
XRcore7 vdd source vss sky130_fd_pr__res_high_po_0p35 l=18
XRcore8 vdd source vss sky130_fd_pr__res_high_po_0p35 l=18
XRcore9 vdd source vss sky130_fd_pr__res_high_po_0p35 l=18
XRcore10 vdd source vss sky130_fd_pr__res_high_po_0p35 l=18
XRcore11 vdd source vss sky130_fd_pr__res_high_po_0p35 l=18
XRcore12 vdd source vss sky130_fd_pr__res_high_po_0p35 l=18
XRcore13 vdd source vss sky130_fd_pr__res_high_po_0p35 l=18
XRcore14 vdd source vss sky130_fd_pr__res_high_po_0p35 l=18
XRcore15 vdd source vss sky130_fd_pr__res_high_po_0p35 l=18
* l=4 w=16: 0.42 mV sigma, 0.6 % of the source current each (1.5 %/mV); w=1 l=2 gave 3.0 %.
* l=8 w=32 moved the ff, -40 C point 3 points, w=16 l=8 made the slope 1.8 points steeper.
XMmirror1 drain drain vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMmirror2 gate drain vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* replica of the core's output branch (same device, resistor and the sink's own NMOS unit),
* outside the core's loop: the sink's filter and its start-up bypass hang on sd, where a
* 1.6 pF load on drain slowed the core to 2.5 to 3 us at ss, -40 C. sd is four sink
* units, since a w=8 diode set the sink 11 % low (narrow-width threshold shift). The lvt
* device and the resistor copy the core's.
XMrep sd gate rsource vdd sky130_fd_pr__pfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=16
XMrepb sd gate rsource vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRrep0 vdd rsource vss sky130_fd_pr__res_high_po_0p35 l=18
XRrep1 vdd rsource vss sky130_fd_pr__res_high_po_0p35 l=18
XRrep2 vdd rsource vss sky130_fd_pr__res_high_po_0p35 l=18
XRrep3 vdd rsource vss sky130_fd_pr__res_high_po_0p35 l=18
XRrep4 vdd rsource vss sky130_fd_pr__res_high_po_0p35 l=18
XRrep5 vdd rsource vss sky130_fd_pr__res_high_po_0p35 l=18
XRrep6 vdd rsource vss sky130_fd_pr__res_high_po_0p35 l=18
XRrep7 vdd rsource vss sky130_fd_pr__res_high_po_0p35 l=18
XRrep8 vdd rsource vss sky130_fd_pr__res_high_po_0p35 l=18
XRrep9 vdd rsource vss sky130_fd_pr__res_high_po_0p35 l=18
XRrep10 vdd rsource vss sky130_fd_pr__res_high_po_0p35 l=18
XRrep11 vdd rsource vss sky130_fd_pr__res_high_po_0p35 l=18
XRrep12 vdd rsource vss sky130_fd_pr__res_high_po_0p35 l=18
XRrep13 vdd rsource vss sky130_fd_pr__res_high_po_0p35 l=18
XRrep14 vdd rsource vss sky130_fd_pr__res_high_po_0p35 l=18
XRrep15 vdd rsource vss sky130_fd_pr__res_high_po_0p35 l=18
XMsd sd sd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4

* DCO gate
* 288 units at 32 times the core current, 0.5 uA a unit at tt as in the DCO
* source, whose units are w=1.68 l=4. The 144 uA leg keeps vbp's impedance low,
* so that vbp follows supply ripple at 5 MHz across the DCO's gate and its wiring.
* Through the core current vdd - vbp moves by 1.7 to 1.8 % of a supply step, so the
* sink's gate is filtered: 140 kohm into the sink's own gate (256 um2, w=2 l=4 units, 0.15 %
* of sigma) and 1.3 pF, pole near 0.4 MHz.
XRfilter sd sink_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=19
XCfilter sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=32 l=20
XMsink vbp sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32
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
* passes the inverter, 0.56 to 1.20 us after en with the supply up and 1.19 to 1.80 us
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
* lvt, because sd is up to 0.91 V at ss, -40 C, 1.71 V; w=0.42 alone left sink_gate
* 2.5 mV short there at release. The PMOS half (w=1) carries the opposite channel charge:
* without it the release left sink_gate 0.5 mV low and 0.1 % took up to 2.2 us.
* An NMOS dummy did the same but tied sink_gate to vdd through its channel (1.11 %
* at 5 MHz, tt).
XMbyp sd byp sink_gate vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbypp sd bypb sink_gate vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp slew assist
* The sink alone takes about 1.3 us to pull 224 pF down 0.86 V at ss, -40 C. A current
* comparator between 10 diode units and one sink unit on sd (1/29 and 1/32) holds cmp low
* while the diode carries less than about 0.9 of the sink, and boost (w=2 l=0.5) then pulls
* vbp down. Boost ends 0.2 to 0.44 us after en, 1 to 9 % past the final current, which the
* diode takes back. It is gated by bypb, so a comparator that mismatch leaves on cannot
* outlast the timer. A 3/4 threshold left a 25 % step for the diode's tail (0.27 us time
* constant at ff, 125 C), and 0.1 % then took 1.5 to 1.8 us; 18 and two units overshot
* 7.7 % at ss, 125 C; gating a two-unit comparator off after start-up saved 9 uA but
* moved sd by 1 mV at the bypass's release.
XMcmpp cmp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.96 ps=3.96 m=10
XMcmpn cmp sd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
