# Bulquad

Bulquad is a chopped quadrature receiver for impedance spectroscopy of battery cells, on SKY130. A 10-bit SAR channel samples the cell's response tone on the rising edge of the I clock and again on the rising edge of the Q clock a quarter period later, and converts each sample within 1 us. Every other tone period the mixer exchanges the input and the buffered common-mode voltage on the capacitor array, so the pair differences (I0 - I1)/2 and (Q0 - Q1)/2 are free of offset and low-frequency noise. The channel runs from 1.62 to 1.98 V over -40 to 125 C.

Battery impedance spectra run from about 10 mHz to a few kHz, and the channel serves tones from 10 mHz to 250 kHz. At the low end the mixer tracks for up to three quarters of a tone period (75 s at 10 mHz) before it samples, so the boosted gates of its switches are refreshed while tracking. The sampling instant is the rising edge of clk_i or clk_q through a sample latch in the mixer, which holds the sample until the conversion has started, so square clocks and strobes of 10 ns or more are both accepted.

Every analog block is a transistor-level SPICE subcircuit on the PDK's own devices, and the SAR sequencer is synthesisable SystemVerilog that runs inside ngspice through d_cosim. The CDAC unit array is drawn by a klayout.db script (layout/cdac_array.py), and every whole-circuit bench simulates its extracted netlist. The other blocks are simulated as schematics with junction areas and estimated wire loads.

```
 rxin --------------------------+
                                |        +-------------+  topp  +--------+   +-----------+
 vcm_in --> [opamp, unity gain] +-vcmb-->|   mixer     |------->| preamp |-->| strongarm |--> cmp_p, cmp_n
                 ^ chop                  | 4 bootstrap |------->|        |   | SR latch  |
 clk_i, clk_q -------------------------->| gates       |  topn  +--------+   +-----------+
                                         | sample latch|   |  |                  ^ clk, cmp_en
                                         +-------------+   |  |                  |
 [iref] --> bias of opamp and preamp        |  cdac_array --+--+ <-- cdac_driver <-- dp, dn
                                            v sampled                            |
 clk, rst_n, chop_en, sampled --> [sequencer] --> arm, sel_q, chop, cmp_en, recharge, share, dp, dn, code, tags
```

## Results

The table is the specification table of `signoff run signoff/bulquad.toml` as CI ran it in a fresh clone of commit 27f5cc9 (`.ci/run`, exit 0 in 1,970 s on 8 cores and 196.1 CPU minutes). An earlier clean-clone run of 6335c23, which differs in the documents, a Makefile comment, benches/record.py and signoff/pending only, gave the same figures in every row, and so did the run of d7e4c46, which took 219.8 CPU minutes and 2,219 s. The CPU time thus moves by about 10 % between runs of the same decks and is not within the 200-minute budget with margin (ci_time in signoff/pending). Every whole-circuit bench, and the hold, edge-sweep, refresh-sweep, noise and stability benches, simulate the extracted CDAC array with the schematics of the other blocks, which carry junction areas and estimated wire loads. The reference and comparator benches simulate schematics only. The model rows come from the numpy and scipy model, whose parameters the model bench measures at the same corner by block runs on the same netlists. The power bench simulates the synthesised sequencer at transistor level on the PDK's standard-cell netlists, which have no junction areas. The offset is read from codes, so it moves in steps of half an LSB (0.49 mV), and the bench prints the buffer's output error in both chop states beside it. signoff words every status as "on the schematic" because some blocks of each bench are schematics.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlists |
|---|---|---|---|---|---|---|---|---|
| Recovered magnitude error, typical (transistors) | at most 1 | 0.21649 | % | typical | 0.21649 | 0.21649 | met on the schematic | extracted array, other blocks schematic |
| Recovered phase error, typical (transistors) | at most 1 | 0.12152 | deg | typical | 0.12152 | 0.12152 | met on the schematic | extracted array, other blocks schematic |
| Recovered magnitude error, every corner (transistors) | at most 2 | 0.89997 | % | slow_cold | 0.21649 | 0.89997 | met on the schematic | extracted array, other blocks schematic |
| Recovered phase error, every corner (transistors) | at most 2 | 0.12901 | deg | slow_cold | 0.089524 | 0.12901 | met on the schematic | extracted array, other blocks schematic |
| Residual input offset after chopping, before trim (transistors, mismatch) | at most 2 | 0.93789 | mV | typical sample 1 | 0.46895 | 0.93789 | met on the schematic | extracted array, other blocks schematic |
| Input-referred analog noise per conversion at 125 C (transistors, .noise estimate) | at most 0.6 | 0.33001 | mVrms | fast_hot temp=125 | 0.28814 | 0.33001 | met on the schematic | extracted array, other blocks schematic |
| Power at 1 MS/s (transistors) | at most 1.8 | 0.41976 | mW | typical | 0.41976 | 0.41976 | met on the schematic | extracted array, other blocks schematic |
| Common-mode buffer phase margin with its sampler and CDAC load (transistors) | at least 60 | 66.063 | deg | typical | 66.063 | 68.725 | met on the schematic | extracted array, other blocks schematic |
| Current reference start-up: time from the start of a 20 us supply ramp to 90 % of final current (transistors) | at most 30 | 17.543 | us | slow_cold | 15.155 | 17.543 | met on the schematic | schematic |
| Current reference output current after the slow supply ramp (transistors) | at least 2 | 7.0765 | uA | slow_cold | 7.0765 | 15.496 | met on the schematic | schematic |
| SNDR at 1 MS/s in the stand-alone mode (chop held), -1 dBFS tone near Nyquist (model) | at least 50 | 57.12 | dB | fast_hot | 57.12 | 59.2 | met on the schematic | model |
| Dynamic range: full-scale amplitude over rms noise of the I part averaged over 4096 chopped pairs, worst tone of 10 mHz to 250 kHz (model) | at least 90 | 100.23 | dB | fast_hot | 100.23 | 101.64 | met on the schematic | model |
| SNDR stretch goal, same conditions (model) | at least 54 | 57.12 | dB | fast_hot | 57.12 | 59.2 | met on the schematic (stretch) | model |
| Dynamic range stretch goal, worst tone of 10 mHz to 250 kHz (model) | at least 96 | 100.23 | dB | fast_hot | 100.23 | 101.64 | met on the schematic (stretch) | model |
| Model against transistors on the recovered magnitude of the 250 kHz tone | at most 1 | 0.1026 | % | slow_cold | 0.058044 | 0.1026 | met on the schematic | model and extracted array |
| Sequencer self-checking bench: corrected codes off by more than 0.5 LSB, or a wrong chop order | at most 0 | 0 | count | typical | 0 | 0 | met | RTL in Icarus |
| Distinct output codes checked by the sequencer bench | at least 1024 | 1024 | count | typical | 1024 | 1024 | met | RTL in Icarus |
| Outputs unknown after reset in Icarus | at most 0 | 0 | count | typical | 0 | 0 | met | RTL in Icarus |
| Worst setup slack of the routed sequencer, slow and fast corners with a 5 % derate | at least 0 | 1.9253 | ns | typical | 1.9253 | 1.9253 | met | routed on sky130hd |
| Worst hold slack of the routed sequencer, slow and fast corners with a 5 % derate | at least 0 | 0.0939 | ns | typical | 0.0939 | 0.0939 | met | routed on sky130hd |
| Detailed-route and antenna violations of the routed sequencer | at most 0 | 0 | count | typical | 0 | 0 | met | routed on sky130hd |
| Core area of the routed sequencer (reported) | no limit | 6277.3 | um2 | typical | 6277.3 | 6277.3 | measured (stretch) | routed on sky130hd |
| Sample of a step 20 ns before the edge after a 20 us track, against a 100 ns track (transistors) | at most 0.5 | 0.1449 | LSB | fast_hot | 0.1449 | 0.1449 | met on the schematic | extracted array, other blocks schematic |
| Same as hold_error at 1.62 V and 125 C (transistors) | at most 0.5 | 0.14111 | LSB | slow_cold temp=125 vdd=1.62 | 0.094822 | 0.14111 | met on the schematic | extracted array, other blocks schematic |
| Largest voltage across two terminals of any mixer MOSFET over the hold run, less vdd; gate to bulk of a conducting switch excepted (transistors) | at most 0.1 | 0.0895 | V | fast_hot | 0.0895 | 0.0895 | met on the schematic | extracted array, other blocks schematic |
| Same as device_voltage_hold at 1.62 V and 125 C (transistors) | at most 0.1 | 0.0783 | V | slow_cold temp=125 vdd=1.62 | 0.0696 | 0.0783 | met on the schematic | extracted array, other blocks schematic |
| Held sample against quiet tracks, sampling edge every 0.5 ns within 10 ns of the start of recharge, after several refresh periods (transistors) | at most 0.25 | 0.095676 | LSB | fast_hot | 0.033041 | 0.095676 | met on the schematic | extracted array, other blocks schematic |
| Largest voltage across two terminals of any mixer MOSFET over the refresh sweep about the start of recharge, less vdd; gate to bulk of a conducting switch excepted (transistors) | at most 0.1 | 0.2345 | V | slow_cold | 0.0889 | 0.2345 | missed on the schematic | extracted array, other blocks schematic |
| Held sample against quiet tracks, sampling edge every 0.5 ns within 10 ns of the end of recharge, when the spare boosts are re-boosted from rxin, after several refresh periods (transistors) | at most 0.25 | 0.6185 | LSB | fast_hot | 0.32413 | 0.6185 | missed on the schematic | extracted array, other blocks schematic |
| Largest voltage across two terminals of any mixer MOSFET over the refresh sweep about the end of recharge, when the spare boosts are re-boosted from rxin, less vdd; gate to bulk of a conducting switch excepted (transistors) | at most 0.1 | 0.2345 | V | slow_cold | 0.1177 | 0.2345 | missed on the schematic | extracted array, other blocks schematic |
| Held sample against quiet tracks, sampling edge every 0.5 ns within 10 ns of the share pulse, after several refresh periods (transistors) | at most 0.25 | 0.039356 | LSB | slow_cold | 0.033929 | 0.039356 | met on the schematic | extracted array, other blocks schematic |
| Largest voltage across two terminals of any mixer MOSFET over the refresh sweep about the share pulse, less vdd; gate to bulk of a conducting switch excepted (transistors) | at most 0.1 | 0.2345 | V | slow_cold | 0.1193 | 0.2345 | missed on the schematic | extracted array, other blocks schematic |
| Held sample against its mean over 16 sampling-edge phases across one clk period at 1 MS/s (transistors) | at most 0.25 | 0.0008512 | LSB | typical | 0.0005632 | 0.0008512 | met on the schematic | extracted array, other blocks schematic |
| Recovered magnitude error with 20 ns strobes on clk_i and clk_q, typical (transistors) | at most 1 | 0.21649 | % | typical | 0.21649 | 0.21649 | met on the schematic | extracted array, other blocks schematic |
| Recovered phase error with 20 ns strobes on clk_i and clk_q, typical (transistors) | at most 1 | 0.12152 | deg | typical | 0.12152 | 0.12152 | met on the schematic | extracted array, other blocks schematic |
| Comparator offset against input common mode, largest deviation from its best straight line over 0.03 to 0.47 V (transistors, mismatch) | at most 0.49 | 0.058 | mV | fast_hot sample 10 | 0.00014827 | 0.058 | met on the schematic | schematic |
| SNDR at 1 MS/s in the stand-alone mode, -1 dBFS tone near Nyquist, at slow_cold (model) | at least 50 | 59.2 | dB | slow_cold | 59.2 | 59.2 | met on the schematic | model |
| Recovered magnitude error of the first chopped pair after reset, with sampling edges during reset (transistors) | at most 2 | 0.89997 | % | slow_cold | 0.21649 | 0.89997 | met on the schematic | extracted array, other blocks schematic |
| Recovered phase error of the first chopped pair after reset, with sampling edges during reset (transistors) | at most 2 | 0.12901 | deg | slow_cold | 0.089524 | 0.12901 | met on the schematic | extracted array, other blocks schematic |

Four rows are missed, and signoff/pending lists each with its figure: the sweep about the end of recharge (0.32 to 0.62 LSB against 0.25) and the largest device voltage in the three refresh sweeps (vdd + 0.23 V at slow_cold against vdd + 0.1 V). The planted fault rxin_boost_small, a boost capacitor of 3 um in place of 11 um on the rxin gates, is not caught by sndr_slow_cold (55.6 dB against 50). It failed the run of 6335c23; signoff/pending lists it now, and the verdict of the run of 27f5cc9 is SIGNOFF OPEN.

The crossings configuration, signoff/crossings.toml, gave SIGNOFF PASS in the same run: 0.627 % and 0.090 deg at ss, 1.62 V, -40 C and at ff, 1.62 V, 125 C, both with resistors and capacitors at their low corner (limits 2 % and 2 deg).

The drawn array has its own configuration, signoff/cdac_array.toml, which the same CI run signed off as SIGNOFF PASS: zero DRC errors in the PDK's KLayout deck and in Magic's full rules, an LVS match, every bank weight of the extracted array within 0.093 LSB of its unit count over 10 mismatch samples at each corner (limit 0.5), an area of 35,547 um2, and the planted layout fault caught (1.06 LSB).

Only SIGNOFF PASS is signed off. The open items are listed in signoff/pending, and doc/datasheet.md gives the figures by corner with their conditions and curves.

## Quick start

On a machine with the tools below, these two commands do all the set-up (pip packages from requirements.txt, the compiled sequencer) and then run:

```
make channel   # tone recovery at typical: prints i_mv, q_mv, magnitude_mv, phase_deg and their errors
make test      # pytest on the I/Q extraction, the model and the transfer gain reader
```

`make channel` draws the CDAC array, simulates the whole channel at the typical corner through `signoff sim` (4.7 CPU minutes and 296 s on commit 27f5cc9, with CI running beside it), and reads the record of tagged codes that the sequencer wrote.

## Required tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off command; every bench runs through it, and only its verdict SIGNOFF PASS means signed off |
| ngspice 45 with the ivlng code model | transistor-level simulation and d_cosim |
| Icarus Verilog 13 | the sequencer, compiled by `make rtl`, and its testbenches |
| Yosys, OpenROAD and OpenROAD-flow-scripts in $FLOW_HOME | the sequencer's gate netlist (`make sequencer-netlist`) and its routed flow (the flow bench) |
| KLayout's Python module (in $PYTHON_EXE), Magic and Netgen | the drawn CDAC array (`make layout`), and DRC, LVS and extraction in signoff |
| SKY130 PDK in $PDK_ROOT (sky130A) | device models |
| Python 3.11 with the packages in requirements.txt | I/Q extraction and tests |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | analog and digital supply |
| rxin | in | 0.05 to 0.95 V | response tone, -1 dBFS about vcm |
| vcm_in | in | 0.5 V | common-mode reference, buffered on chip to vcmb |
| vref | in | 0.5 V | CDAC reference, bottom plates only |
| clk | in | 16 MHz | sequencer and comparator clock |
| clk_i, clk_q | in | 1.8 V logic | sampling clocks locked to the tone (10 mHz to 250 kHz); their rising edges are the sampling instants. Square clocks or strobes with a high time of 10 ns or more |
| rst_n | in | 1.8 V logic | asynchronous reset, active low. Reset holds arm low, so the mixer holds with its sample latch clear, and edges on clk_i and clk_q are ignored. arm rises on the first clk after release, and the first sampling edge may come 200 ns after release |
| chop_en | in | 1.8 V logic | 1 selects the chopped quadrature mode, 0 the stand-alone ADC mode (every clk_i edge, chop held at 0) |
| code[9:0], code_valid, code_q, code_chop | out | 1.8 V logic | corrected code of each conversion and its tags |

A code c stands for (c - 511.5) x 0.977 mV x a, where a = 0.960403 is the transfer gain of the top-plate node, measured by `make transfer-gain` (the dac_step bench at typical on the extracted array) and kept in bulquad/transfer_gain.txt. One chopped pair is I0, Q0, I1, Q1, and the recovered parts are I = (cI0 - cI1)/2 and Q = (cQ0 - cQ1)/2 in the same units. Magnitude is hypot(I, Q) and phase is atan2(I, Q).

## Contents

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block (iref, opamp, mixer, cdac_array, cdac_driver, preamp, strongarm) and the analog top level bulquad.spice |
| layout/ | cdac_array.py, the klayout.db script that draws the CDAC unit array (`make layout`) and its picture doc/cdac_array.png (`make layout-png`) |
| rtl/ | the sequencer and its boost-refresh timer (refresh_timer.sv), which are all that is synthesised |
| benches/ | ngspice testbenches; rig.spice is the whole-channel harness shared by channel, strobe, offset, reset and agreement, rig_gates.spice the same harness with the sequencer's gate netlist in place of Icarus for power, hold.spice the long-tracking harness of hold and hold_long, refresh_sweep.spice and refresh_sweep.control the harness and control of the three refresh benches, refresh.spice the sequencer's refresh timing in d_cosim for the benches that drive the mixer alone (refresh_cosim.sv), mixer_probe.control the mixer's nodes for the device-voltage reader (written by `python3 -m bulquad.stress --probe`); crossings.toml and long.toml add the crossing corners and the 0.5 ms hold run to the sign-off configuration; sequencer_cosim.sv is the sequencer's d_cosim wrapper, which also writes the record of tagged codes with the time of each sample and of its clock edge, and sequencer.sh runs the sequencer's Icarus testbenches |
| bulquad/ | I/Q extraction (`python3 -m bulquad.recover`), the transfer gain with its writer, the device-voltage reader of the hold bench (`python3 -m bulquad.stress`), and the model of errors and noise (model.py) with the block runs that feed it (blocks.py) and its two command benches (model_bench.py, agreement.py) |
| signoff/ | the locked limits, the sign-off configurations (bulquad.toml and crossings.toml, kind models, cdac_array.toml, kind analog) and the list of open items; preamp, strongarm and bootswitch limits wait for their drawn blocks |
| tests/ | pytest tests, their records in tests/cases, and planted faults in tests/faults |
| flow/ | the sequencer's run through the stock OpenROAD flow on sky130hd (run.sh, config.mk, constraint.sdc, timing.tcl) and the converter of its synthesised netlist to a transistor-level subcircuit (gates_to_spice.py, `make sequencer-netlist`) |
| doc/ | datasheet, design review, design notes, the crossing results (doc/crossings.md, generated), and the datasheet's plots with their script (doc/plots.py) |

## Benches

| Bench | What it runs | Prints |
|---|---|---|
| channel | whole channel, 250 kHz tone of 400 mV at 30 deg, a warm-up pair and one chopped pair | magnitude_error_pct, phase_error_deg, sample_delay_ns |
| strobe | as channel, with 20 ns strobes on clk_i and clk_q | magnitude_error_pct, phase_error_deg, sample_delay_ns |
| offset | whole channel at 1 us spacing with rxin held at vcm, one chopped pair, 10 mismatch samples a corner | offset_mv, and the buffer's output error in both chop states |
| reset | whole channel with edges on clk_i and clk_q during reset, then the channel tone with its first I edge 200 ns after release, one chopped pair | magnitude_error_pct, phase_error_deg, first_edge_ns; the reader fails unless the first code is I0 and no sample comes from an edge in reset |
| noise | .noise at 125 C of the buffer and sampler while tracking, and of the preamplifier with its latch at six common modes from 0.03 to 0.55 V, integrated from 244 Hz to 10 GHz | noise_mv, noise_50k_mv (the same from 50 kHz), sampler_mv, preamp_mv, preamp_worst_cm |
| power | whole channel at 1 MS/s in the stand-alone mode, with the synthesised sequencer at transistor level on the PDK's standard-cell netlists in place of Icarus (benches/rig_gates.spice), two conversions; fails unless each takes 11 clk cycles | power_mw, analog_mw, sequencer_mw, conversions |
| stability | loop gain of the buffer loaded by the tracking sampler and array | phase_margin_deg, dc_gain_db, gbw_mhz, tail_vsd_mv |
| startup | reference with a 20 us supply ramp from 0 V | start_us, iref_ua |
| comparator | preamplifier and latch on 4.7 pF top plates, one mismatch sample a run: the offset by bisection of clocked decisions at input common modes of 0.03, 0.15, 0.25, 0.35, 0.47 and 0.55 V, gain, bandwidth and noise at each | offset_cm030_mv to offset_cm550_mv, offset_bow_mv, gain_min, bw_min_mhz, noise_max_mv, delay_ns, kickback_uv |
| hold | mixer with its array load: a 20 us track, then rxin steps from 0.05 to 0.95 V 20 ns before the sampling edge, against the same step after a 100 ns track | hold_error_lsb, vgs_rp_end_v, vgs_cn_end_v, the largest voltage across each pair of terminals of any mixer MOSFET and overstress_v, the largest less vdd |
| hold_long | as hold with a 0.5 ms track (benches/long.toml, `make hold-long`, not in CI) | as hold |
| edge_sweep | mixer with its array load at 1 MS/s, the sampling edge stepped across one clk period in 16 phases, rxin at 0.95 V | sample_error_lsb, worst_phase |
| refresh_recharge, refresh_reboost, refresh_share | mixer with its array load and the buffer driving vcmb, rxin at 0.95 V: after three refresh periods of tracking, one track for each sampling edge, stepped every 0.5 ns within 10 ns of one refresh event (the start of recharge, its end when the spare boosts are re-boosted, the share pulse) and coarser in the gap after it, against quiet reference tracks | sample_error_lsb, the worst edge, overstress_v |
| mixer | pass-gate on-resistance from 0.05 to 0.95 V (not a row; `make ron`) | ron_mv50 to ron_mv950, ron_spread_pct |
| dac_step | one 16-unit step on each side of the whole top-plate node (not a row; `make transfer-gain`) | transfer_gain |
| weights | (signoff/cdac_array.toml) bank weights of the extracted array from the capacitance of each bottom plate to its top plate | max_error_lsb, each bank's weight |
| model | command bench (bulquad.model_bench): the block runs of the model at the corner (bank weights of the extracted array, transfer gain, Ron from 0.05 to 0.95 V, charge injection, .noise split into the parts that the chop cancels and those that it does not, comparator offset over input common mode for four fixed mismatch seeds, buffer error in both chop states), then the model, with the dynamic range at the edge times of tones of 250 kHz, 1 kHz, 10 Hz and 10 mHz | sndr_db, dr_db (the worst tone), dr_250khz_db to dr_10mhz_db and their parts; writes spectrum.csv, dr_tones.csv and dr_pairs.csv for the datasheet |
| agreement | command bench (bulquad.agreement): one chopped pair of the channel tone from the first edge after reset (benches/agreement.sp) and the model for the same tone at the same corner | magnitude_gap_pct, both magnitudes and phases |
| flow | command bench, no corners: the stock OpenROAD flow on sky130hd for the sequencer, routed, then its slack at the slow and fast corners with a 5 % derate (flow/run.sh) | setup_slack_ns, hold_slack_ns, route_violations, core_area_um2 |
| sequencer | Icarus, no corners: the sequencer against a behavioural mixer, a CDAC of known unequal weights and an ideal comparator in both modes with square and strobed clocks, and the refresh outputs, then a reset test with sampling edges and an unknown `sampled` in reset (benches/sequencer.sh) | failures, codes_checked, unknown_outputs |

The transient runs are noiseless, so the noise figure is an estimate from .noise and says so. The channel, strobe, offset and reset readers fail unless every sample follows the rising edge of its own clock within 10 ns.

The whole-channel decks (rig.spice) run at ngspice's default tolerance and a 10 ns step limit, which gave the same codes as reltol=1e-4 at typical, and the other benches at reltol=1e-4. Every bench runs on KLU, except the noise and comparator decks, which need the sparse solver for .noise. No deck uses device bypass, which made the operating point of several decks converge to a wrong state (doc/design_notes.md, Run time). The power deck runs at reltol=3e-4, where the standard cells' flip-flops stay correct.

The hold bench in CI tracks for 20 us, about 19 refresh periods. At the low-leakage corners the refresh lifts the boosted gate 40 to 90 mV above its level after a short track within that time, and a longer track may lift it further, so the 20 us run does not stand in for the 0.5 ms one. The 0.5 ms track is the same deck with a longer track (benches/hold_long.sp). It costs about an hour of CPU a condition, so it runs from `make hold-long`, which writes its results to doc/hold_long.md, and not in CI. It ran to its end on commit 6335c23 at all three conditions, each run taking about 60 CPU minutes: hold errors of 0.29 LSB at fast_hot, 0.21 LSB at ff and 0.31 LSB at ss with 1.62 V and 125 C (limit of the hold rows 0.5), and no mixer device more than vdd + 0.09 V across two terminals.
