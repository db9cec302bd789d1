# Design notes

Failures met while building the first cut, each with its cause and fix.

## Current reference

- A start-up injector from the PMOS gate node into the NMOS diode node held the core at 0.3 uA at slow_cold. The injector now feeds the diode node from vdd.
- A 20 um start-up pull-up is outside the model's length range and stopped ngspice at ss with a fatal Pclm error. It is now two 8 um devices in series.
- A 1 um wide start-up pull-down lost to the pull-up, so the start-up branch never turned off. It is now a full copy of the core diode (8 um).
- The output current spreads from 7.1 uA (slow_cold) to 15.5 uA (fast_hot) against a 10 uA target, and the reference draws 39.6 uA at fast_hot against a 30 uA target. A beta multiplier's current follows absolute temperature over resistance, and the corners pair cold with high resistance and hot with low resistance. A current that falls with temperature would need headroom that 1.62 V at -40 C does not leave, so this stays open and both consumers are checked at the extremes.

## Common-mode buffer

- Long input-pair cascodes (L 0.5 um) with their gates at vss pushed the pair into triode and gave 47 dB at fast_hot. L 0.3 um and W 16 um fixed it.
- Cascode gate biases made from a current and a resistor rose with temperature, the wrong way. They were dropped in favour of cascodes with their gates at vss.
- PMOS chopper switches at the pair's drains dropped 55 mV at fast_hot. The swap moved to the mirror side, where no DC current flows, and uses nfet_01v8_lvt because its sources sit near 0.7 V.
- A mirror left outside the chopper needed about 170 um2 per device for 0.3 mV of offset, which put its pole at 10 to 20 MHz. Each mirror device now stays with its half of the pair, so the mirror mismatch is chopped too.
- A second stage at another current density than the mirror gave 0.3 to 0.9 mV of systematic offset. Matching L (1 um) and density removed it.
- A plain second stage gave 68 dB at fast_hot. It is cascoded, and the cascode bias diode was shortened from L 8 um to 6 um so that the cascode stays saturated at fast_hot.
- A fixed PMOS load slewed too slowly after a downward 0.45 V kick, leaving 0.36 mV of error after 100 ns. Its gate is now AC-coupled to the first-stage output (1 pF and 186 kohm), which brings the error to 0.06 mV.
- A 4.9 kohm nulling resistor suited the tracking load but made the hold-only loop unstable (-2 deg). It is 1.6 kohm.

## Comparator

- At L 0.15 um the preamplifier pair has a gm/gds of only about 5 at fast_hot, so no load without positive feedback reached a gain of 5 (2.3 to 4.1 were measured). The pair is L 0.17 um (gm/gds about 10), which costs about 20 mV of tail headroom at slow_cold.
- Resistor loads capped the gain near 2.3 at fast_hot and spread gm times R by a factor of 2.1 over the corners. The loads are NMOS diodes with a cross-coupled pair at 0.92 of their width, so the gain is a device ratio (5.6 to 9.2).
- A NAND SR latch placed directly on the StrongARM nodes loaded them unequally by its stored state, so the last decision won for a 2 mV latch input. Two inverters on each side isolate it.
- With low-Vt loads the preamplifier output sat at 0.60 V at slow_cold and 0.50 V when its tail starved, where the latch needed 17 ns or never resolved 2 mV. Regular nfet_01v8 loads raise it to 0.70 V.
- The load devices make about 70 % of the output noise power, so the noise is set by the output capacitance. 30 fF MIM capacitors were added on each output and the tail raised from 60 to 70 uA to keep 51 MHz of bandwidth at ss and 125 C.
- A transient with a 20 ps step and the 62.5 ns clock stopped with 'timestep too small' at a clock edge. A 10 ps step with a 100 ps maximum step runs cleanly.
- At 125 C and an input common mode under about 0.15 V (ff) or 0.1 V (tt) the preamplifier pair enters triode. At 0.05 V its gain falls to 1.3 (ff) or 2.6 (tt) and its input noise rises to 0.51 or 0.34 mV against the 0.25 mV target. The latch needed its inputs at 0.65 V or more at slow_cold, which left no room to lower the preamplifier output level. The redrawn preamplifier and PMOS-input latch below close this case.
- At slow_cold with an input common mode of 0.65 V or more the tail is cut off and the preamplifier bandwidth falls to about 7 MHz, so a 0.25 mV input right after a 32 LSB overdrive is decided wrongly. Only decisions 1 to 5 happen at such a common mode, and the redundancy absorbs their errors.

The preamplifier and latch were then redrawn for input common modes down to 0.03 V.

Top-plate capacitance that does not follow the MIM corner:

- The MIM neutralisation capacitors of the preamplifier moved against the array. At the low capacitor corner they cancelled less, so the input grew from 72 to 106 fF where the array shrank. Half-width pfet dummies, gate on one input and source and drain on the opposite output, replace them and follow the pair over process.
- At W 100 um the pair's gate-source capacitance was about 110 of its 150 fF without neutralisation. The pair is W 40 um, and its input is 44 to 53 fF over the corners and common mode.
- Dummies with their well on the pair's common source partly inverted at a low input common mode and 125 C, and the input capacitance moved by up to 20 fF over common mode. In their own well at vdd they stay off (about 5 fF of movement).
- The narrower pair without more output capacitance ran at 130 to 180 MHz at fast_hot with 0.23 to 0.27 mV of noise. Output capacitors of 3.8 um bring slow_cold back to about 58 MHz and the fast_hot noise to 0.21 mV.
- At fast_hot the loads make more output noise than the pair. Loads of w 6 l 3 cut it but raised the outputs to 0.51 V and left the gain at 5.2 at ff, 1.62 V and 125 C, so w 10 l 2 stays.
- A pair of W 36 um with 24 um dummies cut the input capacitance by about 8 fF at typical but only 7 fF at fast_hot, for about 5 mV less tail headroom, so W 40 um stays.
- The transfer gain a is 0.96037 at typical on these netlists (0.960403 after the mixer's change) and moves by -0.6 to +0.9 % over the corners and crossings, against -1.1 to +1.6 % before.


- NMOS diode loads, even wide low-Vt ones, held the preamplifier outputs at 0.40 to 0.44 V at ff and 125 C, which left the pair about 0.13 V at an input of 0.03 V. Current-source loads whose gates are lifted by a level shift that follows the reference current bring the outputs to about 0.3 V at 125 C, and a PMOS-input latch takes them.
- A tail of 4.5 times the reference drew 100 to 102 uA at fast_hot, because the reference gives 15.5 uA there and the mirror adds its channel-length modulation. A ratio of 4 gives at most 93 uA.
- The wide pair's gate-drain overlap, multiplied by the gain, gave 133 to 160 fF of input capacitance. 2 x 2 um MIM neutralisation capacitors bring it to 70 to 99 fF. At 2.5 x 2.5 um they over-neutralised, and the capacitance spread from 24 to 69 fF over the corners.
- Weak-inversion loads (low-Vt, w 20 l 1) made as much noise as the pair. At w 10 l 2 the fast_hot noise fell from 0.225 to 0.196 mV.
- The slow_cold bandwidth reached only 50.2 MHz in one mismatch sample, because the reference current moves by about 10 % over mismatch. Smaller output capacitors (2.6 um) and 37 kohm gain resistors restore 53.6 MHz or more.
- With a pair length of 0.18 um the gain was 5.36 at ff, 1.62 V and 125 C, and moving the level shift made it worse either way. L 0.19 raises it to 6.0 or more and still leaves the tail 125 mV at 0.55 V input at slow_cold.
- In the noise bench's operating point the mixer's new sample latch came up set and the pass gates off, so the bench printed a false sampler part of 0.108 mV. The bench now holds the latch clear and the boost nodes biased, and fails unless the top plates sit at vcmb.
- In ngspice's control language `let x = a > b` is taken as output redirection and writes a file named 0. The benches use gt and lt. ngspice has no sum() (mean() is used), and a field such as 030 loses its leading zero, so the figure names read cm030.

## Sequencer and its co-simulation

- The planned output vector of 37 bits hung ngspice, because ivlng carries at most 32 bits a port. The code bits were taken out of the vector (27 bits remain), and the code reaches the benches through the record that the wrapper writes.
- ivlng gives the first node of a port to the leftmost bit, so descending ranges reversed the node order. The wrapper uses ascending ranges, so node k carries bit k.
- Icarus 13 rejects constant bit selects inside always_comb. The weight sum is a continuous assignment.
- A record that ends inside a pair is rejected by the reader. Every bench stops between pairs.
- With the sequencer reading the mixer's select output as a level, and sel_q moved during the Q0 conversion, the channel bench re-armed after Q0 with clk_i still high and took I1 at once, 2 us before its edge (the record showed I1 with the sample time of Q0). This is the select hazard of the revised plan in another form. The mixer now has an edge-triggered sample latch, and the reader of the channel, strobe and offset records fails unless every sample follows its own clock edge within 10 ns.

## Mixer sample latch and boost refresh

- The first cut's recharge PMOS (w 1, l 0.15) leaked 17 nA from the boosted node at fast_hot, which was most of the droop of 3.1 V/ms behind the long-tracking case. It is w 0.42, l 1.
- A spare boost capacitor weaker than the main one (boost ratio 0.79 against 0.81) drained the main boost at each share. The spare is 4.5 um square.
- The first keeper of the transfer gate had its gate on z and l 8. The kick coupled through its gate into z and b, pulling b_rp down by 65 mV and topp by 0.5 mV. The keeper's gate is at vdd.
- When the transfer gate closed, its gate-drain capacitance pumped charge from the main boost back into the spare, so a spare only slightly above the main cost about 3 mV of main boost a refresh. The spare's boost ratio is about 0.90.
- Because the keeper makes the transfer gate follow the boost, an 8 fF kick capacitor loaded the main boost and its ratio fell from 0.87 to 0.78. The kick capacitor is smaller and the main boost capacitor is 11 um square.
- Delay inverters of l 3 drove share_d2 to -0.64 V and 2.54 V by their own channel charge. At l 0.5 the swing is -0.33 to 2.26 V.
- At fast_hot the two-inverter bottom-plate delay (about 40 ps) released b before the gate had charged, so b fell to -0.56 V at every track start and forward-biased junctions. Delay inverters of l 0.5 hold b at 0 V until the gate is up, and b now dips to about -0.15 V.
- An l 4 input device on the spare re-boost added gate charge and made the dip on the tracking node worse (0.52 mV). It was reverted.
- With arm held high the new latch keeps the switches open after the first edge, so the on-resistance bench pulses arm low every microsecond.
- The stability bench's operating point came up with the sample latch set, so it measured the buffer without its tracking load (98.8 deg). A 1 kohm bias holds latch_b high there, and the margin is 66 deg at typical.
- A 0.1 ns print step capped ngspice's internal step, and 20 us of the hold bench took over 12 minutes. The mixer benches use a 20 ns maximum step.
- The bench clocked dac_step with arm held high from time zero. The latch came up set in the operating point, so the top plates never tracked and held at 0.897 V, and the transfer gain read from that run was wrong. arm now starts low for 0.2 us.

Device voltages above vdd. The first reader of the hold bench looked at Vgs, Vgd and Vds only, and the largest was 2.43 V. It now checks all six pairs of a MOSFET's terminals at every instant and prints overstress_v, the largest less the supply. Before the changes below the worst was the spare cascode XMDsrp, drain to bulk 2.74 V at fast_hot (overstress 0.76 to 0.85 V over the hold conditions).

- The cascodes MD* and MDs* carried vin plus the boost, up to 2.74 V, across their drain junction to the substrate. Each now sits in its own p-well over deep n-well, with the well tied to its source x.
- With the well on x, x rose above vdd through leakage and coupling from g (2.06 V at fast_hot, 1.74 V after the input step at 1.62 V). A PMOS MH* on on0b holds x at vdd while the switch tracks, and a 3 um MIM absorbs its turn-off charge.
- A capacitor on x charged from g at the start of a track cost 30 to 50 mV of fresh boost and raised the hold error to 0.27 LSB. x is charged from vdd through MH* instead.
- At the sampling edge at the slow corners x fell well ahead of g, and MDrp saw up to 1.94 V. The cascode is w 3 against w 1 for the pull-down.
- With z at vdd, MGrp did not turn off once the boost exceeded vdd + |Vtp|, so the boost fed the gate discharge. MGrp is w 0.42, a wide PMOS on on0 (MZQ*) pulls z up one stage earlier, the keeper MZB* is l 0.3, and MZP and MZN are driven from on0x.
- A late bottom-plate reset left t at vin + vdd while g reached 0, and MGrp and MCrp saw 1.82 V. The delay is asymmetric: a strong NMOS discharging a 3 um MIM for the reset, a weak PMOS for the release.
- The l 0.5 delay inverters overshot the rails by 0.26 to 0.35 V through their own channel charge. Minimum-length inverters with MIM loads set the delays, and the first share-delay inverter is gone.
- Floating stack nodes were kicked below vss (xslv -0.46 V, xrch, xshr and xkick -0.2 V). The refresh and kick gates are source-gated on trackb, on0b and on1b, so they have no stack node, the slave's hold device is gated by trackb, the master stack has arm at the rail, and the old latch inverter is merged into the sampled driver.
- The l 1 kick pull-ups put 0.33 V above vdd onto kick0 and kick1, so they are l 0.15. The 1.8 um kick capacitors put 1.77 V across the transfer gate, so they are 1.2 um.
- Releasing the spare's bottom plate early let it dip to -0.23 V. It is released two inverters late, and MGs* and MHs* are w 0.65 so that the spare gate charges in time at -40 C.
- After these changes the spare's boost ratio fell below the main's, and the long track ended below a fresh boost. The spares are 5 um; 6.5 um gave a lower hold error but put 2.1 V across MIs*.
- The hold error rose from 0.009 to 0.057 LSB to 0.10 to 0.16 LSB with these changes, against the 0.5 LSB row.
- Gate to bulk of a MOSFET is not counted while its channel is inverted, that is while the gate is at least 0.7 V beyond the source or the drain toward inversion and on the inverting side of the bulk. The inversion layer, fed from source and drain, pins the surface at the channel potential plus about 2 phiF, so the oxide carries Vgs or Vgd plus about 0.1 V of work function, whatever the bulk does. The rest of Vgb drops across the depletion layer under the channel, which is in series with the source and drain junctions and held to their reverse bias, Vsb and Vdb, and all four of those are checked. A conducting bootstrapped pass device, whose gate sits at vin + vdd over a bulk at vss, therefore stays within vdd + 0.1 V on its oxide and junctions. Without inversion the oxide sees Vgb itself, so the exception holds only while the channel is on.
- The kick capacitors still see up to vin + vdd across the MIM dielectric. The row covers MOSFETs, for which the PDK's model range is given.
- The refresh sweeps reached the sample latch harder than the hold bench did, with 40 ns strobes and two-cycle holds, and the master stack XMPmstc reached vdd + 0.119 V there, drain to source. The sweeps went with the refresh (Mixer without refresh).

## Mixer without refresh

With the track window no timed track needs a refresh, so the spare boosts, their drive, the refresh gating and the share-pulse shaping were removed, and the switch became the leaf cell bootswitch, placed four times by the mixer. The figures below are from `signoff sim` on the schematic with the extracted array.

- The device-voltage reader read only the MOSFETs written directly in the mixer. It now follows subcircuit instances (xrp.XMS, nodes v(xmix.xrp.g)), so it checks the mixer's 40 devices and the 4 x 18 of the switches, and it fails on a missing include, a wrong port count or an unknown subcircuit.
- The first window bench started its first track from a different top-plate voltage than the later ones, and a 27.75 us track after a 50 us hold differed by 0.034 LSB at ss from the same track after a 750 ns hold. A sample taken first leaves 0.95 V on topp before every track, and the two now agree within 0.0015 LSB, so the later tracks of the bench each follow a short hold.
- A 1 us step limit on the quiet tracks gave the same errors within 0.0004 LSB as a 20 ns limit, and a window run takes about 25 CPU seconds.
- With the refresh gone every row of the window bench was met on the first try at its conditions (0.196 LSB after the window track at fast_hot, L = 40 us), but the same bench at slow_cold put XMNon0b at vdd + 0.103 V from gate to drain, because trackb rising at the sampling edge kicked on0 above vdd. At ss, 1.62 V, -40 C with the passives low, b and z dipped to -0.115 V at track start (xrp.XMZP, drain to source), because the bottom plate was released before the gate had charged. The master node of the sample latch dipped below vss when arm rose (XMPmst, 0.09 to 0.105 V). A row now holds the window bench's device voltages at every corner.
- Attempts, in order: a 1.5 um MIM capacitor on on0 and on1 with XMPdly0a and XMPdly1a at l 0.3 cleared the first two but put XMPmst at vdd + 0.105 V and raised the ss hold error from 0.016 to 0.074 LSB (reverted). XMNdly0b and XMNdly1b at l 0.3 made the dip worse (0.123 V), because z and on0bd switch on the same slow ramp of on0x, and the weaker device's channel charge pulled on0bd below vss (reverted). XMPdly0a and XMPdly1a at l 0.3 alone cleared the dip (0.098 V at that crossing), but slow_cold stayed at 0.103 V. A pull-down of on0 and on1 twice as wide (w 1.3) and a pull-up half as wide (w 1) took the kick to 0.068 V at typical. A 1 um MIM capacitor on the master node cleared its dip. These three changes are kept.
- A cascode of w 4 in the switch brought the pass device's gate to drain at fast_hot from 0.0946 to 0.090 V, but raised the error after 40 us from 0.191 to 0.206 LSB. It is w 3.5.
- With these changes the worst device is 0.0925 V at fast_hot (xrp.XMS, gate to drain, when rxin steps by 0.9 V in 1 ns 20 ns before the last edge), 0.0815 V at slow_cold and 0.0673 V at typical, and at most 0.0815 V at the four crossings. The hold error at fast_hot fell to 0.145 LSB and the error after 50 us is 0.224 LSB there, so L is 50 us (800 clk cycles).
- At slow_cold the hold error moved from 0.0004 to 0.073 LSB with these changes. At reltol=1e-5 it is 0.023 LSB on both the old and the new netlists, so the move is the solver's tolerance and not the design.
- The window bench holds chop at 0 and drives the logic inputs through 50 ohm, and no other bench reads device voltages, so the device-voltage rows said nothing of the chopped mode, where they fail. While trackb is high XMPon1a is off and leaves xon1 floating at vdd; when chopb rises, the overlap and channel charge of XMPon1b lift xon1 above vdd + 0.1 V, and XMPon1a then holds it against on1 at vss. chop rising does the same to xon0 through XMPon0b. The specification sets no device-voltage limit, so the circuit stays as it is, and the rows, the datasheet and case O of the design review name the conditions of the window bench and say that the chopped mode fails them.

## Power bench

- The window logic took the sequencer's gate netlist from 199 to 611 cells (614 with L = 800 cycles). The first power command bench simulated the gate netlist alone over 3.5 us, two conversions after a first one, and took 25.5 CPU minutes, 24 of them in the gate run, against the 15 of a single run. The gate run costs about 7 CPU minutes a microsecond.
- The default tolerance of 1e-3 would have saved a third of the gate run, but a conversion then took 10 clk cycles instead of 11 again, as on the first sequencer netlist. Device bypass saved 23 % with the same figure within 0.02 %, and is not used, since bypass broke the operating point of other decks (Run time).
- Both runs now start earlier (reset released at 50 ns, first sampling edge at 0.3 us) and average over one conversion period, from its sampling edge to the next (0.3 to 1.3 us). In a channel run of 3.35 us the supply power of the first three periods was 0.3976, 0.3969 and 0.3978 mW, so the first period stands for the others. The bench took 10.0 CPU minutes at typical.

## Mixer and benches

- The pass devices were first nfet_01v8 (L 0.18 um). Body effect moved their on-resistance from 114 to 148 ohm over 0.05 to 0.95 V at slow_cold, a spread of 13 % against the 10 % target. nfet_01v8_lvt devices of the same size give 102 to 118 ohm (7 %), and the channel runs at slow_cold and fast_hot did not change beyond 0.03 % of magnitude.
- In a DC operating point the boost node of a bootstrapped gate floats, and the stability bench first found it near vdd. The pass gate then had about 1.4 V at slow_cold and hardly conducted, so the loop saw almost no tracking load and showed 85 deg. A 10 Mohm bench bias now holds the boost node at the input plus 0.85 vdd, as in a transient run.
- The power bench first passed expressions to meas avg, which ngspice rejects. The products are now vectors averaged by meas.

- The first netlist of the mixer gave an inverter and a NAND gate the same device names. The gates were renamed.
- The noise bench first took the square root of ngspice's onoise_total, which already is an rms voltage, and read 16 mV. It now uses the value as it is.
- The first mixer bench read its loop value as a vector instead of the shell variable of foreach, and the first noise bench read totals from the wrong ngspice plot. Both stopped with errors and printed nothing. The benches now use the foreach variable and carry values between analyses in shell variables.

## CDAC array layout

- The weight bench was first a plain deck, which signoff refused because it never uses {vdd}: the array has no supply. It is a command bench (benches/weights.sh) that includes the corner's header and the extracted netlist, so the corner reaches the array through its process, temperature and capacitor models.
- Magic's full rules keep any other met3 1.34 um from a capm (capm.11), even a line joined to that plate, where the kit's KLayout deck exempts joined lines. A test cell failed at 1.2 um and passed at 1.34 um, and this sets the 5 um channels between columns.
- The first extraction had capacitors to a node untied_substrate, 60 fF from each top plate and a few fF from every bottom-plate line, because nothing in the array tapped the substrate. In series through that floating node they became false couplings between nets. A p+ guard ring tied to vss through the east dummy column now carries them to vss (82 fF on topp and 78 fF on topn).
- Vectors made in the first `ac` plot of the weight bench were not visible after the second ("RHS invalid"). The bench reads them back as ac1.NAME.
- The wrapper first looked for errors with `grep -i error`, which matched the figure names error_p and error_n. The pattern is anchored.
- On the first extracted array the transfer gain a was 0.944 at typical and moved from 0.929 (ss or ff with the capacitors low) to 0.955 (ff, 1.62 V, 125 C, capacitors high) over the crossings (doc/crossings.md, dac_step), against the plan's -0.5 to +0.7 %. The top plates carry about 80 fF to vss and 51 fF to each other that do not follow the MIM corner, and the preamplifier's input capacitance moves with its own corner. This gave 1.66 % of magnitude error at fast_hot against the 2 % row. The preamplifier and layout changes of the comparator section and above halved that spread.
- The top plates carried about 297 fF each that did not follow the MIM corner. The columns now run p n n p p n n p, so a topp strip faces a topn strip across only every other channel, and the topp to topn coupling fell from 50.6 to 28.5 fF. The top-plate buses are 0.4 um wide instead of 0.8 um, and the met4 band on the dummy rows starts 1.3 um into the dummy unit, about 2 um from the bus, which cut topp to vss from 82.0 to 73.7 fF. The remaining 60 fF from each top plate to the substrate is the fringe of the met4 strips, and 0.5 um strips saved only 1.3 fF.
- Starting the dummy band 1.5 um into the unit left it 0.1 um from the dummy-column stubs (met4.2), and narrowing every bus together left the bank buses' via3 without met3 enclosure (via3.5). The band starts at 1.3 um, and only the top-plate bus is narrower.
- LVS in this signoff release compares each bank's summed area, so it also refuses a unit moved from bank 8 to bank 9 (960 against 964 um2), although the tool notes expected it to merge parallel units within 1 %. The planted layout fault is caught by the weight row and by LVS.

## Run time

- A whole-channel run took about 4 CPU minutes on the first cut. With the sample latch and the boost refresh the mixer grew from about 90 to 330 devices, and a run of 2.6 us took 101 s against 25 s with the first-cut mixer on the same extracted array (34,541 against 17,936 transient iterations). The extracted array adds about 15 %. The first channel and strobe runs on the new netlists stopped at signoff's 20-minute time-out on a loaded machine, so those benches now have 75 minutes.
- A 10 ns maximum step on the offset bench (in place of the 1 ns that its print step sets) shortened a typical run from 7 min 51 s to 7 min 19 s with the same figures, at reltol=1e-4. At that tolerance the step count is set by the clock and logic edges, so the change was not kept then.
- The mixer's refresh counter toggled with clk through every track and cost a factor of about 1.7 on every whole-channel run. It moved into the sequencer (refresh_timer, registered outputs recharge and share), and the mixer only gates them by track and shapes the share pulse.
- The run tolerance was chosen by comparing codes at typical. The channel gave the codes 729, 889, 294 and 135 in both pairs, and two offset samples gave 508, 508, 507, 507 and 514, 514, 513, 513, in each of these settings: reltol=1e-4 with the 1 ns step that the print step sets (channel 12.5 CPU minutes, offset 5.5 a sample on a loaded machine), the default reltol of 1e-3 with the same step (channel 9.2), the default reltol with a 10 ns step limit (channel 6.1, offset 2.8 a sample) and the same with KLU (channel 3.7, offset 1.5 a sample on the shortened deck). Only the sample times moved, by up to 0.1 ns. At the default tolerance the 1 ns step forced about 2,500 of the 4,100 timepoints of 2.5 us of the channel, and the MOSFET models took 40 of its 59 s. The whole-channel benches run at the default tolerance with a 10 ns step limit, on KLU.
- KLU has no .noise analysis, so the noise and comparator decks select the sparse solver again with `.option sparse` after the header's `klu`, which ngspice takes in that order. blocks.noise fails unless the noise deck does so.
- The sequencer's standard cells at transistor level do not tolerate the default reltol. In the power bench a flip-flop of the step counter missed a transition of its D input, so a conversion took 9 clk cycles instead of 11 (9 with reltol=1e-3 and a 10 ns step limit, 12 with the trapezoidal rule swapped for gear). At reltol=3e-4 and 1e-4, and with trtol=1, every conversion took 11 cycles and the codes agreed (884 and 227). A gate-level Icarus run of the same netlist on the kit's cell models passed the sequencer bench, so the logic itself is right. The power deck runs at reltol=3e-4 (12.7 CPU minutes on a loaded machine, against 17.8 at 1e-4) and fails unless each conversion in its window takes 11 cycles.
- The offset, agreement and power decks now release reset at 0.1 us and take their first sampling edge at 0.5 us, 200 ns or more after arm rises, in place of 1.5 to 2 us. The offset record is still one chopped pair at 1 us spacing, the agreement record one chopped pair of the channel tone, and the power window two conversions.
- The hold deck ran an operating point before its transient. With the refresh timer in d_cosim the second analysis found the Icarus simulation already run ("This VVP simulation has already run and can not be reused"), so the timer had no inputs and the refresh never fired. The deck reads t_edge as a constant vector and runs the transient alone.
- Device bypass, once set for every deck, made the operating point of decks with nodes that float at dc converge to a wrong state after gmin stepping. In the CI run of ed8cc7a the stability deck found 14 mA of supply current and 0.98 V on the tracking pass gate (157 uA and 2.03 V without bypass, phase margin 66.1 deg), the model's noise deck found the sampler not tracking, sndr_slow_cold came out at -37.9 dB, and residual_offset at slow_cold reached 3.28 mV (sample 6; 0.47 to 0.94 mV over the ten samples without bypass, signoff sim offset). The channel codes at typical had agreed with and without bypass, which was the only comparison made. Bypass is off in every deck.
- CI CPU time, as .ci/run prints it: 184.8 minutes in the landing run of ed8cc7a with bypass on; 270.7 in a clean clone of 6335c23 with bypass off and the three 0.5 ms hold runs beside it at the lowest priority, on 8 cores; 196.1 in a clean clone of 27f5cc9 and 219.8 in one of d7e4c46, the same netlists and decks with nothing else running (but for the first 5 minutes of the first), both with the same figures in every row. The budget of 200 is not met with margin. Runs that share the cores' execution units with other work count more CPU time for the same simulation. By run, in the last: offset 49 CPU minutes (30 samples and the fault runs), the three refresh sweeps 33, channel 14, flow 12.5 (the same flow three times, since its locked row names no corners), power 11.1 in one run, comparator 9.3, hold 6.3, the crossing channels 5.4, edge sweep 5.3, reset 4.8, strobe 3.1 and noise 2.4; the ngspice runs of the model and agreement benches, which start from their own run folders, were not counted by run.
- With the refresh gone (its three sweeps cost 33 CPU minutes), the flow run once (the lock gives its area row the typical corner) and the mixer without spares (a whole-channel run at typical fell from 4.6 to about 2 CPU minutes), a clean-clone CI run of 8f9a191 on 8 cores took 115.7 CPU minutes and 1,263 s, against the budget of 200, with the slow-tone, window and split power benches added. Its longest runs, from the times of their run folders: power 11.4 minutes, the flow 6.7 on two cores, each model run 4.3 or less.
- The model bench hung with no CPU time used, because blocks.py linked the d_cosim model into the run folder for the sampler deck only, and the on-resistance deck asked for $ROOT/build/rtl/refresh.vvp. Every deck that blocks.py assembles now has its models linked.

## Refresh sweep

- The sweep first drove recharge and share from the sequencer's refresh timer in d_cosim, which needs the 16 MHz clock in the deck. Every clock edge forced timepoints through tracks that are otherwise quiet, and a trial of ten edges took 4.4 CPU minutes. The refresh outputs are now written as PWL sources at the times the sequencer sets them, counted from the clk edge at which arm rises, so the deck has no clock.
- The default tolerance moved the worst sample from 0.79 to 2.13 LSB and the device-voltage figure from 0.119 to 0.431 V, and reltol=3e-4 moved single edges by up to 0.1 LSB, so the refresh decks run at reltol=1e-4. Device bypass moved the figures by 0.001 LSB and cut the time by 28 %, but it is off again, since it broke the operating point of other decks (Run time).
- One deck of about 136 tracks took 16 CPU minutes, past the 15 of a single run. The sweep is three decks, one for each refresh event, with 41 edges 0.5 ns apart within 10 ns of it and a few in the gap after it, about 3 to 4.5 CPU minutes each at typical.
- A sampling edge that landed 0 to 1 ns after recharge started took 0.79 LSB at typical (0.70 at slow_cold). At that moment each spare's z pull-up, switched by run, fought the device that held z at the spare's bottom plate (gated by the spare gate, which was still boosted), so for about 0.2 ns current ran from vdd through both into the bottom plate and on through the still-closed pass gate into vcmb and rxin. vcmb rose by 10 mV and rang for about 30 ns through the buffer. That holding device is gone from the four spares; while they track, the z pull-down on run holds z at the bottom plate as before. The start of recharge now costs 0.06 LSB at typical, 0.10 at fast_hot and 0.03 at slow_cold (signoff sim refresh_recharge), and the hold rows stay met (device voltage 0.0895 V at fast_hot, 0.070 and 0.078 V at ff and ss with 1.62 V and 125 C).
- An edge 0 to 1 ns after recharge ends, when the spares' bottom plates return from vss to rxin and vcmb, takes 0.51 LSB at typical, 0.62 at fast_hot and 0.32 at slow_cold (0.44 at typical before the change above), against 0.25. The bottom-plate reset is still on for about 0.1 ns after the spare gate starts to rise, and the bottom plate returns within 0.1 ns. Three attempts at typical, all on the spares' sequencing, are recorded here. (1) The reset made a nor of run and its delayed copy, so that it lets go before the spare gate rises: 0.32 LSB, but the bottom plate then floats while the gate charges from the top plate, and at ss, 1.62 V, 125 C the rp spare's z node went 0.13 V below vss (device_voltage_hold_low_supply 0.128 V against 0.1). (2) In addition, the z pull-down driven by a nand of run and its delayed copy through a slow series resistor, and the gate pull-down and the reset delayed by capacitors: 0.07 LSB at the end and 0.08 at the start of recharge, but the nand's stack node floated 0.2 V below vss and z rose 0.14 V past vdd. (3) Stackless asymmetric inverters in place of the nand, with x lifted through a long device: 0.19 LSB, then 0.88 LSB with a spare's z node 0.46 V past vdd (across its pull-up, XMZPscn). None was kept, and the row stays open in signoff/pending.
- Without device bypass the refresh sweeps also show the rp spare's transfer gate (XMXsrp) with 0.23 V over vdd from gate to source at slow_cold at the first share of the long track, on the mixer before and after the change above (0.2366 and 0.2345 V). The runs with bypass had printed 0.16 V there.

## Track window

- The testbench's first window cases ran the complementary-clock pairs after the quarter-period ones. The step from a 64- to a 32-cycle period then put an I edge exactly at its window opening, where a sample may be taken or missed. The complementary-clock pairs run first.
- With the sequencer's clock pins as early as the mixer's latch, the case in which the sampled edge's own toggle reaches the synchroniser a cycle after `sampled` never arose. Once the testbench delayed the pins by 0.2 to 5 ns, an edge seen in the first conversion cycle was taken for a missed one and forced a relearn. An edge seen in that cycle is now that sample's own.
- The toggle flip-flops leave X in Icarus only through an edge into reset, so the testbench drives rst_n from x to 0 before releasing it. The reset test counts code_untimed among the outputs that must be known.
- An awaited edge that comes less than about three cycles before arm rises is seen only after arm is high. It is not taken as missed, so the sequencer does not relearn; the next edge of that kind is sampled and tagged untimed if its track is longer than L.
- A tone clock whose period changes by 0.2 ppm of itself each period is beyond the window's allowance of P >> 23 (0.12 ppm) at 10 mHz. With a growing period every I track lasts about 541 cycles, within L, and with a shrinking one every I edge comes about 98 cycles before its window, is missed, and the sequencer relearns. At 2^28 cycles the same drift is followed in both directions (sequencer bench).

## Reset

- Reset held arm high, so the mixer's sample latch was never cleared in reset. The new reset test, which drives sampling edges and an unknown and then set `sampled` in reset, failed three times on that RTL: arm not low in reset, a first code from the sample of an edge at 296 ns in reset instead of the first edge after release at 1,094 ns, and a code of 211 for the stale input instead of 711. Reset now holds arm low, which clears the latch, and arm rises on the first clk after release.

## Sequencer testbench

- Weight errors on the last banks of the behavioural CDAC stopped conversions from converging, and smaller first banks left missing codes, because the redundancy repairs only decisions 1 to 5. The testbench's known weights differ from the unit counts on the first four banks only (244, 129, 65, 32 on one side and 243, 130, 64, 33 on the other), which gives all 1024 codes.
- With unequal weights no corrected code stays within 0.5 LSB of the raw input everywhere. A code passes when it is within 0.5 LSB of the input less the weight error of the banks that a replay of the same decisions on the known weights switches.

## Model

- The dynamic range was first computed with conversions 1 us apart and the flicker drawn down to the lowest bin of that 16 ms record (61 Hz). A model run made outside CI with the flicker drawn down to an eighth of that gave 94.8 dB at slow_cold against 102.5 dB, and this note put it down to a code step error at mid-scale from the small difference in transfer gain between the two sides. That explanation was wrong. With the same parameters and equal transfer gains on both sides the result did not change, and neither did a whole-LSB offset added after the swap that changed from pair to pair (0 to 7 or 0 to 15 LSB). The cause is the quantiser's small-signal gain. The noise at the top plates is about 0.2 LSB rms at slow_cold, too little to dither the code steps, so the averaged I part of a small input, here the buffer's unchopped error of about 0.25 mV, depends on where the chopped offset sits within an LSB. Over one LSB of chopped offset the averaged I part moved from 163 to 348 uV (model, slow_cold parameters of the signed-off netlists, 100 trials at each eighth of an LSB) while its rms gave 101.5 to 104.1 dB. Flicker drawn below the record's lowest bin moves the chopped offset from record to record, which turns that dependence into spread between records. The dynamic range at each served tone, with the flicker drawn down to that tone's own lowest bin as the row defines it, is 102.5 to 102.6 dB on the same parameters, so the 94.8 dB run measured a record-to-record drift of the residual offset and not the noise of one record. A whole-LSB dither cannot help, because the dependence repeats every LSB. A dither of quarter LSBs that changes from pair to pair cut the movement of the averaged I part to 26 uV in the model, and halves to 31 uV, with the same dynamic range. No sub-LSB dither is built, since the array has no fractional unit, and signoff/pending lists it.
- The model draws every tone at its own edge times, I0 at t, Q0 at t + T/4, I1 at t + T and Q1 at t + 5T/4, on a quarter-period grid. A 4096-pair record lasts 8192 periods, so its lowest bin is f/8192 (30.5 Hz at 250 kHz, 1.2 uHz at 10 mHz), and the flicker above the grid's Nyquist frequency of 2/T is drawn as white noise. At low tones the pair halves lie far apart, so the chopped flicker above about 1/T is no longer cancelled. The comparator's flicker is small, and the figure moves by only 0.2 dB from 250 kHz to 10 mHz.
- A track of 75 ms took the model's integrator billions of steps. A track longer than 200 of its largest time constants now starts that far before the edge, from the source, since nothing of its start survives.

- The model's circuit fault first used a 4.5 um boost capacitor on the rxin gates, and the SNDR at slow_cold stayed at 57.4 dB. At 3 um the on-resistance spread from 258 ohm to 2.7 kohm and the SNDR fell to 35.5 dB (55.3 dB at typical, which still passes). On the mixer with the device-voltage changes (cascodes in their own wells, capacitor-set delays) the same 3 um fault gives 132 to 347 ohm at slow_cold and 55.6 dB (CI run of 6335c23), so sndr_slow_cold no longer caught it. The fault is now aimed at the row ron_spread on the mixer bench (at most 10 % at every corner, against 2.9 to 6.7 % for the design), and with the boost capacitor of the bootswitch cell drawn 3 um square it reads 59.3 % at slow_cold (signoff sim mixer on the schematic).

## Sequencer flow

- A `set_max_transition 1.5` in the SDC made OpenROAD stop with a segmentation fault in timing-driven placement at the ss, 1.28 V corner, where repair could not meet it. The SDC leaves the transition limit to each Liberty file.
- The first floorplan was too small for the placement density. The core is 80 x 80 um on a 100 x 100 um die at a density of 0.55.
- The PDK has no ss view of the standard cells at 125 C and 1.62 V, so the flow's slow corner is the slowest view there is (ss, -40 C, 1.28 V), which bounds the whole supply and temperature range from below.
- In CI signoff ran the flow bench once for each of the three corners, although the bench has no corners, and the three runs gave the same figures. The locked row sequencer_area named no corners, so it asked for the flow at every corner. The lock now gives it the typical corner, and the flow runs once.
- The track window's logic tripled the gate netlist (199 to 614 cells), which the 80 um core could not hold. A 120 um core met timing at 70 % use; the core is 135 um (55 % use), which routed with the same slack and took less run time. clk_i and clk_q clock only their toggle flip-flops and are declared asynchronous to clk, so their crossings into the synchronisers are not timed as paths.
- The first SDC gave cmp_p and cmp_n an input delay of 5 ns after the rising edge, while the comparator may take up to 20 ns to decide a 0.25 mV input at slow_cold. With 20 ns the worst setup slack moved from 1.895 to 1.886 ns, because the worst path is the one from `sampled` into the synchroniser.
