* Agoria top level: block wiring and estimated wire loads
.subckt agoria vdd vss ref enable settle
+ band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5
+ width0 width1 en_short en_pd stretch sel n0 n1
+ clk_out div early refd fb inj repinj

* bias and oscillator
xbias vdd vss enable vbp vbn bias
xdco vdd vss enable vbp settle band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ inj inj_pd rep_inj out000 out060 out120 out180 out240 out300 dco

* reference path
xdcdl vdd vss ref c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 refd refi dcdl
xpg vdd vss refi width0 width1 vss en_short en_pd inj injb inj_pd pulsegen
xpgrep vdd vss refi width0 width1 stretch vdd vss rep_inj rep_injb rep_pd pulsegen

* output path and replica of it
xob vdd vss vbn out000 out180 clk_out fb outbuf
xobrep vdd vss vbn rep_inj rep_injb rep_out repinj outbuf
* same load as the PHY's 100 fF, so the replica's driver sees the main one's load
xcrep rep_out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* feedback
xdiv vdd vss enable fb n0 n1 div divider
xpd vdd vss refd fb repinj sel early bbpd

* wire loads
* 150 um, reference tap to both pulse generators
cw_refi refi vss 20f
* 100 um, delay line to detector
cw_refd refd vss 15f
* 80 um each, pulse generators to oscillator
cw_inj inj vss 10f
cw_inj_pd inj_pd vss 10f
cw_rep_inj rep_inj vss 10f
* 40 um, unused complement of the main pulse
cw_injb injb vss 5f
cw_rep_injb rep_injb vss 5f
* 20 um, unused pull-down drive of the replica
cw_rep_pd rep_pd vss 3f
* 100 um, buffer to divider and detector
cw_fb fb vss 15f
cw_repinj repinj vss 15f
* 60 um, divider to logic
cw_div div vss 8f
* 60 um, logic to the oscillator's filter bypass
cw_settle settle vss 8f
* 40 um, detector to logic
cw_early early vss 5f
.ends agoria
