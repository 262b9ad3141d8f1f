* Known answer: band 1 to 2 (0.25 fF) outweighs the carry (0.2 fF)
.subckt dco vdd vss en band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
Xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xfine0n fineb0 fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfine0p fineb0 fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xsteer0 ring fineb0 tail0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xdump0 dump fine0 tail0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xdac0 tail0 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.1 l=0.1 m=1
Xfine1n fineb1 fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfine1p fineb1 fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xsteer1 ring fineb1 tail1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xdump1 dump fine1 tail1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xdac1 tail1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.1 l=0.1 m=2
Xfine2n fineb2 fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfine2p fineb2 fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xsteer2 ring fineb2 tail2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xdump2 dump fine2 tail2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xdac2 tail2 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.1 l=0.1 m=4
Xfine3n fineb3 fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfine3p fineb3 fine3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xsteer3 ring fineb3 tail3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xdump3 dump fine3 tail3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xdac3 tail3 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.1 l=0.1 m=8
Xfine4n fineb4 fine4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfine4p fineb4 fine4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xsteer4 ring fineb4 tail4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xdump4 dump fine4 tail4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xdac4 tail4 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.1 l=0.1 m=16
Xfine5n fineb5 fine5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfine5p fineb5 fine5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xsteer5 ring fineb5 tail5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xdump5 dump fine5 tail5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xdac5 tail5 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.1 l=0.1 m=32
Xfine6n fineb6 fine6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfine6p fineb6 fine6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xsteer6 ring fineb6 tail6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xdump6 dump fine6 tail6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xdac6 tail6 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.1 l=0.1 m=64
Xfine7n fineb7 fine7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfine7p fineb7 fine7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xsteer7 ring fineb7 tail7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xdump7 dump fine7 tail7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xdac7 tail7 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.1 l=0.1 m=128
Xband0n bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xband0p bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xband1n bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xband1p bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xband2n bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xband2p bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xband3n bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xband3p bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xsource ring gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.1 l=0.1 m=745
Xdiode dump dump vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
Xfilter gate vdd sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Cw0 band1 gate 0.25f
Cw1 fine7 gate 0.2f
Cw2 gate vdd 50f
Cw3 gate ring 20f
Cw90 ring vss 12f
.ends dco
