Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation only.
The first review's cases were fixed in the plan before the first cut. The second review's
cases were checked against the first cut by the shortest simulation that shows them. The first
cut was then reviewed with simulations at corners and crossings (rows C1 to C4), and the plan
for the corners, the drawn core, the model and the logic was read once more (rows R3.1 to R3.6).
The signed-off design was then reviewed as a designer would, with runs that no configuration held
and the model run as a chip's simulation would use it (rows R4.1 to R4.11), and the plan for the
rest of the core and the eight-phase variant was read by hand (rows R5.1 to R5.6).
Each case below names the bench, run or test that covers it, or the later part that brings it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Calibration with the phases low leaves each baseband node floating, so the amplifier's
       noise gain is 1 during the search and about 2.4 in reception. A trim injected at the
       summing node then leaves 15 to 17 mV at mean plus 3 sigma, and a cal bench read with
       the LO held would still pass.
     - serious
     - HOLD forces all four phases high. The DAC current goes into the first stage's load,
       so the trim acts on the input-referred offset. The offset is read in reception,
       50 to 100 ns after release, with the LO running and the LNA on.
     - cal at every corner, 16 samples (offset_i, offset_q read in reception)
   * - 2
     - A complement made by one inverter is 17 to 31 ps late, 5.6 to 10 degrees at 928 MHz.
     - serious
     - Delay-matched true and complement splitter in phase_gen, 1 ps budget.
     - phase at tt with 30 samples, skew_ps printed
   * - 3
     - 40 pF of Cbb puts the N-path pole near 8 MHz and the 20 MHz rejection at 15.6 dB
       (11 dB if read as 40 pF per node).
     - serious
     - About 80 pF floating across each pair, for a 4 MHz pole.
     - rej at tt
   * - 4
     - The CPU budget did not close (about 490 CPU minutes).
     - serious
     - No clocks in startup, CLK2X stopped until DONE in cal and rx, three phase steps in cg,
       16 offset samples. Every bench counted as runs times simulated time times a measured rate.
     - CPU table in the README, measured from signoff's logs
   * - 5
     - Slow devices with high resistors is the best case for gain. Slow devices with low
       resistors lose a further 1.3 to 3.4 dB.
     - serious
     - ss_1v08_85C takes res bcs, ss_1v08_m40C keeps res wcs.
     - cg and nf at ss_1v08_85C
   * - 6
     - Start-up was shown for the bias only, not for the CM loops or the LNA self-bias.
     - serious
     - startup ramps bias, lna and both bb_amp over 10 us with no clocks.
     - startup at every corner (ibias_ratio, lna_bias_ratio, bb_cm_error_mv)
   * - 7
     - With the mixer's in-band load the LNA input moves to about 110 ohm, so gain referred to
       a matched pin is 2.8 dB off.
     - serious
     - Gain is referred to the RFIN amplitude measured at the tone. The LNA's Thevenin is taken
       with the source connected.
     - cg prints rfin_mv. The model bench takes the LNA's Thevenin from its pin voltage with the
       source connected, open and into 100 ohm, and model_agreement holds it to the extracted
       transistors within 1 dB at every corner.
   * - 8
     - A linear model with no offset, DAC or comparator gives the logic bench nothing to decide.
     - serious
     - The model carries offsets, the DAC, settling and a comparator offset.
     - sar_bench (logic_bench) around the model with offsets of both signs up to and beyond the DAC's
       range. The planted fault sar_bit_stuck fails it, and tests/test_logic.py runs it with the
       comparator output forced unknown, which fails it too.
   * - 9
     - A detoured LO wire moves the phase by only 0.1 to 0.3 degree, so that layout fault
       would not be caught.
     - serious
     - The layout fault straps one switch finger's gate to the neighbouring LO wire, which LVS catches.
     - Fault mixer_gate_strap in signoff/mixer.toml, caught by lvs
   * - 10
     - The noise expression was a factor of 4 low, and a source at the circuit temperature reads
       0.7 dB low at 85 C.
     - minor
     - Corrected noise table, LNA at 4.5 mA, source referred to 290 K.
     - nf at every corner, tests/test_nf.py (noiseless amplifier, 290 K reference)
   * - 11
     - A self-biased inverter at ss_1v08_m40C may sit near subthreshold.
     - minor
     - The LNA's PMOS is AC-coupled and its current mirrored from IB.
     - op of lna at ss_1v08_m40C, recorded in Design failures ("LNA gm collapses at ss_1v08_m40C")
   * - 12
     - A single-phase gain includes the DAC's code-32 offset, and the sideband sign was undefined.
     - minor
     - Three phase steps solve for offset, wanted and image parts. For a tone above the LO,
       I + jQ turns counter-clockwise.
     - tests/test_gain.py (known rotation and image, swapped sign, garbled input)
   * - 13
     - A reset synchroniser made the sequence 16 to 17 clocks, and no strobe preceded the first decision.
     - minor
     - 15 clocks: two synchroniser edges, a trial edge, twelve decisions, release on the last.
     - cal.clocks at every corner. sar_reset (logic_reset) and sar_bench (logic_bench, RST_N
       released at several CALCLK phases).
   * - 14
     - High resistors and capacitors raise Rf Cf by 21 to 38 percent, leaving 7 to 10 percent
       of a trim step at the strobe.
     - minor
     - Rf Cf pole of 13 MHz or more at ss_1v08_m40C.
     - cal at ss_1v08_m40C
   * - R2.1
     - With Cbb only floating across each pair, the RF current into a baseband node returns
       only through the two R1 while the opposite switch is open. Zs roughly doubles, gain
       drops by about 5.6 dB and the LNA sees about 277 ohm at 20 MHz offset instead of 27 ohm.
     - serious
     - About 20 pF of MIM from each baseband node to VSS, beside the floating Cbb. The case held.
       A one-off run of the npath deck at tt on a copy of the mixer netlist without those
       capacitors read 311 ohm at the LO and 246 ohm at 20 MHz offset (schematic, not repeated
       in CI). With them the npath bench reads 125 ohm and 45 ohm (schematic).
     - npath at tt (row npath_return_path, z_offset_ohm at most 60 ohm)
   * - R2.2
     - The noise figure named no baseband frequency, so flicker noise could be left out of a
       zero-IF receiver (8.9 dB at 100 kHz against 5.4 dB at 3 MHz in the review's example).
     - serious
     - nf_db is the noise factor averaged over a 10 kHz to 500 kHz channel. The amplifier's
       input pair is 600u/1.5u for a flicker corner near 75 kHz. The case held in part: the nf
       bench at tt (schematic, an estimate from .noise) gives 5.2 dB over the channel and 7.9 dB
       at 10 kHz, so the channel's low edge sits close to the 8 dB limit.
     - nf at every corner, stretch row nf_channel_edge (spot figure at 10 kHz), tests/test_nf.py
   * - C1
     - The common mode of both amplifiers is lost when hot. The first cut gave 7.5 dB of conversion
       gain and 149 mV of common-mode error at ss_1v08_85C, and one-off runs at ff 1.32 V 85 C and
       ff 1.08 V 85 C with high resistors gave -4.1 and -10.0 dB and 268 and 197 mV (schematic).
     - serious
     - The CMFB-controlled loads carry a third of the first-stage branch (80 uA at tt) from a CMFB
       tail of 160 uA mirrored from the same IB as the input tail, so the loop can move them from 0
       to 160 uA. One-off operating points at the four corners and seven crossings (schematic) put the controlled loads at 45 to 60% of their
       range. Common-mode loop margin is 56 degrees or more at the four corners.
     - cg and startup at every corner (conversion_gain, bb_cm_start_up), startup, stab and nf at
       seven crossings in signoff/crossings.toml, `make crossings` for the longer benches
   * - C2
     - Calibration makes the Q offset worse. In one sample the Q search ended near +5 mV with the LO
       held, from -0.4 mV at code 32, and reception moved Q by a further +3 mV in another.
     - serious
     - Two causes were found. The comparator's threshold behind cal_mux had a sigma of about 4 mV at
       the amplifier output, mostly kickback through the mux's mismatched gates, against about 1.7 mV
       of raw output offset in the held state. A PMOS preamplifier now isolates the mux and divides the
       StrongARM's offset, which brings it near 0.5 mV, and the DAC step is a quarter of the first cut's
       (0.125 mV at the input, +/-4 mV range), matched to the measured raw offset. The second cause is an
       offset that the running LO adds in reception, about 0.9 mV sigma at tt on the schematic, which
       one-off reception runs with mismatch in one block at a time trace to phase_gen (about 0.7 mV)
       and the mixer switches (about 0.25 mV). The calibration holds the LO and cannot see it, so it
       stays as the largest part of the residual in reception. In `make trim-compare` on commit 8c589c0
       (doc/offset_trim.md, extracted core), the end of mean +/- 3 sigma over 16 samples at tt goes
       from -2.83 and 4.62 mV at code 32 to 2.06 and 2.10 mV with the LO held, and from -2.07 and
       3.16 mV to 1.77 and 1.54 mV in reception (I and Q), and at ss_1v08_85C from -2.65 and
       4.69 mV to 1.74 and 1.75 mV held, and from 2.00 and 2.95 mV to 2.00 and -1.25 mV in
       reception.
     - cal at every corner, 16 samples, which prints the code-32 and trimmed outputs held and in
       reception. `make trim-compare` (the note Offset before and after trim) compares code 32 with the
       codes found in both states at the four corners.
   * - C3
     - The power-up sequence read 23.8 dB against 25.9 dB from cg at tt, because its phase steps were
       200 ns long and the first began at release.
     - minor
     - rx now holds the tone 300 ns after release before its first step and averages the last 100 ns
       of each step, as cg does. Since then it steps from 0 to 180 degrees only, which reads the
       wanted part plus the image (within 0.3 dB while the sideband ratio is above 30 dB) in 550 ns
       of reception instead of 800 ns: 25.63 dB against 25.68 dB from three steps at tt in one-off
       `signoff sim` runs on the same netlists.
     - rx at tt (power_up_sequence) against cg at tt: 25.63 and 25.80 dB in the clean-clone run of
       commit 02339c3, extracted core
   * - C4
     - HOLD was never shown with CLK2X running, though the chip's clock runs during calibration and
       HOLD falls at any phase of it.
     - serious
     - The hold bench, at every corner, runs six phase generators with their mixers, HOLD falling 10 ps
       either side of each CLK2X edge and 60 and 90 ps after a falling edge. The last two found a divider
       lock (Design failures, "Divider locks when HOLD falls just after a CLK2X falling edge"), which the
       static keepers and a stronger hold_b removed.
     - hold at every corner (hold_release), on the extracted core: no error at the four corners in the
       clean-clone runs of commits a3f0623 and 02339c3
   * - R3.1
     - The untrimmed offset is read with the LO held and the trimmed one in reception, so they cannot
       be compared, and the trim was budgeted for a raw offset about ten times the measured one.
     - serious
     - Both states are measured at both codes. The trim range and step, the comparator and the mux
       were re-budgeted from the measured offset (row C2).
     - cal at every corner (untrimmed_i_mv, held_i_mv, offset_i_mv and the Q figures), `make trim-compare`
   * - R3.2
     - Once phase_gen is drawn, the phase bench's probes of clk and clkb vanish unless labelled, and a
       swap planted in both views leaves a width or skew row unchanged.
     - serious
     - clk and clkb are labelled in the layout's top cell. phase_gen's own configuration has an I/Q-error
       row with no mismatch at three corners, and the swap is aimed at it.
     - Fault lo90_lo270_swapped in signoff/phase_gen.toml, caught by spec:iq_phase_error
   * - R3.3
     - A check that the first pulse after HOLD falls is LO0 can never pass, since the divider starts on
       LO90 or LO180 depending on the half of CLK2X.
     - serious
     - The order is checked from the second LO period after HOLD falls.
     - hold at every corner, tests/test_hold.py
   * - R3.4
     - The CPU ceiling had no margin for the drawn core and the model.
     - serious
     - The cal bench runs the search with cal_sar and the reception of rx_analog in separate decks that
       draw the same mismatch, so only the short search carries the event-driven logic. rx reads its
       gain from two phase steps, and the phase bench records 16 ns with a 5 ps step cap.
     - CPU table in the README, from the clean-clone run of commit 6b5c4ed with the model and the
       logic's flow in: 51 minutes on 8 cores and 366 CPU minutes for the whole of .ci/run, within
       the ceiling of 80 minutes and 450 CPU minutes; still above the aim of 240 (ci_cpu_minutes
       pending)
   * - R3.5
     - The LNA fault aimed at noise_figure moves no figure of the model.
     - minor
     - A row on the model's own gain at tt (model_gain, at least 18 dB), with a second fault entry
       on the same patch.
     - The two fault runs. lna_rf_fifth_noise is caught by noise_figure. lna_rf_fifth_model is
       not: the model's gain falls from 26.1 to 21.3 dB, which moves its figure but still meets
       18 dB, so the entry stands as a listed miss in signoff/pending.
   * - R3.6
     - The DAC's common-mode current was 11% of the first stage's branch against 5% planned.
     - minor
     - The quarter DAC step brings it to 6 uA, 2.4% of the branch at tt.
     - Operating point of bb_amp with its DAC at code 32, recorded in Design failures
   * - R4.1
     - No judged figure showed that the trim acts: the code-32 offset in reception is under a third
       of the 15 mV row, so a dead DAC, or search and reception decks that drew different mismatch,
       would still pass.
     - serious
     - The cal bench fails when the reception deck's code-32 output is more than 10 uV from the
       search's (draw_check_uv). Rows of the project offset_held_i and offset_held_q hold the
       offset with the LO held at the codes found to 3 mV at mean plus 3 sigma, 16 samples, every
       corner. `make trim-compare` now covers the four corners.
     - cal at every corner (offset_held_i, offset_held_q, the draw check), tests/test_cal.py;
       `make trim-compare` on commit 8c589c0 (doc/offset_trim.md), 16 samples at each of the four
       corners.
   * - R4.2
     - The reception offset is averaged 50 to 100 ns after release while the N-path settles with
       tau 40 to 58 ns, so part of a step is still to come.
     - serious
     - The reception deck turns the LNA on 25 ns before release, which removes the LNA's start-up
       from the reception. A one-pole fit could not stand in for the settled value: over 100 ns it
       disagreed with its own later window by 0.4 to 2.2 mV at ss_1v08_m40C, where a slower
       settling remains (Design failures, "Reception offset not settled after 100 ns"). The
       figure is still the 50 ns average.
     - Open, in signoff/pending (reception_offset_settled). `make settle-records` on commit
       8c589c0 (doc/records/settling.md) set the CI figure beside 400 ns of reception: within
       0.16 mV at tt_1v20_27C for four samples, and at ss_1v08_m40C seven of eight figures within
       0.24 mV and one 0.56 mV away.
   * - R4.3
     - The stepped-tone solve averaged 150 to 250 ns after each step, so the gain read low and a
       residue of the previous step read as image. rej opened its 20 MHz window 100 ns after the
       tone changed.
     - serious
     - rej, rx and the model bench read each step from a one-pole fit over its last 150 ns (from
       100 ns after the step, 150 ns for the second step of the model bench's transistor run),
       checked against the fit over the window's later two thirds and refused beyond 1%. rej opens its 20 MHz window 300 ns after the change, its only longer run
       (150 ns). cg still averages: the fit refused its first step at 863 MHz at three corners,
       where the outputs creep through the first 300 ns (Design failures, "Stepped-tone figures read
       before the N-path had settled").
     - meas/settle.py with tests/test_settle.py and tests/test_gain.py; rej, rx and model. cg stands
       in signoff/pending (stepped_tone_settled): `make settle-records` on commit 8c589c0
       (doc/records/settling.md) read its gain 0.13 dB under the 1 us steps at tt_1v20_27C and
       0.48 dB under them at ss_1v08_m40C, where each step settles as one pole of about 56 ns.
   * - R4.4
     - Each pair's spacing from 180 degrees was never judged, and the splitter's two paths (three
       inverters against a transmission gate and two inverters) match at tt only.
     - serious
     - The phase bench reports both pairs' spacing and the splitter skew. phase_gen's
       configuration has rows on the worse pair (within 2 degrees) and the skew (within the 1 ps
       budget) at tt and both extremes, extracted, and leemix a row on the pair spacing over 30
       samples at tt.
     - phase (pair_spacing, splitter_skew in phase_gen.toml; pair_spacing in leemix.toml). The
       latches now reach the rail before the gates' edge, and the complement path's last two
       inverters are trimmed against the true path's, so both rows of phase_gen are met at the
       three corners, extracted (clean-clone run of 3f55d3e) (Design failures, "Pair spacing of the extracted phase generator at the slow,
       cold corner" and "Splitter duty skew"). The complement path still has a TG where the true
       path has an inverter (signoff/pending, phase_gen_matching).
   * - R4.5
     - The input match was never reported, and with the mixer's in-band load the LNA's input sat
       near 93 to 110 ohm.
     - serious
     - S11 from cg's RFIN phasor and the source current, a row of the project at every corner and
       both band edges. It missed (-9.8 dB at tt, -8.2 dB at ss_1v08_m40C), so the LNA was
       resized with its layout: NMOS 390u in 26 fingers and Rf about 420 ohm (Design failures,
       "LNA input match missed -10 dB").
     - cg (input_match), and the LNA's own configuration (S11 with a 125 ohm load at tt and both
       extremes, extracted)
   * - R4.6
     - BIAS[1:0] was never simulated, and the trim was documented as 13%.
     - serious
     - The bias deck prints each block's current at the four codes at every corner, with rows on
       the step (+13.5% and -13.6% at tt), and startup runs at each code at every corner and at
       the seven crossings. cg at 01 and 10 at the extreme corners is `make bias-cg` (on commit
       8c589c0: 24.26 to 27.88 dB, doc/records/bias_cg.md). At
       ff_1v08_85C_rbcs with code 01 the common mode first missed (82.8 mV) because bb_amp's
       tail replicas left saturation; the fixed-load bias and the CMFB mirror were changed
       (Design failures, "BIAS 01 at the fast, hot, low-resistor crossing").
     - bias and startup_codes at every corner; crossings (bb_cm_start_up_codes);
       doc/records/bias_cg.md
   * - R4.7
     - HOLD, SEL_Q and the DAC codes reach the analog blocks through ideal bridges with 100 ps edges,
       and the flow's output load is 10 fF against about 90 fF on the extracted HOLD net.
     - minor
     - The logic's outputs reach rx_analog through the kit's buffers, which the flow sizes for
       0.1 ns edges, each loaded by its route. The pin loads are measured (`make logic-loads`,
       113 fF on HOLD in a one-off run at tt with phase_gen extracted), the route lengths estimated until leemix has a top-level layout, and the
       flow's set_load is their sum. The hold bench also checks that no two phases are high
       together, and `make hold-sweep` sweeps the release over one CLK2X period in 20 ps steps.
     - cal and rx through the buffers, sar_flow (logic_output_edges), tests/test_logic_loads.py,
       doc/records/hold_sweep.md. The routes stay estimates (signoff/pending, logic_drivers).
   * - R4.8
     - The model was not usable in a chip's simulation: the cubic turned over, RFIN as the pin
       voltage gave 63 dB, a supply tied to 1 read 1.0 V, outputs moved only at events, and
       Verilator stopped on width warnings with sar_bench failing there.
     - serious
     - The cubic holds its peak, the outputs limit at the measured swing within the rails, RFIN is
       taken about RFIN_DC, a supply out of range stops the simulation, and the outputs move on a
       0.5 ns step. The model and sar_bench compile without warnings in both simulators.
     - tests/test_model_pins.py (sweep from 0.5 mV to 1 V, supply tied to 1'b1, RFIN as the pin
       voltage, Verilator lint), sar_bench and sar_bench_verilator in CI
   * - R4.9
     - Several document figures were stale, and the README's CPU column was wall time of runs that
       shared 8 cores.
     - minor
     - Figures regenerated from the clean-clone run named in each document, superseded failures
       marked, and the CPU column named for what it measures.
     - README, datasheet, design notes, this table
   * - R4.10
     - The I/Q error held at tt only: at ss_1v08_m40C with 30 samples its sigma doubled and mean
       minus 3 sigma was -2.89 degrees.
     - serious
     - A row of the project on the I/Q error at ss_1v08_m40C, 30 samples. The splitter, gates and
       first two driver stages were doubled, with PMOS fingers of up to 4u so that the extracted
       cell grew from 235 to 282 devices with the reset and keepers, and the latches settle before the gates' edge (Design
       failures, "I/Q phase error over mismatch at the slow, cold corner").
     - phase at ss_1v08_m40C (iq_phase_error_cold)
   * - R4.11
     - The I/Q error and out-of-band IIP3 rows named no reference; rising edges or the source's
       available power give other figures.
     - minor
     - The descriptions name pulse centres and RFIN pin voltage as power into 50 ohm.
     - phase and iip3 at tt
   * - R5.1
     - Gating one 50% counter level with one CLK4X half gives two pulses per LO period.
     - serious
     - Each phase of the variant is the 90 degree window L(k) and not L(k + 90) passing the CLK4X
       half in its second half.
     - The variant's phase_gen8 bench and its settling-margin bench, not built yet
   * - R5.2
     - The variant's harmonic rejection rests on the weights and phases, not on RF attenuation.
     - serious
     - A 35 dB row with a per-path sigma of 1 ps.
     - The variant's harmonic estimate over 30 samples and the chain at tt, not built yet
   * - R5.3
     - Summing eight nodes into two amplifiers raises their noise gain to 6.5.
     - serious
     - One amplifier per pair of opposite nodes and a passive weighted sum (hr_sum).
     - The variant's nf at every corner, not built yet
   * - R5.4
     - The variant's power was budgeted at 14 mW while its phase generator at least doubles.
     - serious
     - 16 mW budgeted, with the variant's own limit of 18 mW and its reason; leemix keeps 14 mW.
     - The variant's power at tt, not built yet
   * - R5.5
     - The variant's CI runs and the proof rows would take CI near its 120-minute limit.
     - serious
     - A table of the variant's CI runs of about 170 CPU minutes, the rest as recorded targets.
     - The clean-clone run of .ci/run once the variant is built
   * - R5.6
     - CLK4X departs from the specification's clock, the settling rule and the folding factor were
       off, and a pure cubic in the model turns over.
     - minor
     - CLK4X stated as the variant's requirement; settled figures from a checked fit (R4.3); 1.053;
       the model holds its peak (R4.8).
     - cg and the model tests now; the variant's datasheet later
