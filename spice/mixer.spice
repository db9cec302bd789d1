.include bootswitch.spice

.subckt mixer vdd vss rxin vcmb topp topn clk_i clk_q arm sel_q chop sampled

* sampling clock select
XMNselqinv sel_qb sel_q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPselqinv sel_qb sel_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMNselia pick_i clk_i xseli vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same gate for i and q keeps their delays equal
XMNselib xseli sel_qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPselia pick_i clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPselib pick_i sel_qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNselqa pick_q clk_q xselq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNselqb xselq sel_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPselqa pick_q clk_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPselqb pick_q sel_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNpicka sample_clk pick_i xpick vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNpickb xpick pick_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPpicka sample_clk pick_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPpickb sample_clk pick_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sample latch, set by the selected rising edge, cleared while arm is low
XMNsclk sample_clkb sample_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPsclk sample_clkb sample_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCsclk sample_clkb vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=1 m=1 $ slows sample_clkb, whose fast edges kicked it over vdd
XMNmsta xmst arm vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ at the rail, so the clock never kicks a floating stack node below vss
XMNmstb master_b sample_clkb xmst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow, so the clock couples little into master_b while arm is low
XMNmstc master_b master xmst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPmsta master_b arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPmstb ymst sample_clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPmstc master_b master ymst vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ at the output, so that master rising at every arm finds ymst low
XMNmst master master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPmst master master_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ holds master against the rise of xmst and master_b when arm falls
XCmst master vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1 m=1 $ takes the channel charge of the inverter above, which kicked master 0.09 V past either rail at the arm edges
XMNslva latch_b arm xslv vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the latch on the edge, in the sampling path
XMNslvb xslv sample_clk wslv vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNslvc wslv master vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNslvd xslv trackb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trackb follows sampled while arm is high and ties xslv to vss while arm is low
XMPslva latch_b arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPslvb yslv sample_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPslvc yslv master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPslvd latch_b sampled yslv vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNsmp sampled latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives the sequencer input, and is the latch's own feedback
XMPsmp sampled latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* track = arm & !sampled
XMNtrka trackb arm xtrk vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNtrkb xtrk latch_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPtrka trackb arm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPtrkb trackb latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNchop chopb chop vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPchop chopb chop vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* phase 0 drive
XMNon0a on0 trackb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ wide, so that on0 is pulled down before the rise of trackb kicks it over vdd
XMNon0b on0 chop vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPon0a on0 trackb xon0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, since its channel charge at the sampling edge lifted on0 to vdd + 0.1 V at w 2
XMPon0b xon0 chop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNonb0 on0b on0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ slow fall at the track start, so that the gate-discharge device does not kick x and g below vss as it turns off
XMPonb0 on0b on0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ drives four gate loads at the sampling edge
XMNdly0a on0x on0b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets the bottom plate just after the gate has fallen, before t - g exceeds vdd
XMPdly0a on0x on0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, so that the bottom plate is released only once the gate is up; at l 0.15 b dipped to -0.12 V at ss, -40 C with passives low
XCdly0 on0x vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1 m=1 $ sets the delays; long devices in its place overshot the rails by their channel charge
XMNdly0b on0bd on0x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPdly0b on0bd on0x vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* phase 1 drive
XMNon1a on1 trackb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ wide, so that on1 is pulled down before the rise of trackb kicks it over vdd
XMNon1b on1 chopb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPon1a on1 trackb xon1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, since its channel charge at the sampling edge lifted on1 to vdd + 0.1 V at w 2
XMPon1b xon1 chopb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNonb1 on1b on1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ slow fall at the track start, so that the gate-discharge device does not kick x and g below vss as it turns off
XMPonb1 on1b on1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ drives four gate loads at the sampling edge
XMNdly1a on1x on1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets the bottom plate just after the gate has fallen, before t - g exceeds vdd
XMPdly1a on1x on1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, so that the bottom plate is released only once the gate is up; at l 0.15 b dipped to -0.12 V at ss, -40 C with passives low
XCdly1 on1x vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1 m=1 $ sets the delays; long devices in its place overshot the rails by their channel charge
XMNdly1b on1bd on1x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPdly1b on1bd on1x vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* switches, one cell placed four times so that all of them inject alike
xrp vdd vss rxin topp on0 on0b on0x on0bd bootswitch
xcn vdd vss vcmb topn on0 on0b on0x on0bd bootswitch
xrn vdd vss rxin topn on1 on1b on1x on1bd bootswitch
xcp vdd vss vcmb topp on1 on1b on1x on1bd bootswitch

.ends mixer
