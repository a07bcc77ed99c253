Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation only.
The first review's cases were fixed in the plan before the first cut. The second review's
cases were checked against the first cut by the shortest simulation that shows them. The first
cut was then reviewed with simulations at corners and crossings (rows C1 to C4), and the plan
for the corners, the drawn core, the model and the logic was read once more (rows R3.1 to R3.6).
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
     - cg prints rfin_mv. The model bench is not built yet.
   * - 8
     - A linear model with no offset, DAC or comparator gives the logic bench nothing to decide.
     - serious
     - The model carries offsets, the DAC, settling and a comparator offset.
     - Not built yet: model and sar_bench come with the model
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
     - cal.clocks at every corner. sar_reset and sar_bench are not built yet.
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
