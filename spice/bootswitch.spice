.subckt bootswitch vdd vss in out on onb onx onbd

* pass device and helper
XMS out g in vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low vt halves the body-effect spread of ron; l 0.18 cuts hold leakage
XMT out onb in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps only near the top of the range at ff

* boost capacitor, its recharge and the bottom plate
XC t b sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mult=1 m=1 $ boost, about six times the gate node and its keeper load
XMC t g vdd t sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ recharges the boost in hold; long, so it leaks little from the boosted node
XMI b g in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the boost bottom plate to the input
XMB b onbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds b near vss while the gate charges from the boost

* boosted node onto the gate
XMG g z t t sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow, because z at vdd does not turn it off at the top of the input range and the boost then feeds the gate discharge
XMZP z onx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds z up through the track start until the pull-down takes over
XMZQ z on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one stage ahead of the gate discharge, and wide, so that the boost is cut off before the gate falls
XMZN z onx b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on the slow delay node, so that z falls only after the gate discharge has let go
XMZB z g b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: holds z at the bottom plate once boosted; long, so that the z pull-up wins at the sampling edge

* gate pull-down
XMD g vdd x x sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ cascode keeps vdd + vin off the pull-down, and is wider than it so that x does not fall far ahead of g (at w 3 g - x reached vdd + 0.09 V at ss and -40 C); in its own p-well over deep n-well, tied to its source, so that its drain junction sees no more than vdd
XME x onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate discharge sets the sampling edge
XMH x onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds x at vdd while tracking, against the leakage and coupling from g that would lift it higher
XCx x vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1 m=1 $ absorbs the charge of the holding device as it turns off, and slows the fall of x at the sampling edge so that g can follow

* wire load estimate, gate node to the pass device
Cwg g vss 5f

.ends bootswitch
