Design review
=============

The plan was reviewed against the specification before any circuit was designed. Each fault below was shown with a failing case worked by hand from the PDK models, and the plan was changed before design started. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Q sample of the channel tone (0.846 V) at ss, 1.62 V, -40 C through a plain transmission gate. The pfet_01v8 threshold of 0.84 to 1.14 V and about 0.3 V of NMOS body effect leave the gate off, so the sample reads near 0.1 V instead of 0.346 V.
     - high
     - Every mixer gate has a bootstrapped NMOS (gate held about vdd above the input while on), built alike on rxin and vcmb so that their injection matches. Target Ron is 400 ohm or less, flat within 10 % over 0.05 to 0.95 V at slow_cold.
     - recovery rows at slow_cold, and the mixer bench that prints Ron from 0.05 to 0.95 V at every corner
   * - 2
     - Buffer at slow_cold with its inputs at 0.5 V. A long PMOS pair sized for 0.4 mV offset needs about 1.18 V of Vsg, which with a tail does not fit in 1.62 V. Its offset lies ahead of the mixer swap, so the swap alone would not remove it.
     - high
     - Short PMOS pair with each well on the common source, swapped by chop together with the mixer so that its offset and flicker noise cancel in the pair difference. DC gain of 66 dB or more at every corner, because the finite-gain error is not chopped. Settling after re-arm replaces a slew target.
     - residual_offset over 10 mismatch samples at every corner, and the stability bench, which prints the tail's Vsd (100 mV or more at slow_cold)
   * - 3
     - Preamplifier at slow_cold during a Q conversion, with its input common mode falling from 0.67 V to 0.43 V. A long PMOS pair drives its tail out of saturation for most of the conversion.
     - high
     - Short PMOS pair with wells on the common source, sized so that the tail stays in saturation up to 0.55 V of input common mode at slow_cold, where the fine decisions are made.
     - recovery rows at slow_cold, the comparator bench and the crossing runs
   * - 4
     - Sequencer bench with bank weights scaled by the attenuation C/(C + Cp). With Cp of 100 fF the codes span 11 to 1012 with only 1002 distinct values, so the 1024-code coverage row cannot be met and full scale shrinks to 0.49 V.
     - high
     - The sequencer keeps the integer unit counts, so codes span 0 to 1023. The attenuation is applied as the transfer gain a to the I and Q parts.
     - sequencer_coverage row
   * - 5
     - Channel at typical with the attenuation taken from the array alone. The preamplifier input (Cgd times its gain) and the switch junctions add 60 to 100 fF, a gain error of 1.3 to 2.1 % that alone breaks the 1 % typical row, and one constant moves by -0.5 to +0.7 % over the capacitor corners.
     - high
     - a is measured once by a DAC-step run on the whole top-plate node (array, switches, preamplifier and wiring) at typical and committed with the make target that measures it. Its spread over corners is carried in the magnitude budget.
     - recovery_magnitude rows and model_agreement
   * - 6
     - Continuous 1 MS/s record with chop advancing every pair. The comparator offset turns into a tone at fs/4 after de-chopping, and 3 mV of offset limits SNDR to about 40 dB. A model fed only the residual offset would miss it.
     - high
     - The chop_en input holds chop at 0 in a stand-alone ADC mode. SNDR is specified in that mode with DC excluded, and the model takes the comparator's offset as well.
     - sndr row, and the sequencer bench in both modes
   * - 7
     - SNDR at slow_cold for a -1 dBFS tone at 490 kHz (0.054 to 0.946 V at rxin). Ron moving by 20 % about 1.2 kohm on 5.75 pF gives tracking distortion of -53 dBc against -62 dBc budgeted.
     - medium
     - Ron of 400 ohm within 10 % (fault 1), 5.3 pF per side budgeted at slow_cold, and an input range of 0.05 to 0.95 V in the port table.
     - sndr row, with Ron(V) taken from the mixer bench
   * - 8
     - CI time. Offset runs of two pairs cost more than a channel run, so 30 samples take 150 to 300 CPU minutes and CI 23 to 42 minutes before the flow.
     - medium
     - The offset is taken from one chopped pair at 1 us spacing from a converged start, since transient runs are noiseless. That is about 2 CPU minutes a sample and about 130 CPU minutes for all benches.
     - the CI log's run time

First cut and revised plan
--------------------------

The first cut was read netlist by netlist, and its channel waveforms were examined at typical. A second reading of the plan raised cases A to D, and the plan revised for them was read once more against the specification alone (E to J). No limit was eased. Each case is kept as a row of signoff/bulquad.toml or named with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A
     - A 10 Hz tone at fast_hot makes the mixer track for 75 ms before the I edge. On the first cut the boosted gate fell by 3.1 V/ms with 0.95 V at rxin and sat at vdd after about 0.2 ms, so below a few kHz each gate was a plain NMOS with kilohms of resistance and an input-dependent injection. No bench tracked for more than 2 us.
     - high
     - Tones from 10 mHz to 250 kHz are supported. The boost charge was first refreshed while the mixer tracked. Since case R the sequencer opens the track only a window before each predicted edge, so no timed track needs a refresh, and a longer one is tagged untimed.
     - window bench (a 27.75 us track after a 50 us hold, and tracks out to 0.5 ms), project rows hold_error and hold_error_low_supply (0.5 LSB), track_limit and track_limit_low_supply (L = 50 us)
   * - B
     - Stand-alone mode at -1 dBFS. The fine decisions happen at an input common mode of 0.25 V + x/2, from 0.03 to 0.47 V. The first cut's preamplifier gain fell to 1.3 at 0.05 V and 125 C, so the latch offset reached the input and moved with x. Redundancy repairs early decisions only, and chopping cancels the error only in the pair. The noise row had 1.3 % of margin at fast_hot.
     - high
     - The preamplifier keeps a gain of 5 or more and 0.25 mV or less of noise from 0.03 to 0.55 V at every corner. The offset curve stays within 0.5 LSB of a straight line over 0.03 to 0.47 V, and the model takes the measured curve.
     - comparator bench over 10 mismatch samples a corner, project row offset_bow; the sndr row, whose model takes the worst of four measured offset curves
   * - C
     - One-cycle strobes (62.5 ns) on clk_i. With track = arm & !clk_i the mixer tracks again when the strobe falls, until arm falls up to 187 ns later, which is 17 deg at 250 kHz.
     - high
     - A sample latch in the mixer is set by the rising edge of the selected clock and cleared while arm is low. The sequencer synchronises the latch output `sampled` instead of the clocks.
     - strobe bench (20 ns strobes at typical), project rows strobe_magnitude and strobe_phase; the channel and strobe benches check every sample's time against its clock edge
   * - D
     - Flicker noise of the buffer's mirror, if left out of the chopper, adds in full to the averaged pairs, and 15 uV of it alone reaches the 90 dB dynamic range limit.
     - medium
     - Already handled by the first cut. The switches at the mirror exchange its diode and output roles with the pair, so the mirror's offset and flicker are chopped. The model takes the flicker of what is not chopped from .noise, split by device, as noise correlated across the pairs.
     - residual_offset; dynamic_range
   * - E
     - Channel at 250 kHz with square clocks. At re-arm after Q0 both clocks are high, and sel_q changed in the same cycle as arm rose, so the clock select's hazard gave a rising edge that set the new sample at once and I1 was taken about 2 us early.
     - high
     - sel_q and chop advance one clk cycle after arm falls, while the mixer holds and the latch is held clear. The latch is edge-triggered, so arming while a clock is high waits for its next rising edge. Each code keeps the tags of its own sample.
     - channel and strobe benches, whose reader fails unless every sample follows its own clock edge within 10 ns
   * - F
     - A 2 LSB bar on the span of the comparator offset. A straight-line change of 2 LSB is only a gain error and fails it, while a bow of 2 LSB at both ends passes and gives a second harmonic near -53 dBc.
     - medium
     - The bar is the deviation from the best straight line over 0.03 to 0.47 V, 0.5 LSB or less, which keeps the second harmonic under -59 dBc.
     - comparator bench, project row offset_bow
   * - G
     - A hold bench that samples DC levels after a long track passes without any refresh, because a DC level settles through any resistance and the injection difference is only 0.1 to 0.2 LSB.
     - medium
     - The bench steps rxin from 0.05 to 0.95 V 20 ns before the sampling edge after a long track, and compares the result with the same step after a 100 ns track, at fast_hot and at ff and ss with 1.62 V and 125 C. Since case R it is the window bench, which tracks for 2 M at 10 mHz after a 50 us hold and prints the error for tracks out to 0.5 ms.
     - window bench
   * - H
     - A refresh clocked from clk fires inside every short track (126 to 188 ns at 1 MS/s) at a random phase to clk_i, and a registered enable can reopen a switch after the edge.
     - medium
     - The refresh started only after many clk cycles of tracking and was stopped directly by `sampled`. Since case R there is no refresh.
     - edge_sweep bench (the sampling edge stepped over one clk period in 16 phases at 1 MS/s), project row sample_error (0.25 LSB)
   * - I
     - The plan said that the buffer's inputs and drains are exchanged, which chops the pair but not its mirror, while the budgets counted the mirror as chopped.
     - low
     - The plan text now follows the first cut, whose mirror roles are exchanged with the pair. The offset budget holds the finite-gain and injection terms.
     - residual_offset
   * - J
     - Noise per conversion integrated from 50 kHz leaves out the flicker that a stand-alone record keeps above its lowest bin (244 Hz for 4096 points at 1 MS/s).
     - medium
     - The noise row integrates from 244 Hz to 10 GHz with the preamplifier at its worst common mode over 0.03 to 0.55 V, and prints the 50 kHz figure beside it.
     - input_noise

Review of the signed-off channel
--------------------------------

The channel as signed off was read once more by a reviewer who had the specification, the plan and the project, and the cost of its runs was measured on the channel deck. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - K
     - The dynamic range was computed with conversions 1 us apart and the flicker drawn down to 61 Hz, a timing that no served tone has. A tone f has its pair halves 1/f apart and a 4096-pair record of 8192/f, up to 9.5 days at 10 mHz. A model run with the flicker drawn eight times lower gave 94.8 dB at slow_cold.
     - medium
     - The model takes every tone at its own edge times, with the flicker drawn down to the lowest bin of its own record, and the row's figure is the worst of 250 kHz, 1 kHz, 10 Hz and 10 mHz. Every tone is above 96 dB at every corner, so no dither was added. The 94.8 dB run moved the chopped offset from record to record, and the averaged I part of a sub-LSB input depends on where that offset sits within an LSB, because 0.2 LSB of noise does not dither the code steps. A whole-LSB dither does not change that, and a sub-LSB dither is open in signoff/pending.
     - dynamic_range and dynamic_range_stretch rows; the datasheet's curve of dynamic range against tone frequency
   * - L
     - Reset held arm high, so the mixer's sample latch was never cleared in reset, and a clk_i edge in reset, or a latch that powered up set, was converted as I0 after release.
     - medium
     - Reset holds arm low, which clears the latch and lets the boost capacitors recharge in hold. arm rises on the first clk after release, and the first sampling edge may come 200 ns after release.
     - the sequencer's reset test (sampling edges and an unknown and then set `sampled` in reset); the reset bench at every corner, project rows reset_magnitude and reset_phase (2 % and 2 deg), whose reader fails unless the first code is I0 and no sample comes from an edge in reset
   * - M
     - CI took 6,013 s of the 7,200 s in which a landing is accepted, and 665 CPU minutes. The mixer's refresh counter cost a factor of 1.7 on every whole-channel run and reltol=1e-4 another 1.6.
     - medium
     - The refresh was counted in the sequencer (registered outputs recharge and share, counting while arm is high), and the mixer only gated them by track, until the refresh went (case R). The whole-channel benches run at the default tolerance with a 10 ns step limit on KLU, which gave the same codes as reltol=1e-4. The power bench runs at reltol=3e-4, where the standard cells stay correct. Device bypass, tried for every deck, broke the operating point of the stability, noise and offset decks in the CI run of ed8cc7a and is off again. Clean-clone CI runs of 27f5cc9 and d7e4c46 took 196.1 and 219.8 CPU minutes (1,970 and 2,219 s on 8 cores) against the budget of 200. With the refresh gone (case R) a clean-clone run of 8f9a191 took 115.7 CPU minutes and 1,263 s; its longest single run, the power bench, took 11.4 minutes, and `make channel` takes 2.4 CPU minutes.
     - the CPU time that .ci/run prints; the CPU time of make channel
   * - N
     - The one transfer gain measured at typical against a at ss, 1.62 V, -40 C with the passives low was estimated to give 1.83 to 2.03 % of magnitude error there, and the channel had run only at the favourable crossing.
     - low
     - The channel runs at both capacitors-low crossings as project rows. The preamplifier pair is 40 um wide with dummy devices for neutralisation in place of MIM capacitors, and the array's columns are paired and its top-plate bus narrowed, which cuts the top-plate capacitance that does not follow the MIM corner by about half.
     - signoff/crossings.toml, rows recovery_magnitude_passives_low and recovery_phase_passives_low (2 % and 2 deg); make crossings, which prints the transfer gain at each crossing
   * - O
     - The hold bench printed 2.43 V across drain and source of a mixer device at fast_hot, past the 0 to 1.95 V in which the SkyWater PDK's device documentation gives the 1.8 V FET models as valid.
     - medium
     - In the stand-alone mode, with chop held at 0 and the logic inputs driven through 50 ohm as on the window bench, no mixer MOSFET sees more than vdd + 0.1 V across any two terminals, gate to bulk of a conducting switch excepted. The cascodes sit in their own p-wells with their source node held at vdd while tracking, and the delays are set by small capacitors instead of long inverters. In the chopped mode each edge of chop still lifts the floating stack nodes xon0 and xon1 of the phase drives past vdd + 0.1 V. The circuit is left so, because the specification sets no device-voltage limit.
     - window bench, project rows device_voltage_window (every corner), device_voltage_hold and device_voltage_hold_low_supply, each at most 0.1 V with chop held at 0; no bench reads device voltages in the chopped mode. The refresh sweeps, which found vdd + 0.23 V on a spare's transfer gate at slow_cold, went with the refresh (case R)
   * - P
     - No bench put a sampling edge at a refresh event. With the real buffer the common-mode spare's re-boost was estimated to leave about 0.2 LSB for 1 to 5 ns.
     - medium
     - Three refresh-sweep benches, one for each refresh event (the start of recharge, its end when the spares are re-boosted from rxin, the share pulse), step the sampling edge every 0.5 ns within 10 ns of the event and coarser in the gap after it, after three refresh periods of tracking, with the buffer driving vcmb. The sweeps found more than the estimate: an edge 0 to 1 ns after the start of recharge took 0.79 LSB at typical and one after its end 0.44 LSB. The start of recharge was a fight between each spare's z pull-up and the device that held z at its bottom plate, which pushed current through the still-closed spare pass gate into vcmb and rxin; that device is gone from the spares, and the start of recharge costs at most 0.10 LSB. The end of recharge, when the spares' bottom plates return from vss to their inputs, took 0.32 to 0.62 LSB over the corners; three changes of the spares' sequencing each pushed a device past vdd + 0.1 V, and the row stayed open until the refresh went (case R).
     - the refresh-sweep benches and their rows, until the refresh and the sweeps went with case R
   * - Q
     - The 0.5 ms hold run had never run to its end.
     - low
     - Run to its end outside CI on commit 6335c23, about 60 CPU minutes a condition: 0.29 LSB at fast_hot and 0.21 and 0.31 LSB at ff and ss with 1.62 V and 125 C (limit 0.5), no mixer device past vdd + 0.09 V.
     - doc/hold_long.md, the record of the refreshed design; the window bench now runs a 0.5 ms track in CI

Review of the refreshed mixer and of small signals
--------------------------------------------------

The channel with the refreshed mixer was read once more, its CI was run in a clean clone, and the project's own model was run in a copy to measure small tones with and without dither. The plan revised for cases R and S was read by one more reviewer. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R
     - A sampling edge 0 to 1 ns after the end of a refresh recharge took 0.51 LSB at typical and 0.62 LSB at fast_hot against 0.25, and the refresh sweeps put vdd + 0.23 V across a spare's transfer gate at slow_cold. A tone clock decoded from a synthesiser clocked by clk, as in the EIS system-on-chip reference (Section 3.2), has its edges a fixed delay after clk edges, where the refresh events also sat, so at some tone frequencies every sample would meet the same event.
     - high
     - Built. The sequencer times clk_i and clk_q and raises arm only M = 32 + (P >> 23) cycles before each predicted edge, so no timed track needs a refresh. The spare boosts, the refresh gating, the share-pulse shaping, the refresh timer and its outputs are gone, and the bootstrapped switch is one leaf cell (bootswitch) placed four times. The three refresh sweeps, the 0.5 ms hold deck and its configuration went with the refresh, and so did their rows. Without refresh a window-long track holds within 0.15 LSB and a 50 us one within 0.23 LSB at fast_hot.
     - window bench (hold, device-voltage and track-limit rows), slow_tone bench (project rows slow_tone_magnitude and slow_tone_phase), the sequencer bench's window cases
   * - S
     - A battery cell's response is 0.1 to 5 mV. With 0.2 LSB of noise the code steps are not dithered, and the averaged parts carry the code-step error in full (model: -7.1 % at 1 mV and +65 % at 0.25 mV at slow_cold).
     - high
     - Not built yet. The plan adds a pair dither that is the same in a pair's four samples and cancels in the pair difference.
     - open in signoff/pending (pair_dither)
   * - T
     - A dither within one LSB leaves the error of unequal code widths (4.6 to 13 % at 1 mV with quarter-LSB dither and bank errors within the extracted array's 0.093 LSB, model).
     - high
     - Not built yet. The plan's dither spans 16 LSB in quarter-LSB steps.
     - open in signoff/pending (pair_dither)
   * - U
     - Four dither levels cancel the code-step error only if evenly spaced; one level 0.05 LSB off leaves 7.9 % of the undithered error.
     - medium
     - Not built yet. The plan takes 64 levels from one resistor string, with their evenness as a row (0.01 LSB).
     - open in signoff/pending (pair_dither)
   * - V
     - A tone clock from its own crystal drifts against clk: at 10 mHz 0.025 ppm in a period is 40 cycles, more than a 32-cycle window, so early edges are missed and late ones make every track long; an edge 30 cycles early after a frequency step leaves a track of 25 ns, inside vcmb's recovery, with no tag.
     - medium
     - Built. The window opens W + (P >> 23) cycles before the predicted edge (about 14 us at 10 mHz). A code whose track was shorter than 2 cycles or longer than L = 50 us (800 cycles, measured) is tagged code_untimed, and its pair is to be discarded. An edge that comes while arm is low makes the sequencer arm at once and learn P and D again.
     - sequencer bench (periods from 1 us to 2^20 cycles, near 2^31 with preloaded counters, one cycle of jitter, a drift of 0.2 ppm a period, period steps both ways, an early edge, 10 ns strobes, reset during a wait, a change of chop_en; each track's length and tag checked); window bench for L
   * - W
     - The window logic about doubles the sequencer's gate netlist, which the power run simulated at transistor level together with the whole channel (11 CPU minutes), so that run would pass the 15-minute cap, and the 80 um core would not hold the cells.
     - medium
     - Built. The gate netlist grew from 199 to 614 cells. The power row is the sum of two transistor-level runs in one command bench: the whole channel with the sequencer in Icarus, and the gate netlist alone, driven by the same clocks and reset and by the channel run's comparator decisions and latch output, with its outputs loaded by the gate capacitance of the analog inputs. Both measure one conversion period. The flow's core is 135 um square.
     - power bench (power row; it fails unless the gate netlist gives the channel run's codes); flow rows
   * - X
     - The planted fault that draws the rxin boost capacitors 3 um square was not caught: 132 to 347 ohm at slow_cold and an SNDR of 55.6 dB against the row's 50.
     - low
     - Built. A project row on the mixer bench's ron_spread_pct at every corner, at most 10 %, with the fault aimed at it. The switch is one cell, so the fault draws the boost capacitor of all four switches 3 um square.
     - ron_spread row and the fault
   * - Y
     - The locked row sequencer_area named no corners, so the flow ran three times for one figure.
     - low
     - The lock gives it the typical corner, and the flow runs once.
     - the lock
   * - Z
     - Nothing fixes where the residual offset sits within an LSB, so the model's dynamic range is taken at one chance position (101.5 to 104.1 dB over that position at slow_cold).
     - medium
     - Not built yet. The plan takes the dynamic-range and small-tone figures at the worst of 8 positions across one LSB.
     - open in signoff/pending (dr_offset_positions)
