.subckt mixer vdd vss rxin vcmb topp topn clk_i clk_q arm sel_q chop recharge share sampled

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
XMNon0a on0 trackb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNon0b on0 chop vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPon0a on0 trackb xon0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPon0b xon0 chop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNonb0 on0b on0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ slow fall at the track start, so that the gate-discharge device does not kick x and g below vss as it turns off
XMPonb0 on0b on0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ drives four gate loads at the sampling edge
XMNdly0a on0x on0b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets the bottom plate just after the gate has fallen, before t - g exceeds vdd
XMPdly0a on0x on0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so that the bottom plate is released only once the gate is up
XCdly0 on0x vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1 m=1 $ sets the delays; long devices in its place overshot the rails by their channel charge
XMNdly0b on0bd on0x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPdly0b on0bd on0x vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* phase 1 drive
XMNon1a on1 trackb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNon1b on1 chopb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPon1a on1 trackb xon1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPon1b xon1 chopb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNonb1 on1b on1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ slow fall at the track start, so that the gate-discharge device does not kick x and g below vss as it turns off
XMPonb1 on1b on1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ drives four gate loads at the sampling edge
XMNdly1a on1x on1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets the bottom plate just after the gate has fallen, before t - g exceeds vdd
XMPdly1a on1x on1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so that the bottom plate is released only once the gate is up
XCdly1 on1x vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1 m=1 $ sets the delays; long devices in its place overshot the rails by their channel charge
XMNdly1b on1bd on1x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPdly1b on1bd on1x vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* rxin to topp, phase 0
XCrp t_rp b_rp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mult=1 m=1 $ boost, about six times the gate node and its keeper load
XMSrp topp g_rp rxin vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low vt halves the body-effect spread of ron; l 0.18 cuts hold leakage
XMTrp topp on0b rxin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps only near the top of the range at ff
XMIrp b_rp g_rp rxin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the boost bottom plate to the input
XMCrp t_rp g_rp vdd t_rp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ recharges the boost in hold; long, so it leaks little from the boosted node
XMGrp g_rp z_rp t_rp t_rp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ boosted node onto the switch gate; narrow, because z at vdd does not turn it off at the top of the input range and the boost then feeds the gate discharge
XMZPrp z_rp on0x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds z up through the track start until the pull-down takes over
XMZQrp z_rp on0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one stage ahead of the gate discharge, and wide, so that the boost is cut off before the gate falls
XMZNrp z_rp on0x b_rp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on the slow delay node, so that z falls only after the gate discharge has let go
XMZBrp z_rp g_rp b_rp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the pass gate at the input once boosted; long, so that the z pull-up wins at the sampling edge
XMDrp g_rp vdd x_rp x_rp sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cascode keeps vdd + vin off the pull-down, and is wider than it so that x does not fall far ahead of g; in its own p-well over deep n-well, tied to its source, so that its drain junction sees no more than vdd
XMErp x_rp on0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate discharge sets the sampling edge
XMHrp x_rp on0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds x at vdd while tracking, against the leakage and coupling from g that would lift it higher
XCxrp x_rp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1 m=1 $ absorbs the charge of the holding device as it turns off, and slows the fall of x at the sampling edge so that g can follow
XMBrp b_rp on0bd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds b near vss while the gate charges from the boost

* vcmb to topn, phase 0
XCcn t_cn b_cn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mult=1 m=1
XMScn topn g_cn vcmb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTcn topn on0b vcmb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIcn b_cn g_cn vcmb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCcn t_cn g_cn vdd t_cn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGcn g_cn z_cn t_cn t_cn sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZPcn z_cn on0x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZQcn z_cn on0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZNcn z_cn on0x b_cn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZBcn z_cn g_cn b_cn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDcn g_cn vdd x_cn x_cn sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMEcn x_cn on0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHcn x_cn on0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCxcn x_cn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1 m=1
XMBcn b_cn on0bd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rxin to topn, phase 1
XCrn t_rn b_rn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mult=1 m=1
XMSrn topn g_rn rxin vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTrn topn on1b rxin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIrn b_rn g_rn rxin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCrn t_rn g_rn vdd t_rn sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGrn g_rn z_rn t_rn t_rn sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZPrn z_rn on1x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZQrn z_rn on1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZNrn z_rn on1x b_rn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZBrn z_rn g_rn b_rn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDrn g_rn vdd x_rn x_rn sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMErn x_rn on1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHrn x_rn on1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCxrn x_rn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1 m=1
XMBrn b_rn on1bd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcmb to topp, phase 1
XCcp t_cp b_cp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mult=1 m=1
XMScp topp g_cp vcmb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTcp topp on1b vcmb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIcp b_cp g_cp vcmb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCcp t_cp g_cp vdd t_cp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGcp g_cp z_cp t_cp t_cp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZPcp z_cp on1x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZQcp z_cp on1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZNcp z_cp on1x b_cp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZBcp z_cp g_cp b_cp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDcp g_cp vdd x_cp x_cp sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMEcp x_cp on1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHcp x_cp on1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCxcp x_cp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1 m=1
XMBcp b_cp on1bd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimate, gate node to switch
Cwrp g_rp vss 5f
Cwcn g_cn vss 5f
Cwrn g_rn vss 5f
Cwcp g_cp vss 5f

* refresh events from the sequencer, passed only while tracking
* The gate follows sampled itself, so an event stops as the latch sets, whatever the sequencer's clock.
XMNtrc trackc trackb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPtrc trackc trackb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNrch recharge_b recharge trackb vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ source on trackb in place of a series device, whose floating node was kicked below vss
XMPrcha recharge_b recharge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPrchb recharge_b trackc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNrcht recharge_t recharge_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPrcht recharge_t recharge_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNshr share_b share trackb vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPshra share_b share vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPshrb share_b trackc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNshrt share_t share_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPshrt share_t share_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCshrt share_t vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=1 m=1 $ slows share_t, which overshot the rails into its light load at -40 C

* share pulse, about a nanosecond at the start of count 14
* The pulse is kept short against the keepers, so they take little charge from the boosted nodes.
XMNshd2 share_d2 share_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPshd2 share_d2 share_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCshd share_d2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=1 m=1 $ sets the pulse width; long devices in its place overshot the rails by their channel charge
XMNshd3 share_d3 share_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPshd3 share_d3 share_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNplsa pulse_b share_t xpls vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNplsb xpls share_d3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPplsa pulse_b share_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPplsb pulse_b share_d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNpls pulse pulse_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPpls pulse pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* spare boost drive, phase 0
XMNrun0a run0 on0bd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNrun0b run0 recharge_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPrun0a run0 recharge_t xrun0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPrun0b xrun0 on0bd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNrunb0 run0b run0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPrunb0 run0b run0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNrund0 run0d run0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPrund0 run0d run0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNrset0 run0bd run0d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bottom-plate reset rises late, and falls late so that it holds bs while the spare gate starts to charge
XMPrset0 run0bd run0d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNkick0 kick0 pulse on0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ source on on0b in place of a series device, whose floating node was kicked below vss
XMPkick0a kick0 pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPkick0b kick0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* spare boost drive, phase 1
XMNrun1a run1 on1bd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNrun1b run1 recharge_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPrun1a run1 recharge_t xrun1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPrun1b xrun1 on1bd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNrunb1 run1b run1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPrunb1 run1b run1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNrund1 run1d run1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPrund1 run1d run1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNrset1 run1bd run1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bottom-plate reset rises late, and falls late so that it holds bs while the spare gate starts to charge
XMPrset1 run1bd run1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNkick1 kick1 pulse on1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ source on on1b in place of a series device, whose floating node was kicked below vss
XMPkick1a kick1 pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPkick1b kick1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* spare boost of rp, a copy of the main bootstrap that is recharged while rp tracks
XCsrp ts_rp bs_rp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1 $ spare boost, its ratio a little above the main one so that sharing makes up the droop
XMCsrp ts_rp gs_rp vdd ts_rp sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ recharges the spare from vdd; long, to leak little
XMGsrp gs_rp zs_rp ts_rp ts_rp sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMIsrp bs_rp gs_rp rxin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZPsrp zs_rp run0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZNsrp zs_rp run0 bs_rp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ alone holds z at the bottom plate: a device gated by the spare gate, as in the main switch, fought the pull-up at recharge and pushed current into rxin and vcmb
XMDsrp gs_rp vdd xs_rp xs_rp sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEsrp xs_rp run0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHsrp xs_rp run0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XCxsrp xs_rp vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=1 m=1 $ absorbs the charge of the holding device as it turns off
XMBsrp bs_rp run0bd vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMXsrp ts_rp y_rp t_rp t_rp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ transfer gate, on while kicked; y stays within vdd below the boost
XMKsrp y_rp vdd t_rp t_rp sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper; gate at vdd, so it conducts only when the input could open the transfer gate
XCkrp kick0 y_rp sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=1 m=1 $ kicks the transfer gate down by about 0.8 vdd; larger kicks put more than vdd across it

* spare boost of cn, a copy of the main bootstrap that is recharged while cn tracks
XCscn ts_cn bs_cn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1
XMCscn ts_cn gs_cn vdd ts_cn sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGscn gs_cn zs_cn ts_cn ts_cn sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMIscn bs_cn gs_cn vcmb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZPscn zs_cn run0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZNscn zs_cn run0 bs_cn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDscn gs_cn vdd xs_cn xs_cn sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEscn xs_cn run0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHscn xs_cn run0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XCxscn xs_cn vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=1 m=1
XMBscn bs_cn run0bd vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMXscn ts_cn y_cn t_cn t_cn sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKscn y_cn vdd t_cn t_cn sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCkcn kick0 y_cn sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=1 m=1

* spare boost of rn, a copy of the main bootstrap that is recharged while rn tracks
XCsrn ts_rn bs_rn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1
XMCsrn ts_rn gs_rn vdd ts_rn sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGsrn gs_rn zs_rn ts_rn ts_rn sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMIsrn bs_rn gs_rn rxin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZPsrn zs_rn run1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZNsrn zs_rn run1 bs_rn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDsrn gs_rn vdd xs_rn xs_rn sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEsrn xs_rn run1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHsrn xs_rn run1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XCxsrn xs_rn vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=1 m=1
XMBsrn bs_rn run1bd vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMXsrn ts_rn y_rn t_rn t_rn sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKsrn y_rn vdd t_rn t_rn sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCkrn kick1 y_rn sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=1 m=1

* spare boost of cp, a copy of the main bootstrap that is recharged while cp tracks
XCscp ts_cp bs_cp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1
XMCscp ts_cp gs_cp vdd ts_cp sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGscp gs_cp zs_cp ts_cp ts_cp sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMIscp bs_cp gs_cp vcmb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZPscp zs_cp run1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZNscp zs_cp run1 bs_cp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDscp gs_cp vdd xs_cp xs_cp sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEscp xs_cp run1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHscp xs_cp run1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XCxscp xs_cp vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=1 m=1
XMBscp bs_cp run1bd vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMXscp ts_cp y_cp t_cp t_cp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKscp y_cp vdd t_cp t_cp sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCkcp kick1 y_cp sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 mult=1 m=1

.ends mixer
