* Digitally controlled delay line

.subckt dcdl vdd vss ref c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 refd refi

* input buffer
Xin1n refb ref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small: ref sees one light gate
Xin1p refb ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt, l 0.35 is its least length
Xin2n tap0 refb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as a delay cell, so tap0 has the taps' edge
Xin2p tap0 refb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as a delay cell

* coarse chain
* Every tap is one cell of two equal inverters, about 110 ps each at ss 125 C. The weak nfet
* sets both edges and the strong pfet keeps the rise fast, because the lvt nfet has the lowest
* supply sensitivity of the kit devices here.
Xc1an mid1 tap0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, l 0.27 sets 220 ps a cell at ss, 104 ps at ff
Xc1ap mid1 tap0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ lvt, 4x width: fast rise, little supply pull
Xc1bn tap1 mid1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1bp tap1 mid1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc2an mid2 tap1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2ap mid2 tap1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc2bn tap2 mid2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc2bp tap2 mid2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc3an mid3 tap2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3ap mid3 tap2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc3bn tap3 mid3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3bp tap3 mid3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc4an mid4 tap3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc4ap mid4 tap3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc4bn tap4 mid4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc4bp tap4 mid4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc5an mid5 tap4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc5ap mid5 tap4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc5bn tap5 mid5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc5bp tap5 mid5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc6an mid6 tap5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc6ap mid6 tap5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc6bn tap6 mid6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc6bp tap6 mid6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc7an mid7 tap6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc7ap mid7 tap6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc7bn tap7 mid7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc7bp tap7 mid7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc8an mid8 tap7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc8ap mid8 tap7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc8bn tap8 mid8 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc8bp tap8 mid8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc9an mid9 tap8 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc9ap mid9 tap8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc9bn tap9 mid9 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc9bp tap9 mid9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc10an mid10 tap9 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc10ap mid10 tap9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc10bn tap10 mid10 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc10bp tap10 mid10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc11an mid11 tap10 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc11ap mid11 tap10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc11bn tap11 mid11 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc11bp tap11 mid11 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc12an mid12 tap11 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc12ap mid12 tap11 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc12bn tap12 mid12 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc12bp tap12 mid12 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc13an mid13 tap12 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc13ap mid13 tap12 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc13bn tap13 mid13 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc13bp tap13 mid13 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc14an mid14 tap13 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc14ap mid14 tap13 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc14bn tap14 mid14 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc14bp tap14 mid14 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc15an mid15 tap14 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc15ap mid15 tap14 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc15bn tap15 mid15 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc15bp tap15 mid15 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc16an mid16 tap15 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc16ap mid16 tap15 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc16bn tap16 mid16 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc16bp tap16 mid16 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc17an mid17 tap16 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc17ap mid17 tap16 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc17bn tap17 mid17 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc17bp tap17 mid17 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc18an mid18 tap17 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc18ap mid18 tap17 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc18bn tap18 mid18 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc18bp tap18 mid18 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc19an mid19 tap18 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc19ap mid19 tap18 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc19bn tap19 mid19 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc19bp tap19 mid19 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc20an mid20 tap19 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc20ap mid20 tap19 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc20bn tap20 mid20 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc20bp tap20 mid20 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc21an mid21 tap20 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc21ap mid21 tap20 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc21bn tap21 mid21 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc21bp tap21 mid21 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc22an mid22 tap21 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc22ap mid22 tap21 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc22bn tap22 mid22 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc22bp tap22 mid22 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc23an mid23 tap22 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc23ap mid23 tap22 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc23bn tap23 mid23 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc23bp tap23 mid23 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc24an mid24 tap23 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc24ap mid24 tap23 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc24bn tap24 mid24 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc24bp tap24 mid24 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc25an mid25 tap24 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc25ap mid25 tap24 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc25bn tap25 mid25 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc25bp tap25 mid25 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc26an mid26 tap25 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc26ap mid26 tap25 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc26bn tap26 mid26 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc26bp tap26 mid26 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc27an mid27 tap26 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc27ap mid27 tap26 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc27bn tap27 mid27 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc27bp tap27 mid27 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc28an mid28 tap27 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc28ap mid28 tap27 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc28bn tap28 mid28 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc28bp tap28 mid28 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc29an mid29 tap28 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc29ap mid29 tap28 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc29bn tap29 mid29 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc29bp tap29 mid29 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc30an mid30 tap29 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc30ap mid30 tap29 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc30bn tap30 mid30 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc30bp tap30 mid30 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc31an mid31 tap30 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc31ap mid31 tap30 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xc31bn tap31 mid31 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc31bp tap31 mid31 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* tap31 sees the input of a next cell like every other tap
Xcendn endb tap31 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy cell input
Xcendp endb tap31 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ dummy cell input

* refi buffer
* Tap 18 leaves about as many codes below the optimal edge as above the fallback edge at the fast
* corner and N = 8, where the line is shortest.
Xri1n refib tap18 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size: light extra load on tap18
Xri1p refib tap18 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size: light extra load on tap18
Xri2n refi refib vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x: 10 fF of pulse-generator inputs plus wire
Xri2p refi refib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 3x: 10 fF of pulse-generator inputs plus wire

* select complements
Xsel0n c0b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, least size
Xsel0p c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, least size
Xsel1n c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel1p c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsel2n c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel2p c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsel3n c3b c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel3p c3b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsel4n c4b c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsel4p c4b c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap isolation
* Each tap drives the mux through its own inverter, so that the load on taps 0 to 18, and with it
* the refi delay, does not follow the code.
Xb0n tapb0 tap0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size: light tap load
Xb0p tapb0 tap0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ least size: light tap load
Xb1n tapb1 tap1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb1p tapb1 tap1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb2n tapb2 tap2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb2p tapb2 tap2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb3n tapb3 tap3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb3p tapb3 tap3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb4n tapb4 tap4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb4p tapb4 tap4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb5n tapb5 tap5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb5p tapb5 tap5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb6n tapb6 tap6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb6p tapb6 tap6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb7n tapb7 tap7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb7p tapb7 tap7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb8n tapb8 tap8 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb8p tapb8 tap8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb9n tapb9 tap9 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb9p tapb9 tap9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb10n tapb10 tap10 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb10p tapb10 tap10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb11n tapb11 tap11 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb11p tapb11 tap11 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb12n tapb12 tap12 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb12p tapb12 tap12 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb13n tapb13 tap13 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb13p tapb13 tap13 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb14n tapb14 tap14 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb14p tapb14 tap14 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb15n tapb15 tap15 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb15p tapb15 tap15 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb16n tapb16 tap16 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb16p tapb16 tap16 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb17n tapb17 tap17 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb17p tapb17 tap17 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb18n tapb18 tap18 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb18p tapb18 tap18 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb19n tapb19 tap19 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb19p tapb19 tap19 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb20n tapb20 tap20 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb20p tapb20 tap20 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb21n tapb21 tap21 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb21p tapb21 tap21 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb22n tapb22 tap22 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb22p tapb22 tap22 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb23n tapb23 tap23 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb23p tapb23 tap23 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb24n tapb24 tap24 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb24p tapb24 tap24 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb25n tapb25 tap25 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb25p tapb25 tap25 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb26n tapb26 tap26 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb26p tapb26 tap26 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb27n tapb27 tap27 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb27p tapb27 tap27 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb28n tapb28 tap28 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb28p tapb28 tap28 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb29n tapb29 tap29 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb29p tapb29 tap29 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb30n tapb30 tap30 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb30p tapb30 tap30 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb31n tapb31 tap31 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb31p tapb31 tap31 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* mux level 1
Xg1_0n tapb0 c0b l1_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size: 2 fF nodes
Xg1_0p tapb0 c0 l1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ least size: 2 fF nodes
Xg1_1n tapb1 c0 l1_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_1p tapb1 c0b l1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_2n tapb2 c0b l1_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_2p tapb2 c0 l1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_3n tapb3 c0 l1_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_3p tapb3 c0b l1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_4n tapb4 c0b l1_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_4p tapb4 c0 l1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_5n tapb5 c0 l1_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_5p tapb5 c0b l1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_6n tapb6 c0b l1_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_6p tapb6 c0 l1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_7n tapb7 c0 l1_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_7p tapb7 c0b l1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_8n tapb8 c0b l1_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_8p tapb8 c0 l1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_9n tapb9 c0 l1_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_9p tapb9 c0b l1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_10n tapb10 c0b l1_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_10p tapb10 c0 l1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_11n tapb11 c0 l1_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_11p tapb11 c0b l1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_12n tapb12 c0b l1_6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_12p tapb12 c0 l1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_13n tapb13 c0 l1_6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_13p tapb13 c0b l1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_14n tapb14 c0b l1_7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_14p tapb14 c0 l1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_15n tapb15 c0 l1_7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_15p tapb15 c0b l1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_16n tapb16 c0b l1_8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_16p tapb16 c0 l1_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_17n tapb17 c0 l1_8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_17p tapb17 c0b l1_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_18n tapb18 c0b l1_9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_18p tapb18 c0 l1_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_19n tapb19 c0 l1_9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_19p tapb19 c0b l1_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_20n tapb20 c0b l1_10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_20p tapb20 c0 l1_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_21n tapb21 c0 l1_10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_21p tapb21 c0b l1_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_22n tapb22 c0b l1_11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_22p tapb22 c0 l1_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_23n tapb23 c0 l1_11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_23p tapb23 c0b l1_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_24n tapb24 c0b l1_12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_24p tapb24 c0 l1_12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_25n tapb25 c0 l1_12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_25p tapb25 c0b l1_12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_26n tapb26 c0b l1_13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_26p tapb26 c0 l1_13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_27n tapb27 c0 l1_13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_27p tapb27 c0b l1_13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_28n tapb28 c0b l1_14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_28p tapb28 c0 l1_14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_29n tapb29 c0 l1_14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_29p tapb29 c0b l1_14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_30n tapb30 c0b l1_15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_30p tapb30 c0 l1_15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg1_31n tapb31 c0 l1_15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1_31p tapb31 c0b l1_15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* mux levels 2 and 3
Xg2_0n l1_0 c1b l2_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_0p l1_0 c1 l2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_1n l1_1 c1 l2_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_1p l1_1 c1b l2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_2n l1_2 c1b l2_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_2p l1_2 c1 l2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_3n l1_3 c1 l2_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_3p l1_3 c1b l2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_4n l1_4 c1b l2_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_4p l1_4 c1 l2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_5n l1_5 c1 l2_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_5p l1_5 c1b l2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_6n l1_6 c1b l2_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_6p l1_6 c1 l2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_7n l1_7 c1 l2_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_7p l1_7 c1b l2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_8n l1_8 c1b l2_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_8p l1_8 c1 l2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_9n l1_9 c1 l2_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_9p l1_9 c1b l2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_10n l1_10 c1b l2_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_10p l1_10 c1 l2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_11n l1_11 c1 l2_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_11p l1_11 c1b l2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_12n l1_12 c1b l2_6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_12p l1_12 c1 l2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_13n l1_13 c1 l2_6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_13p l1_13 c1b l2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_14n l1_14 c1b l2_7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_14p l1_14 c1 l2_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2_15n l1_15 c1 l2_7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2_15p l1_15 c1b l2_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg3_0n l2_0 c2b l3_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg3_0p l2_0 c2 l3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg3_1n l2_1 c2 l3_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg3_1p l2_1 c2b l3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg3_2n l2_2 c2b l3_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg3_2p l2_2 c2 l3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg3_3n l2_3 c2 l3_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg3_3p l2_3 c2b l3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg3_4n l2_4 c2b l3_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg3_4p l2_4 c2 l3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg3_5n l2_5 c2 l3_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg3_5p l2_5 c2b l3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg3_6n l2_6 c2b l3_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg3_6p l2_6 c2 l3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg3_7n l2_7 c2 l3_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg3_7p l2_7 c2b l3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* restore after three gates
Xs0n r3_0 l3_0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
Xs0p r3_0 l3_0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ least size
Xs1n r3_1 l3_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs1p r3_1 l3_1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xs2n r3_2 l3_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs2p r3_2 l3_2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xs3n r3_3 l3_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs3p r3_3 l3_3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* mux levels 4 and 5
Xg4_0n r3_0 c3b l4_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg4_0p r3_0 c3 l4_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg4_1n r3_1 c3 l4_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg4_1p r3_1 c3b l4_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg4_2n r3_2 c3b l4_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg4_2p r3_2 c3 l4_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg4_3n r3_3 c3 l4_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg4_3p r3_3 c3b l4_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg5_0n l4_0 c4b l5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg5_0p l4_0 c4 l5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg5_1n l4_1 c4 l5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg5_1p l4_1 c4b l5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fine code buffers
* The switch gates couple each edge back into their code line. A local driver scaled with the
* bit weight keeps that kick the same share of every bit, which keeps the MSB step monotonic.
Xfb0n fine0b f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
Xfb0p fine0b f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ least size
Xfd0n fine0 fine0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit a weight
Xfd0p fine0 fine0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one unit a weight
Xfb1n fine1b f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfb1p fine1b f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfd1n fine1 fine1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xfd1p fine1 fine1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
Xfb2n fine2b f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfb2p fine2b f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfd2n fine2 fine2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xfd2p fine2 fine2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4
Xfb3n fine3b f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfb3p fine3b f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfd3n fine3 fine3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
Xfd3p fine3 fine3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8
Xfb4n fine4b f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfb4p fine4b f4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfd4n fine4 fine4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
Xfd4p fine4 fine4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
Xfb5n fine5b f5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfb5p fine5b f5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfd5n fine5 fine5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
Xfd5p fine5 fine5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32

* fine stage
* The switched load is split over ya and yb, both rising with refd, where an nfet switch passes
* the low half of the swing. Each node carries the whole binary set at half the LSB.
Xf1n y1 l5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
Xf1p y1 l5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ least size
Xfan ya y1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ sets 2.3 ps a unit at ss 125 C
Xfap ya y1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ sets 2.3 ps a unit at ss 125 C
Xf3n y3 ya vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xf3p y3 ya vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfbn yb y3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xfbp yb y3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 ad=0.812 as=0.812 pd=6.18 ps=6.18
* Each unit is a least-size switch whose own channel and source diffusion are the load. Units are
* repeated with m, so that the perimeter scales with the weight as well.
Xswya0 ya fine0 xya0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit load
Xswya1 ya fine1 xya1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xswya2 ya fine2 xya2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xswya3 ya fine3 xya3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
Xswya4 ya fine4 xya4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
Xswya5 ya fine5 xya5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
Xswyb0 yb fine0 xyb0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xswyb1 yb fine1 xyb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
Xswyb2 yb fine2 xyb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
Xswyb3 yb fine3 xyb3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
Xswyb4 yb fine4 xyb4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
Xswyb5 yb fine5 xyb5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32

* output
Xo1n y5 yb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
Xo1p y5 yb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ least size
Xo2n refd y5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: 10 fF latch clock
Xo2p refd y5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x: 10 fF latch clock

* wire loads
* Cell-internal nets are abutted and carry none.
cw_tap0 tap0 vss 3f $ 20 um to the mux
cw_tap1 tap1 vss 3f
cw_tap2 tap2 vss 3f
cw_tap3 tap3 vss 3f
cw_tap4 tap4 vss 3f
cw_tap5 tap5 vss 3f
cw_tap6 tap6 vss 3f
cw_tap7 tap7 vss 3f
cw_tap8 tap8 vss 3f
cw_tap9 tap9 vss 3f
cw_tap10 tap10 vss 3f
cw_tap11 tap11 vss 3f
cw_tap12 tap12 vss 3f
cw_tap13 tap13 vss 3f
cw_tap14 tap14 vss 3f
cw_tap15 tap15 vss 3f
cw_tap16 tap16 vss 3f
cw_tap17 tap17 vss 3f
cw_tap18 tap18 vss 3f
cw_tap19 tap19 vss 3f
cw_tap20 tap20 vss 3f
cw_tap21 tap21 vss 3f
cw_tap22 tap22 vss 3f
cw_tap23 tap23 vss 3f
cw_tap24 tap24 vss 3f
cw_tap25 tap25 vss 3f
cw_tap26 tap26 vss 3f
cw_tap27 tap27 vss 3f
cw_tap28 tap28 vss 3f
cw_tap29 tap29 vss 3f
cw_tap30 tap30 vss 3f
cw_tap31 tap31 vss 3f
cw_l1_0 l1_0 vss 2f $ 13 um in the mux tree
cw_l1_1 l1_1 vss 2f
cw_l1_2 l1_2 vss 2f
cw_l1_3 l1_3 vss 2f
cw_l1_4 l1_4 vss 2f
cw_l1_5 l1_5 vss 2f
cw_l1_6 l1_6 vss 2f
cw_l1_7 l1_7 vss 2f
cw_l1_8 l1_8 vss 2f
cw_l1_9 l1_9 vss 2f
cw_l1_10 l1_10 vss 2f
cw_l1_11 l1_11 vss 2f
cw_l1_12 l1_12 vss 2f
cw_l1_13 l1_13 vss 2f
cw_l1_14 l1_14 vss 2f
cw_l1_15 l1_15 vss 2f
cw_l2_0 l2_0 vss 2f
cw_l2_1 l2_1 vss 2f
cw_l2_2 l2_2 vss 2f
cw_l2_3 l2_3 vss 2f
cw_l2_4 l2_4 vss 2f
cw_l2_5 l2_5 vss 2f
cw_l2_6 l2_6 vss 2f
cw_l2_7 l2_7 vss 2f
cw_l3_0 l3_0 vss 2f
cw_r3_0 r3_0 vss 2f
cw_l3_1 l3_1 vss 2f
cw_r3_1 r3_1 vss 2f
cw_l3_2 l3_2 vss 2f
cw_r3_2 r3_2 vss 2f
cw_l3_3 l3_3 vss 2f
cw_r3_3 r3_3 vss 2f
cw_l4_0 l4_0 vss 2f
cw_l4_1 l4_1 vss 2f
cw_l5 l5 vss 2f
cw_ya ya vss 2f $ 13 um across the switch row
cw_yb yb vss 2f
cw_refi refi vss 5f $ 33 um toward both pulse generators
cw_refd refd vss 3f $ 20 um toward the detector
.ends
