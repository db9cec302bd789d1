.subckt preamp vdd vss inp inn outp outn ibias

* bias mirror, units of w=40 l=1
XM1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 mult=2 m=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 common ibias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 mult=8 m=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 4 times the reference, under 100 uA in all at fast_hot
XM3 gate ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ level-shift current, 0.2 times the reference

* input pair
XM4 outn inp common common sky130_fd_pr__pfet_01v8 w=40 l=0.19 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ L 0.19 for gm/gds at fast_hot, w 40 for about 50 fF on each top plate with 90 mV left for the tail at 0.55 V and slow_cold
XM5 outp inn common common sky130_fd_pr__pfet_01v8 w=40 l=0.19 ad=11.6 as=11.6 pd=80.58 ps=80.58

* loads
* The load gates sit one level shift above the output common mode, so the outputs settle
* near 0.3 V at 125 C and the pair keeps 0.2 V or more across it down to 0.03 V at its input.
XM6 outp gate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7 outn gate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR1 outp mid vss sky130_fd_pr__res_high_po w=0.35 l=38 $ about 37 kohm, sets the gain with the pair
XR2 outn mid vss sky130_fd_pr__res_high_po w=0.35 l=38
XR3 mid gate vss sky130_fd_pr__res_high_po w=0.35 l=75 $ the shift follows the reference current, so it grows with temperature as the load vt falls
XC3 gate mid sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ bypasses the shift for fast common-mode steps

* neutralisation of the pair's gate-drain overlap, which the gain would multiply onto the top plates
* Each dummy is half a pair device with source and drain on the opposite output, so its two
* overlaps match the pair's one and follow it over process, which a mim capacitor would not.
* Its own well at vdd keeps it off down to 0.03 V at its gate.
XM8 outp inp outp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.19 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM9 outn inn outn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.19 ad=5.8 as=5.8 pd=40.58 ps=40.58

* noise-limiting load
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 $ 58 MHz at slow_cold
XC2 outn vss sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8

C1 outp vss 3f $ estimated wire load to the latch
C2 outn vss 3f $ estimated wire load to the latch
C3 common vss 8f $ estimated wire load of the tail node
C4 gate vss 2f $ estimated wire load of the load gates

.ends preamp
