# Bulquad

Bulquad is a chopped quadrature receiver for impedance spectroscopy of battery cells, on SKY130. A 10-bit SAR channel samples the cell's response tone on the rising edge of the I clock and again on the rising edge of the Q clock a quarter period later, and converts each sample within 1 us. Every other tone period the mixer exchanges the input and the buffered common-mode voltage on the capacitor array, so the pair differences (I0 - I1)/2 and (Q0 - Q1)/2 are free of offset and low-frequency noise. The channel runs from 1.62 to 1.98 V over -40 to 125 C.

Battery impedance spectra run from about 10 mHz to a few kHz, and the channel serves tones from 10 mHz to 250 kHz. The sequencer times the edges of clk_i and clk_q and arms the mixer only a window before each predicted sampling edge, so no track lasts much longer than that window, whatever the tone, and the bootstrapped gates hold their boost without any refresh. The sampling instant is the rising edge of clk_i or clk_q through a sample latch in the mixer, which holds the sample until the conversion has started, so square clocks and strobes of 10 ns or more are both accepted.

Every analog block is a transistor-level SPICE subcircuit on the PDK's own devices, and the SAR sequencer is synthesisable SystemVerilog that runs inside ngspice through d_cosim. The CDAC unit array is drawn by a klayout.db script (layout/cdac_array.py), and every whole-circuit bench simulates its extracted netlist. The other blocks are simulated as schematics with junction areas and estimated wire loads. The mixer places one leaf cell, the bootstrapped switch (spice/bootswitch.spice), four times.

```
 rxin --------------------------+
                                |        +--------------+  topp  +--------+   +-----------+
 vcm_in --> [opamp, unity gain] +-vcmb-->|   mixer      |------->| preamp |-->| strongarm |--> cmp_p, cmp_n
                 ^ chop                  | 4 bootswitch |------->|        |   | SR latch  |
 clk_i, clk_q ------------+------------->| cells        |  topn  +--------+   +-----------+
                          |              | sample latch |   |  |                  ^ clk, cmp_en
                          |              +--------------+   |  |                  |
 [iref] --> bias of opamp |  and preamp     |  cdac_array --+--+ <-- cdac_driver <-- dp, dn
                          |                 v sampled                            |
 clk, rst_n, chop_en -----+--------> [sequencer] --> arm, sel_q, chop, cmp_en, dp, dn, code, tags
```

## Results

The table is the specification table of `signoff run signoff/bulquad.toml` as CI ran it in a fresh clone of commit 8f9a191 (`.ci/run`, exit 0 in 1,263 s on 8 cores and 115.7 CPU minutes). Every row is met, the three planted faults of this configuration are caught, and the verdict is SIGNOFF PASS. A later clean-clone run of e5fad82, which differs in the power bench's reading of the netlists and in the documents, gave the same figures in every row, exit 0 in 1,196 s and 114.7 CPU minutes. A clean-clone run of 854beac, which words the three device-voltage rows with the window bench's conditions (chop held at 0, logic inputs driven through 50 ohm), gave the same figures again, exit 0 in 1,120 s and 110.8 CPU minutes, and the rows' wording here is that run's. Every whole-circuit bench, and the window, edge-sweep, noise and stability benches, simulate the extracted CDAC array with the schematics of the other blocks, which carry junction areas and estimated wire loads. The reference, comparator and mixer benches simulate schematics only. The model rows come from the numpy and scipy model, whose parameters the model bench measures at the same corner by block runs on the same netlists. The power row adds the sequencer's gate netlist alone at transistor level on the PDK's standard-cell netlists, which have no junction areas. The offset is read from codes, so it moves in steps of half an LSB (0.49 mV), and the bench prints the buffer's output error in both chop states beside it. signoff words every status as "on the schematic" because some blocks of each bench are schematics.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlists |
|---|---|---|---|---|---|---|---|---|
| Recovered magnitude error, typical (transistors) | at most 1 | 0.21649 | % | typical | 0.21649 | 0.21649 | met on the schematic | extracted array, other blocks schematic |
| Recovered phase error, typical (transistors) | at most 1 | 0.12152 | deg | typical | 0.12152 | 0.12152 | met on the schematic | extracted array, other blocks schematic |
| Recovered magnitude error, every corner (transistors) | at most 2 | 0.89997 | % | slow_cold | 0.21649 | 0.89997 | met on the schematic | extracted array, other blocks schematic |
| Recovered phase error, every corner (transistors) | at most 2 | 0.12901 | deg | slow_cold | 0.089524 | 0.12901 | met on the schematic | extracted array, other blocks schematic |
| Residual input offset after chopping, before trim (transistors, mismatch) | at most 2 | 0.93789 | mV | typical sample 5 | 0.46895 | 0.93789 | met on the schematic | extracted array, other blocks schematic |
| Input-referred analog noise per conversion at 125 C (transistors, .noise estimate) | at most 0.6 | 0.33008 | mVrms | fast_hot temp=125 | 0.28829 | 0.33008 | met on the schematic | extracted array, other blocks schematic |
| Power at 1 MS/s (transistors) | at most 1.8 | 0.45604 | mW | typical | 0.45604 | 0.45604 | met on the schematic | extracted array, other blocks schematic; the sequencer's gates alone |
| Common-mode buffer phase margin with its sampler and CDAC load (transistors) | at least 60 | 66.094 | deg | typical | 66.094 | 68.756 | met on the schematic | extracted array, other blocks schematic |
| Current reference start-up: time from the start of a 20 us supply ramp to 90 % of final current (transistors) | at most 30 | 17.543 | us | slow_cold | 15.155 | 17.543 | met on the schematic | schematic |
| Current reference output current after the slow supply ramp (transistors) | at least 2 | 7.0765 | uA | slow_cold | 7.0765 | 15.496 | met on the schematic | schematic |
| SNDR at 1 MS/s in the stand-alone mode (chop held), -1 dBFS tone near Nyquist (model) | at least 50 | 57.024 | dB | fast_hot | 57.024 | 59.126 | met on the schematic | model |
| Dynamic range: full-scale amplitude over rms noise of the I part averaged over 4096 chopped pairs, worst tone of 10 mHz to 250 kHz (model) | at least 90 | 100.11 | dB | fast_hot | 100.11 | 102.17 | met on the schematic | model |
| SNDR stretch goal, same conditions (model) | at least 54 | 57.024 | dB | fast_hot | 57.024 | 59.126 | met on the schematic (stretch) | model |
| Dynamic range stretch goal, worst tone of 10 mHz to 250 kHz (model) | at least 96 | 100.11 | dB | fast_hot | 100.11 | 102.17 | met on the schematic (stretch) | model |
| Model against transistors on the recovered magnitude of the 250 kHz tone | at most 1 | 0.1026 | % | slow_cold | 0 | 0.1026 | met on the schematic | model and extracted array |
| Sequencer self-checking bench: corrected codes off by more than 0.5 LSB, or a wrong chop order | at most 0 | 0 | count | typical | 0 | 0 | met | RTL in Icarus |
| Distinct output codes checked by the sequencer bench | at least 1024 | 1024 | count | typical | 1024 | 1024 | met | RTL in Icarus |
| Outputs unknown after reset in Icarus | at most 0 | 0 | count | typical | 0 | 0 | met | RTL in Icarus |
| Worst setup slack of the routed sequencer, slow and fast corners with a 5 % derate | at least 0 | 1.8848 | ns | typical | 1.8848 | 1.8848 | met | routed on sky130hd |
| Worst hold slack of the routed sequencer, slow and fast corners with a 5 % derate | at least 0 | 0.0969 | ns | typical | 0.0969 | 0.0969 | met | routed on sky130hd |
| Detailed-route and antenna violations of the routed sequencer | at most 0 | 0 | count | typical | 0 | 0 | met | routed on sky130hd |
| Core area of the routed sequencer (reported) | no limit | 17964 | um2 | typical | 17964 | 17964 | measured (stretch) | routed on sky130hd |
| Sample of a step 20 ns before the edge after a 50 us hold and a 27.75 us track (2 M at 10 mHz), against a 100 ns track (transistors) | at most 0.5 | 0.14531 | LSB | fast_hot | 0.14531 | 0.14531 | met on the schematic | extracted array, other blocks schematic |
| Same as hold_error at 1.62 V and 125 C (transistors) | at most 0.5 | 0.10035 | LSB | fast_hot temp=125 vdd=1.62 | 0.0011264 | 0.10035 | met on the schematic | extracted array, other blocks schematic |
| Largest voltage across two terminals of any MOSFET of the mixer and its four bootstrapped switches over the window run (tracks of 0.1 to 500 us) with chop held at 0 and the logic inputs driven through 50 ohm, less vdd; gate to bulk of a conducting switch excepted (transistors) | at most 0.1 | 0.0925 | V | fast_hot | 0.0925 | 0.0925 | met on the schematic | extracted array, other blocks schematic |
| Same as device_voltage_hold at 1.62 V and 125 C, with chop held at 0 and the logic inputs driven through 50 ohm (transistors) | at most 0.1 | 0.0615 | V | slow_cold temp=125 vdd=1.62 | 0.059 | 0.0615 | met on the schematic | extracted array, other blocks schematic |
| Same as device_voltage_hold at every corner, with chop held at 0 and the logic inputs driven through 50 ohm (transistors) | at most 0.1 | 0.0925 | V | fast_hot | 0.0673 | 0.0925 | met on the schematic | extracted array, other blocks schematic |
| Longest track of the window bench within 0.25 LSB of a 100 ns track, against L = 50 us (800 clk cycles), beyond which the sequencer tags a sample untimed (transistors) | at least 50 | 50 | us | fast_hot | 50 | 50 | met on the schematic | extracted array, other blocks schematic |
| Same as track_limit at 1.62 V and 125 C (transistors) | at least 50 | 50 | us | fast_hot temp=125 vdd=1.62 | 50 | 500 | met on the schematic | extracted array, other blocks schematic |
| Held sample against its mean over 16 sampling-edge phases across one clk period at 1 MS/s (transistors) | at most 0.25 | 0.0024384 | LSB | fast_hot | 0.0004352 | 0.0024384 | met on the schematic | extracted array, other blocks schematic |
| Pass-gate on-resistance of the rxin switch from 0.05 to 0.95 V, (largest - least) / (largest + least) (transistors) | at most 10 | 6.7038 | % | slow_cold | 2.9377 | 6.7038 | met on the schematic | schematic |
| Recovered magnitude error with 20 ns strobes on clk_i and clk_q, typical (transistors) | at most 1 | 0.21649 | % | typical | 0.21649 | 0.21649 | met on the schematic | extracted array, other blocks schematic |
| Recovered phase error with 20 ns strobes on clk_i and clk_q, typical (transistors) | at most 1 | 0.12152 | deg | typical | 0.12152 | 0.12152 | met on the schematic | extracted array, other blocks schematic |
| Recovered magnitude error of a 125 kHz tone whose I tracks the window opens, typical (transistors) | at most 1 | 0.15804 | % | typical | 0.15804 | 0.15804 | met on the schematic | extracted array, other blocks schematic |
| Recovered phase error of a 125 kHz tone whose I tracks the window opens, typical (transistors) | at most 1 | 0.063188 | deg | typical | 0.063188 | 0.063188 | met on the schematic | extracted array, other blocks schematic |
| Comparator offset against input common mode, largest deviation from its best straight line over 0.03 to 0.47 V (transistors, mismatch) | at most 0.49 | 0.058 | mV | fast_hot sample 10 | 0.00014827 | 0.058 | met on the schematic | schematic |
| SNDR at 1 MS/s in the stand-alone mode, -1 dBFS tone near Nyquist, at slow_cold (model) | at least 50 | 59.126 | dB | slow_cold | 59.126 | 59.126 | met on the schematic | model |
| Recovered magnitude error of the first chopped pair after reset, with sampling edges during reset (transistors) | at most 2 | 0.89997 | % | slow_cold | 0.21649 | 0.89997 | met on the schematic | extracted array, other blocks schematic |
| Recovered phase error of the first chopped pair after reset, with sampling edges during reset (transistors) | at most 2 | 0.12901 | deg | slow_cold | 0.089524 | 0.12901 | met on the schematic | extracted array, other blocks schematic |

The crossings configuration, signoff/crossings.toml, gave SIGNOFF PASS in the same run: 0.627 % and 0.090 deg at ss, 1.62 V, -40 C and 0.729 % and 0.123 deg at ff, 1.62 V, 125 C, both with resistors and capacitors at their low corner (limits 2 % and 2 deg).

The drawn array has its own configuration, signoff/cdac_array.toml, which the same CI run signed off as SIGNOFF PASS: zero DRC errors in the PDK's KLayout deck and in Magic's full rules, an LVS match, every bank weight of the extracted array within 0.093 LSB of its unit count over 10 mismatch samples at each corner (limit 0.5), an area of 35,547 um2, and the planted layout fault caught.

The longest single runs of that CI run, from the times of their run folders: power 11.4 minutes, the flow 6.7 (on two cores), each model run 4.3 or less, slow_tone 3.3, each channel run 2.8 or less. Only SIGNOFF PASS is signed off. The open items, among them the parts of the plan that are not built yet, are listed in signoff/pending, and doc/datasheet.md gives the figures by corner with their conditions and curves.

## Quick start

On a machine with the tools below, these two commands do all the set-up (pip packages from requirements.txt, the compiled sequencer) and then run:

```
make channel   # tone recovery at typical: prints i_mv, q_mv, magnitude_mv, phase_deg and their errors
make test      # pytest on the I/Q extraction, the model and the transfer gain reader
```

`make channel` draws the CDAC array, simulates the whole channel at the typical corner through `signoff sim` (2.4 CPU minutes and 147 s for `make channel` in the clean clone of commit 8f9a191 after its CI run), and reads the record of tagged codes that the sequencer wrote.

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
| clk_i, clk_q | in | 1.8 V logic | sampling clocks locked to the tone (10 mHz to 250 kHz); their rising edges are the sampling instants. Square clocks or strobes with a high time of 10 ns or more. The sequencer also times their edges to place the track window |
| rst_n | in | 1.8 V logic | asynchronous reset, active low. Reset holds arm low, so the mixer holds with its sample latch clear, and edges on clk_i and clk_q are ignored. arm rises on the first clk after release, the first sampling edge may come 200 ns after release, and the tone's period is learnt again |
| chop_en | in | 1.8 V logic | 1 selects the chopped quadrature mode, 0 the stand-alone ADC mode (every clk_i edge, chop held at 0) |
| code[9:0], code_valid, code_q, code_chop | out | 1.8 V logic | corrected code of each conversion and its tags (Q sample, chop phase) |
| code_untimed | out | 1.8 V logic | tag: the track before this sample was shorter than 2 clk cycles or longer than L = 50 us (800 cycles); a pair with an untimed code should be discarded |

A code c stands for (c - 511.5) x 0.977 mV x a, where a = 0.960403 is the transfer gain of the top-plate node, measured by `make transfer-gain` (the dac_step bench at typical on the extracted array) and kept in bulquad/transfer_gain.txt. One chopped pair is I0, Q0, I1, Q1, and the recovered parts are I = (cI0 - cI1)/2 and Q = (cQ0 - cQ1)/2 in the same units. Magnitude is hypot(I, Q) and phase is atan2(I, Q).

## Timing

One conversion takes 16 cycles of clk: the sample latch sets on the selected clock edge, a two-flop synchroniser reports it, arm falls, eleven decisions follow, and arm may rise again 14 cycles after the edge. The track window decides when it does. The sequencer counts the I period P and the I-to-Q spacing D in clk cycles from the synchronised edges of clk_i and clk_q, predicts the next sampling edge (Q at tI + D, I at tI + P) and holds arm low until M = 32 + (P >> 23) cycles before it. Where that edge is nearer than M when the conversion ends, arm rises at once. Until P and D are known, after reset, after a change of chop_en and after an edge that came while arm was low, arm rises at once and P and D are learnt again.

| Tone | P (clk cycles) | M | I track | Q track |
|---|---|---|---|---|
| stand-alone, 1 MS/s | 16 | 32 | 2 to 3 cycles, arm at once | no Q sample |
| 250 kHz | 64 | 32 | 32 cycles (2 us) | about 2 cycles, arm at once |
| 125 kHz | 128 | 32 | 32 cycles (1,983 ns in the slow-tone bench of the CI run of 8f9a191, extracted array) | about 19 cycles, arm at once |
| 10 mHz | 1.6e9 | 222 | 222 cycles (14 us) | 222 cycles |

A code is tagged code_untimed when its track was shorter than 2 cycles or longer than L = 50 us (800 cycles), the longest track that the window bench holds within 0.25 LSB of a 100 ns track at every condition where it runs. A pair with an untimed code should be discarded. The window's allowance of P >> 23 follows a tone clock whose period drifts by up to 0.12 ppm a period; a faster drift makes late edges give long tracks or early edges come while arm is low, which the sequencer then relearns from.

## Contents

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block (iref, opamp, mixer, bootswitch, cdac_array, cdac_driver, preamp, strongarm) and the analog top level bulquad.spice; the mixer places four bootswitch cells, and the sign-off configurations list the leaf cells, so decks include mixer.spice and bulquad.spice as levels above them |
| layout/ | cdac_array.py, the klayout.db script that draws the CDAC unit array (`make layout`) and its picture doc/cdac_array.png (`make layout-png`) |
| rtl/ | the sequencer (sequencer.sv), which is all that is synthesised |
| benches/ | ngspice testbenches; rig.spice is the whole-channel harness shared by channel, strobe, offset, reset, slow_tone, agreement and power, clocks.spice its clock, reset and mode sources, power_gates.sp the deck of the sequencer's gate netlist alone, window.sp the long-tracking deck, mixer_probe.control the mixer's nodes for the device-voltage reader (written by `python3 -m bulquad.stress --probe`); crossings.toml adds the crossing corners to the sign-off configuration; sequencer_cosim.sv is the sequencer's d_cosim wrapper, which also writes the record of tagged codes with the time of each sample, of its clock edge and of the start of its track, and sequencer.sh runs the sequencer's Icarus testbenches |
| bulquad/ | I/Q extraction and the record's timing checks (`python3 -m bulquad.recover`), the transfer gain with its writer, the device-voltage reader of the window bench (`python3 -m bulquad.stress`), the model of errors and noise (model.py) with the block runs that feed it (blocks.py), and three command benches (model_bench.py, agreement.py, power.py) |
| signoff/ | the locked limits, the sign-off configurations (bulquad.toml and crossings.toml, kind models, cdac_array.toml, kind analog) and the list of open items; the preamp, strongarm and bootswitch limits wait for their drawn blocks |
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
| slow_tone | whole channel, 125 kHz tone of 400 mV at 30 deg, a warm-up pair and one chopped pair, whose I tracks the window opens | magnitude_error_pct, phase_error_deg, each sample's track; the reader fails unless every track of the pair lasts from 125 ns to 2,125 ns (M + 2 cycles) and no sample is untimed |
| noise | .noise at 125 C of the buffer and sampler while tracking, and of the preamplifier with its latch at six common modes from 0.03 to 0.55 V, integrated from 244 Hz to 10 GHz | noise_mv, noise_50k_mv (the same from 50 kHz), sampler_mv, preamp_mv, preamp_worst_cm |
| power | command bench (bulquad.power): the whole channel at 1 MS/s in the stand-alone mode with the sequencer in Icarus (benches/power.sp), then the sequencer's gate netlist alone at transistor level on the PDK's standard-cell netlists (benches/power_gates.sp), driven by the same clocks and reset and by the channel run's `sampled`, cmp_p and cmp_n, its outputs loaded by the gate capacitance of the analog inputs; each averages one conversion period, and the bench fails unless the gate netlist gives the channel run's codes and its conversion takes 11 clk cycles | power_mw, analog_mw, sequencer_mw, codes_matched |
| stability | loop gain of the buffer loaded by the tracking sampler and array | phase_margin_deg, dc_gain_db, gbw_mhz, tail_vsd_mv |
| startup | reference with a 20 us supply ramp from 0 V | start_us, iref_ua |
| comparator | preamplifier and latch on 4.7 pF top plates, one mismatch sample a run: the offset by bisection of clocked decisions at input common modes of 0.03, 0.15, 0.25, 0.35, 0.47 and 0.55 V, gain, bandwidth and noise at each | offset_cm030_mv to offset_cm550_mv, offset_bow_mv, gain_min, bw_min_mhz, noise_max_mv, delay_ns, kickback_uv |
| window | mixer with its array load: a 27.75 us track (2 M at 10 mHz) after a 50 us hold, then tracks of 35 us to 0.5 ms, each with rxin stepping from 0.05 to 0.95 V 20 ns before the sampling edge, against the same step after a 100 ns track | hold_error_lsb, hold_error_27p75us_lsb to hold_error_500us_lsb, track_limit_us (the longest track within 0.25 LSB), the largest voltage across each pair of terminals of any mixer MOSFET and overstress_v, the largest less vdd |
| edge_sweep | mixer with its array load at 1 MS/s, the sampling edge stepped across one clk period in 16 phases, rxin at 0.95 V | sample_error_lsb, worst_phase |
| mixer | pass-gate on-resistance of the rxin switch from 0.05 to 0.95 V (`make ron`) | ron_mv50 to ron_mv950, ron_spread_pct |
| dac_step | one 16-unit step on each side of the whole top-plate node (not a row; `make transfer-gain`) | transfer_gain |
| weights | (signoff/cdac_array.toml) bank weights of the extracted array from the capacitance of each bottom plate to its top plate | max_error_lsb, each bank's weight |
| model | command bench (bulquad.model_bench): the block runs of the model at the corner (bank weights of the extracted array, transfer gain, Ron from 0.05 to 0.95 V, charge injection, .noise split into the parts that the chop cancels and those that it does not, comparator offset over input common mode for four fixed mismatch seeds, buffer error in both chop states), then the model, with the dynamic range at the edge times of tones of 250 kHz, 1 kHz, 10 Hz and 10 mHz | sndr_db, dr_db (the worst tone), dr_250khz_db to dr_10mhz_db and their parts; writes spectrum.csv, dr_tones.csv and dr_pairs.csv for the datasheet |
| agreement | command bench (bulquad.agreement): one chopped pair of the channel tone from the first edge after reset (benches/agreement.sp) and the model for the same tone at the same corner | magnitude_gap_pct, both magnitudes and phases |
| flow | command bench, no corners: the stock OpenROAD flow on sky130hd for the sequencer, routed, then its slack at the slow and fast corners with a 5 % derate (flow/run.sh) | setup_slack_ns, hold_slack_ns, route_violations, core_area_um2 |
| sequencer | Icarus, no corners: the sequencer against a behavioural mixer, a CDAC of known unequal weights and an ideal comparator in both modes with square and strobed clocks, and the track window over tone periods from 1 us to 2^20 clk cycles and, with preloaded counters, near 2^31, with jittered and drifting edges, period steps, early edges, 10 ns strobes, reset during a wait and a change of chop_en, each track's length and untimed tag checked; then a reset test with sampling edges and an unknown `sampled` in reset (benches/sequencer.sh) | failures, codes_checked, unknown_outputs |

The transient runs are noiseless, so the noise figure is an estimate from .noise and says so. The channel, strobe, offset, reset and slow-tone readers fail unless every sample follows the rising edge of its own clock within 10 ns, and unless no sample of the measured pair is tagged untimed.

The whole-channel decks (rig.spice) run at ngspice's default tolerance and a 10 ns step limit, which gave the same codes as reltol=1e-4 at typical, and the other benches at reltol=1e-4. Every bench runs on KLU, except the noise and comparator decks, which need the sparse solver for .noise. No deck uses device bypass, which made the operating point of several decks converge to a wrong state (doc/design_notes.md, Run time). The gate-netlist deck of the power bench runs at reltol=3e-4, where the standard cells' flip-flops stay correct.

The window bench tracks for up to 0.5 ms without refresh. A quiet track lets the simulator take steps of up to 1 us, which gave the same errors within 0.0004 LSB as 20 ns steps, so a run costs about 25 CPU seconds (signoff sim runs of the window bench while it was written, extracted array). doc/hold_long.md keeps the 0.5 ms run of the refreshed mixer of commit 6335c23, which the track window replaced.
