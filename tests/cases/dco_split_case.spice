* Made-up DCO for the netlist tests: source gate behind a filter, drain-steered DAC with a dump node
.subckt dco vdd vss en vbp settle band0 fine0 inj out000 out180
* enable and settle drives
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMsetn settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMsetp settleb settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* filter and bypass
XRfilter gate vbp vdd sky130_fd_pr__res_xhigh_po_0p35 l=100
XMbypass gate settleb vbp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMoff gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCgate gate vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* source and one DAC unit
XMsource ring gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 m=300
XMunit0 unit0 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 m=3
XMinv0n fineb0 fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMinv0p fineb0 fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMsteer0 ring fineb0 unit0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMdump0 dump fine0 unit0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMdumpload dump dump vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
* one stage and a band line through a two-level decoder
XMn0 out000 out180 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15
XMp0 out000 out180 ring vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15
XMdecn lineb band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMdecp lineb band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMlinen line1 lineb stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMstackn stack en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMlinep line1 lineb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XCband out000 plate sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMband plate line1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMinj out180 inj vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
* wiring as an extraction gives it
C1 gate vdd 0.2f
C2 fineb0 vss 0.5f
C3 line1 gate 0.1f
C4 ring vss 1f
.ends dco
