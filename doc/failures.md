# Design failures

Each failure met in the design, with its cause and fix, oldest first. An entry that a later one
replaces says so in its first line. Runs named one-off were made during design and are not part of CI.

## LNA gm collapses at ss_1v08_m40C
- Seen: the first simulation of the project, a one-off operating point of a plain self-biased
  inverter (180u/360u at 0.13u, Rf connected). At tt it drew 4.25 mA with gm 81.6 mS. At ss_1v08_m40C it
  drew 0.376 mA with gm 18.1 mS, 22% of tt, with both devices 20 mV above threshold.
- Cause: the inverter's bias point is VDD minus two thresholds, which leaves almost nothing at
  1.08 V when the thresholds are highest. A PMOS current header would need Vgs,n + Vsg,p + Vds,header,
  more than 1.08 V at that corner.
- Fix: the NMOS keeps the self-biased input, and the PMOS gate is AC-coupled from the input through
  2 pF and biased from a diode fed by IB, so its current is mirrored 100:1 from the bias block.
  gm holds at 48.5 mS (70% of tt) at ss_1v08_m40C, with 0.2 V of PMOS headroom.

## bb_amp second stable state
- Seen: in a one-off operating point of bb_amp at ss_1v08_m40C the amplifier settled with both
  outputs high and the input pair's tail starved.
- Cause: with the DAC's common-mode current and the first-stage loads all plain sinks, the
  first-stage load nodes could be pulled low enough to cut off the tail.
- Fix: a 30 uA PMOS pull-up on each first-stage load node covers the DAC's 23 uA common-mode
  current. Forcing the bad state with a nodeset now recovers at all four corners.

## Comparator decided wrongly at tt
- Seen: in a one-off transient of the comparator at tt, with the StrongARM's outputs feeding a NOR
  SR latch directly, a 0.25 mV input was resolved the wrong way after a decision of the other sign.
- Cause: the latch's input load on each StrongARM output depended on the previous decision.
- Fix: matched inverters buffer both outputs into a NAND SR latch.

## Stability bench read a loop gain of -18 dB
- Seen: the first `signoff sim` of the stab bench at tt found no unity crossing for the differential loop and a CM margin of 313 degrees.
- Cause: the bench returned the 600 ohm source resistors and the LNA load to the bias block's VCM
  ladder. The amplifier's inputs drew DC through R1 and pulled VCM to 0.12 V, so the amplifier
  sat far from its operating point.
- Fix: the source network returns to a quiet 0.3 VDD source. Margins are now 65 and 56 degrees at tt.

## LNA output resistance read twice its value
- Seen: the first `signoff sim` of the nf bench at tt reported Rout = 146 ohm against 78 ohm
  from a one-off AC run of the LNA.
- Cause: the Thevenin resistance was taken from the magnitudes of the open and loaded gains, and
  was normalised to the RFIN voltage, which moves when the output is loaded.
- Fix: the complex gains from the source EMF are used, with the source connected. Rout = 78 ohm.

## Whole-chain transients too slow for CI
- Seen: a one-off 20 ns slice of the cg deck took 61 s at tt (about 3 s per simulated ns), which put a single
  cg run near 40 minutes.
- Cause: 400 PSP devices evaluated at every Newton iteration, 180 of them in the two DACs,
  whose 63 unit sinks were separate instances.
- Fix: each DAC bit is one multi-finger sink (one mismatch draw a bit, with the bit's whole area),
  which takes the DACs from 90 to 33 devices each. The reception benches run with reltol 1e-3 and
  the trapezoidal method. See the CPU table in the README for the rate that this gives.

## LO90 and LO270 stuck low in the whole chain
- Seen: in the first `signoff sim` of cg at tt the Q phases never pulsed and the gain read -41 dB.
  The same thing happened in 3 of 30 mismatch samples of the first phase run.
- Cause: the divider had no reset. A DC operating point of the static master-slave latch settles
  at its metastable point (master and master_bar both near 0.77 V), and with no noise in the
  transient it never resolves in some circuits.
- Fix: HOLD now also resets the divider (master and slave low, their complements high), so every
  start from HOLD begins in the same state. The benches hold HOLD high for the first 2 ns.

## Q offset kicked at release
- Seen: in the first `signoff sim` runs of cal at tt the Q output jumped by about 45 mV when DONE rose and was still
  5 to 8 mV off 200 ns later.
- Cause: the bench started CLK2X 50 ns after DONE. With CLK2X stopped low and HOLD released, LO90
  was on alone, and the LNA switching on at DONE moved its drain by 0.5 V, which Cc coupled into
  BB90 only.
- Fix: CLK2X starts with DONE, as the plan intends, so the LNA's turn-on step is shared by all
  four paths. Holding the LNA drain at its operating voltage while EN is low would remove the step
  itself and is left for the next revision.

## Baseband common mode lost at ss_1v08_85C
- Superseded: fixed later, see "Baseband common mode lost when hot, fixed".
- Seen: in the signoff run of the first cut (commit 58704bb) cg gave 7.5 dB at ss_1v08_85C. Both amplifiers sat with their outputs
  near 0.18 V against VCM at 0.32 V.
- Cause: at that corner the bias block gives 1.28 times its typical current to the amplifiers and
  1.35 times to the DACs. The first-stage balance then needs more correction than the
  common-mode loop's controlled loads can give, and with no DC path into the baseband nodes
  other than the amplifier itself the common mode drifts to where the loop runs out of range.
- Fix: not made in the first cut (the later fix is the entry below).

## Whole-chain transients with the logic are twice as slow
- Seen: in one-off runs of the cal deck cut to 1.7 us, the reception took 145 time points per ns,
  against 75 in cg, with the same circuit and options.
- Cause: found by elimination (removing one XSPICE instance at a time): any d_cosim instance in
  the circuit doubles the number of analog time points, even when its outputs are static.
- Fix: none found in ngspice's options. The calibration part runs with a 1 ns step limit, which
  took it from 16,600 to 2,900 time points, and the cost of the 200 ns of reception is accepted.

## Baseband common mode lost when hot, fixed
- Seen: the first cut's cg gave 7.5 dB at ss_1v08_85C with both amplifiers' outputs near 0.18 V.
  One-off operating points of bias, one bb_amp and its DAC (schematic) showed the CMFB-controlled
  loads at 75 of the CMFB tail's 92 uA there, so the loop had run out of range. At ff 1.08 V 85 C with
  low resistors the pair carried 1.4 times its typical current.
- Cause: the controlled loads took 16% of the first-stage branch. The rest was fixed loads that follow
  the tail through a degenerated replica, PMOS pull-ups and the DAC's common-mode current, which come
  from three different mirrors. Their ratios to the tail moved by more than the controlled share
  over temperature and process.
- Fix: the controlled loads now carry 80 uA, a third of the branch, with a CMFB tail of 160 uA that
  comes from the same IB as the input tail, so the loop can move each load from 0 to 160 uA. The
  fixed loads shrink to 122 uA and the pull-ups to 10 uA. A first attempt degenerated the controlled
  loads and their diode with 1 kohm, which raised the CMFB diode node to 0.63 V and left the CMFB
  pair without headroom at ff 1.08 V 85 C (138 mV of common-mode error), so the degeneration went
  and the pair widened to 100u/1u. The common-mode loop's phase margin fell to 42 degrees with the
  larger gain, and came back to 56 degrees or more with shorter CMFB mirror devices (2u) and 0.9 pF
  of sense feed-forward. (The feed-forward was 0.9 pF in this fix; the schematic now has CSP and
  CSN of 20u x 20u, about 0.6 pF.)

## Comparator offset larger than the offset it trims
- Seen: in the first 16-sample run of the split cal bench at tt (schematic), the trimmed output with
  the LO held had a sigma of 2.6 mV (I) and 3.3 mV (Q) against 2.0 and 1.4 mV at code 32. Q in sample
  1 went from 0.3 mV at code 32 to 6.3 mV at code 29.
- Cause: a one-off slow-ramp run of the comparator behind cal_mux, 8 and 16 mismatch samples, put the
  threshold's sigma at about 4 mV at the amplifier output. Runs with mismatch on one device group at
  a time showed the mux's transmission gates (kickback through mismatched on-resistance) as the
  largest part, then the StrongARM's input pair and PMOS latch at about 1.2 and 1.4 mV each. Doubling
  every StrongARM device's area did not help.
- Fix: a PMOS preamplifier (160u/1u pair, 29 kohm rppd loads, gain near 9) ahead of the StrongARM,
  biased with 10 uA from a new bias output. It isolates the mux from the kickback and divides the
  StrongARM's offset by its gain. The same one-off run gives a sigma near 0.5 mV through either mux
  path. The DAC step went to a quarter (0.125 mV at the amplifier input) to match the measured raw
  offset, which also brings the DAC's common-mode current to 2.4% of the first-stage branch.

## Divider locks when HOLD falls just after a CLK2X falling edge
- Seen: a one-off sweep of the HOLD release over a CLK2X period, with the clock running (schematic),
  locked the divider for releases about 50 to 70 ps after a falling edge at tt, and about 70 to 110 ps
  at ss_1v08_m40C. LO0 and LO180 stopped and LO90 and LO270 pulsed together for good. The hold bench's
  case 60 ps after a falling edge fails the same way at tt (hold_errors = 2 on the old divider).
- Cause: HOLD releases the slave's reset at once, but slave_bar's reset comes through a small
  inverter (hold_b) about 120 ps later. When clk falls in between, the slave closes with slave and
  slave_bar both high. Its clocked keepers then hold the two rails equal, and the master copies them,
  so the state goes round the divider unchanged.
- First fix, dropped: each complement rail made by an inverter from its true rail. The rails could no
  longer agree, but the inverter sat in the half-period path of the latches, and the extracted
  phase_gen at ss_1v08_m40C then gave a 205 ps LO0 pulse and -1.7 degrees of I/Q error with no mismatch.
- Fix: the complement rails keep their clocked inverters, so the divider's timing is unchanged, and
  their clocked keepers became weak static inverters from the true rails, which pull equal rails apart.
  hold_b is four times stronger, so both rails of a latch are released within a few tens of ps. With
  the static keepers alone, the extracted core at ss_1v08_m40C still needed more than one LO period to
  recover from the release 90 ps after a falling edge.

## Reception offset of 4 to 5 mV on I from the first phase_gen layout
- Seen: in the first cal runs on the extracted core at tt, the I output in reception settled near
  +5 mV in every mismatch sample, code 32 or trimmed, against under 0.2 mV on the schematic.
  One-off reception runs with only phase_gen or only the mixer extracted put the whole of it on
  phase_gen. Its phase bench gave LO180 and LO270 13 ps later than LO0 and LO90, so each pair was
  4.4 degrees from opposite, while the I/Q error stayed at 0.3 degree.
- Cause: the driver rows were built from the middle outwards, and the NMOS row is much shorter than
  the PMOS row, so the outer chains' (LO180 and LO270) NMOS sat some 40 um inside their PMOS. Their
  inner nets and outputs carried 3.5 to 5 fF more wiring than LO0's and LO90's.
- Fix: the layout script pads the NMOS driver row so that each NMOS sits under its PMOS stage.
  LO180 and LO270 are now 1.9 and 3.7 ps late at tt, and the nominal reception offset is 0.5 mV on I
  and -0.7 mV on Q.

## Power-up sequence timed out
- Seen: the first `signoff sim` of rx at tt with the longer phase steps stopped at signoff's 30-minute
  limit and gave no value. The machine was running about twelve simulations on eight cores.
- Cause: rx is one whole-chain run of 2.4 us with cal_sar through d_cosim, whose event-driven
  instance doubles the analog time points, and the extracted core adds a little more.
- Fix: the bench allows 90 minutes. The next run took 55 minutes on the same loaded machine and gave
  25.78 dB, against 25.78 dB from cg at tt on the same netlists.

## CI over its time ceiling
- Seen: the clean-clone .ci/run of commit a3f0623 took 92 minutes on 8 cores, against a ceiling of
  70 minutes.
- Cause: signoff hands out the runs in the order of the locked rows, so rx, the longest single run
  (23 minutes in a one-off run at tt, 0.8 us of reception with the event-driven logic present), started only
  after the 64 cal runs and ended the run alone. The phase bench's 30 samples used a 2 ps step cap
  over 20 ns. The first 15 minutes of that run also shared the cores with 8 other simulations.
- Fix: rx reads its gain from two phase steps (0 and 180 degrees), 550 ns of reception, 14 minutes;
  the phase bench records 16 ns with a 5 ps cap. The clean-clone .ci/run of commit 02339c3, with
  nothing else on the machine, took 48 minutes and 304 CPU minutes.

## Calibration never finished from a clone in a folder with capital letters
- Seen: a fresh clone under a `mktemp -d` folder (/tmp/tmp.W7qUT6fkpg) failed every cal run with
  "DONE never rises"; every earlier run had been made under folders of lower-case names.
- Cause: ngspice lowers the case of a model's strings, so the d_cosim model that meas/cal.py wrote
  with the absolute path of build/rtl/cal_sar.vvp named a file that did not exist. Icarus could not
  open it, and ngspice only warned about the co-simulator's missing ports and ran on with no logic.
  The rx bench was not hit, because signoff copies a deck's $ROOT files into the run folder.
- Fix: meas/cal.py copies the image into the run folder and names it ./cal_sar.vvp, and an ngspice
  log with that warning now fails the run (meas/spice.py, with tests). A one-off cal run at tt from
  a folder with capital letters gave the same codes and offsets as before in both samples.

## Model read 1 dB above the transistors
- Seen: the first model bench (`signoff sim signoff/leemix.toml model` at the four corners,
  one-off) read the model 0.97 dB above the transistors at tt_1v20_27C, 1.15 dB at ss_1v08_85C,
  1.14 dB at ff_1v32_m40C and 1.23 dB at ss_1v08_m40C, against at most 1 dB. Its transistor gains
  were those of cg at 928 MHz in the clean-clone run of d6dc469 (25.80, 23.06, 26.54, 23.46 dB).
- Cause: the LNA was a Thevenin source behind the real part of its output impedance. The measured
  impedance at the LO is 141 - j49 ohm, so about 0.38 pF sits at the RF node. That capacitance
  carries the charge of one baseband node into the next at each quarter, which the model did not
  have.
- Fix: the output impedance is taken as R parallel C (158 ohm, 0.376 pF at tt), and the RF node is
  a state of the model. The model alone (model_gain bench, one-off) then gave 26.06, 23.62, 26.88
  and 24.05 dB at the four corners, 0.26 to 0.59 dB above the same transistor gains.

## Stepped-tone figures read before the N-path had settled
- Seen: per-period means of I + jQ in one-off cg runs at 928 MHz fit one pole with tau 61 to 66 ns
  at ss_1v08_m40C. The average of the last 100 ns of each 250 ns step read the gain 0.6 dB low there
  (23.46 against 24.07 dB from the fit) and the sideband ratio at 43.8 dB against 34.7 dB, because
  each step's residue of the one before shows up as image.
- Cause: 150 to 250 ns after a step is only 2.4 to 4 time constants at that corner.
- Fix, in part: rej, rx and the model bench read each step from a one-pole fit over its last 150 ns,
  checked against the fit over the later two thirds of the window (1% of the value at most), and
  the run fails when the two disagree. rej opens its 20 MHz window 300 ns after the tone changes.
  A fit from 50 ns after a step still disagreed by 1.1 to 1.2% at ss_1v08_m40C, so the windows
  start 100 ns after each step.
- Still open for cg: in the clean-clone rehearsal run of d9ba0d2 the fit refused the first step at
  863 MHz at tt_1v20_27C, ss_1v08_85C and ss_1v08_m40C (11%, 23% and 2.9% between the windows),
  where the outputs still creep through the first 300 ns. Every step at 928 MHz, and the second and
  third steps at 863 MHz, agreed within 0.9%. cg averages its steps as before and stands in
  signoff/pending.
- Measured since: `make settle-records` on commit 8c589c0 (doc/records/settling.md) read cg's gain
  at 928 MHz 0.13 dB under its 3 us version at tt_1v20_27C and 0.48 dB under it at ss_1v08_m40C.
  In that 3 us run at ss_1v08_m40C, what is left of each step falls to 0.41 to 0.44 of itself every
  50 ns (one pole of about 56 ns) through the second and third steps.

## Layout scripts broke each other in parallel fault builds
- Seen: in the clean-clone rehearsal run of d9ba0d2 the fault lna_rf_fifth_model could not build its
  GDS (FileNotFoundError on /tmp/via_stack_code_pre.py), while the fault lna_rf_fifth_noise, which
  signoff built at the same time from the same patch, was fine.
- Cause: the kit's PCell library writes and deletes one fixed file in /tmp each time it is imported,
  so two KLayout scripts that start together race for it.
- Fix: the Makefile runs every layout script under flock on one lock file.

## Reception offset not settled after 100 ns
- Seen: one-off cal runs with 400 ns of reception (two samples at tt_1v20_27C and at ss_1v08_m40C)
  moved on for 200 to 300 ns after release. The outputs overshoot as the LNA turns on, and at
  ss_1v08_m40C a slower part follows. The 100 ns figure was up to 0.7 mV from the 400 ns value. A
  one-pole fit over the 100 ns disagreed with its later window by 0.4 to 2.2 mV, so it could not
  stand in for the settled value.
- Cause: at release HOLD falls, CLK2X starts and the LNA turns on together, and the LNA's output
  step reaches the baseband through Cc and the N-path. At ss_1v08_m40C a second, slower settling
  remains with the LNA already on, which is not explained yet.
- Fix, in part: the reception deck turns the LNA on 25 ns before HOLD falls, which took the
  overshoot out at tt (one-off run of one sample: the same settled value, 0.90 and -0.44 mV, reached
  with one pole). The offset is still the average of the last 50 ns of the 100 ns reception, and
  it stands in signoff/pending until it is read settled.
- Note: the same sample gave outputs up to 0.3 mV apart in the first 100 ns of a 102 ns and a
  402 ns run, so the reception offset is only repeatable to about 0.3 mV at reltol 1e-3.

## LNA input match missed -10 dB
- Seen: S11 from the new cg figure was -9.8 dB at tt_1v20_27C and -8.2 dB at ss_1v08_m40C at
  928 MHz (one-off runs, Zin 91 - j21 and 97 - j33 ohm). The LNA alone with a 125 ohm load gave
  -9.3 and -7.0 dB.
- Cause: the bias block's IB falls to 27 uA at ss_1v08_m40C, so the LNA runs at 2.5 mA there with
  gm near 50 mS, and (Rf + RL) / (1 + gm RL) stays near 100 ohm.
- Fix: NMOS 390u in 26 fingers and Rf 2u x 3u (about 420 ohm). Rf alone fixed S11 but took the
  noise figure to 7.8 dB at ss_1v08_85C. The LNA alone then gave -12.7, -10.6 and -14.2 dB at tt,
  ss_1v08_m40C and ff_1v32_m40C, extracted.

## LNA nets lost their names in the hand-drawn schematic
- Seen: D and GP came out of xschem as net1 and net2, which broke the lna_loop rule of the Makefile.
- Cause: a lab= property on a wire does not name its net in xschem.
- Fix: lab_wire instances on D and GP.

## Wide PMOS fingers gave bb_amp no gain
- Seen: bb_amp drawn with 75u fingers in its input pair had an open-loop gain of -0.7 dB on the
  schematic, and the chain's startup bench read 88.5 mV of common-mode error.
- Cause: the kit's PMOS model gives 0.70 uA/um at 5 to 15u fingers, 0.59 at 20u, 0.09 at 40u and
  0.016 at 75u (single-finger devices at the same bias, tt, L = 1.5u). The NMOS drifts the other
  way, by about +15% from 10u to 20u.
- Fix: PMOS fingers of 10u at most. bb_amp extracts as 298 MOS instances, so the chain still
  simulates its schematic; the two copies would take the chain past 600 instances.

## bb_amp common mode moved with the load fingers
- Seen: MLF drawn with 11.25u fingers (ng 4) raised the startup common-mode error at ss_1v08_m40C
  from 17.9 to 24.6 mV.
- Cause: the NMOS model's current per um grows with finger width.
- Fix: ng 6 (7.5u fingers), which gives 12.5 mV at that corner.

## LVS and DRC of the new layouts
- bb_amp: every gate was its own net in LVS, because the Metal1 gate stub began below the poly
  contact; the stub now starts at the contact. The cparasitic wire loads fail LVS as ideal elements,
  so bb_amp's configuration reads the schematic netlist without them.
- DRC errors met and fixed: Cnt.b, M1.b and NBL.b at abutting tap bars, M2.d on small via pads,
  pSD.b at the dummies, LU.a in the 81 um rows of bb_amp (tap bars between the rows), and Cnt.d at
  the LNA's gate bars.

## Model gain rose with amplitude
- Seen: in Icarus the model gave 26 dB at 0.5 mV, 10.4 dB at 134 mV and 36 dB at 300 mV, with 17.7 V
  at its outputs, and RFIN driven as the pin voltage gave 63 dB.
- Cause: the LNA's pure cubic turns over above 0.87 of the IIP3 amplitude, nothing limited the
  outputs, and the cubic was evaluated at the pin's 0.64 V of DC.
- Fix: the cubic is held at its peak, the outputs limit at the swing measured on bb_amp, and RFIN_DC
  from the LNA's operating point is subtracted.

## Model in Verilator
- Seen: Verilator stopped on two width warnings, and sar_bench failed there.
- Cause: a disable of a named fork inside a task ended it in every running copy of the task. With
  random start values, run_n could start low, so cal_sar's asynchronous reset saw no falling edge.
- Fix: disable fork, --x-initial-edge, and strobes counted only after the first reset. Icarus now
  compiles with -Wall, which found a package name read as an implicit one-bit wire in sar_bench.

## model_switch operating point failed without notice
- Seen: the model bench's switch deck failed gmin and source stepping at tt, and ngspice went on
  from a transient operating point.
- Cause: BB90, BB180 and BB270 had no DC path.
- Fix: 1 Mohm from each to the common mode, and every run of the model bench fails when its log
  shows a failed operating point.

## BIAS 01 at the fast, hot, low-resistor crossing
- Seen: startup_codes at ff_1v08_85C_rbcs (one-off `signoff sim` of signoff/crossings.toml) read a
  common-mode error of 71.6 mV with BIAS at 01, against at most 50 mV, and 82.8 mV with the
  resized LNA and bb_amp's new fingers in the clean-clone rehearsal run of d9ba0d2 (47.3 mV at
  code 00).
- Cause: not the CMFB range as first thought. At that crossing and code the tail replicas MR1 and
  MR2 sat in triode, with their drains at VBN only 75 mV below TAIL against a vdsat of 0.185 V, so
  they delivered 1/26 of the pair current instead of 1/20. The fixed load's share of the branch
  fell from 0.59 at tt to 0.44, and MLC had to sink 183 uA against the 132 uA that half of MCT
  gives it. A low output common mode lowers TAIL and squeezes the replicas further. The CMFB pair
  carried 68% of MCT, not all of it.
- Fix: the fixed-load bias is scaled to 1:4 of MLF and RLP, so MLF carries 72 uA and VBN drops;
  MLC carries 110 uA (3/5 of the branch) from a 1:1.5 CMFB mirror with equal 5.6u fingers, a range
  of 0 to 240 uA; MN is doubled to give back the first-stage gain, and the CMFB pair is 40u/0.5u
  with 26u x 26u feedforward capacitors for the CM loop's margin. One-off runs on the schematic:
  at most 12.0 mV at every crossing and code, open-loop gain 43.2 to 44.4 dB extracted.
- Attempts that failed on the way: the split alone cost 1.1 dB of open-loop gain; the wider range
  with the old 100u/1u CMFB pair took pm_cm to 50 degrees; unequal MLC and MD finger widths spread
  the error to +22 mV, because NMOS current per um depends on finger width; MLC and MD at 3u long
  took pm_cm to 43 degrees; a 20u CMFB pair put MCT in triode at ss_1v08_85C.

## Pair spacing of the extracted phase generator at the slow, cold corner
- Seen: phase_gen's configuration (phase bench, no mismatch) reads LO270 3.0 degrees (9 ps) late
  against LO90 at ss_1v08_m40C on the extracted layout, and 0.06 degree on the schematic. The
  gates' output nodes fall 104 ps (LO90) and 114 ps (LO270) after clkb rises on the extracted
  layout, 80 ps for all four on the schematic.
- Cause: the divider latches had not reached the rail when the gates' clock edge came. Each latch
  closes on the edge at which its outputs are used, so only the 0.6u keeper finished the swing,
  and on the extracted layout master and slave stood at 0.90 to 0.94 of VDD at the edge. Each
  gate's level device then conducted a different amount. An earlier reading, that the latches
  settle 100 ps before the edge, looked at the 50% crossing only.
- Fix: the latch stacks and the divider clock drivers doubled. The rails reach 1.01 VDD before the
  edge and the pair spacing reads 1.25 degrees at ss_1v08_m40C (one-off `signoff sim` of
  signoff/phase_gen.toml, with the splitter and driver changes below).

## I/Q phase error over mismatch at the slow, cold corner
- Seen: iq_phase_error_cold read -2.89 degrees at mean - 3 sigma over 30 samples at ss_1v08_m40C
  (sigma 0.88 degree against 0.42 at tt), final clean-clone run of eefed57.
- Cause: half of the sigma was the splitter's mean skew (2.1 ps) and half the gates, drivers and
  latches (2.0 ps). The kit draws L per instance with 2 nm sigma whatever the area, PMOS current
  at 0.13u moves 1.5% per 2 nm at ss_1v08_m40C, and a 2u PMOS finger's threshold sigma of 4.3 mV
  moves it by about as much. Extraction gives one instance per finger, so every finger averages.
- Fix: the input inverter, both splitter paths and their cross-couplers, the gates' clock and level
  devices and the first two driver stages doubled. Doubled with 2u fingers the extracted cell
  held 363 devices and each phase run took 39 s against 22 s; PMOS fingers of up to 4u keep it at
  269 devices and 23 s, for a sigma 10% above the 2u version (one-off runs, 30 samples each).
- What each change bought, one-off runs at ss_1v08_m40C with 30 samples, sigma of the Q minus I
  pulse centres: 2.63 ps as it was, 3.30 ps with the latches doubled alone, 1.34 ps with
  everything doubled in 2u fingers, 1.44 ps in 4u fingers, 1.20 ps with the second driver stage
  doubled too. At tt the same figure is 1.27 ps before and 0.96 ps after.
- phase_gen's power at 928 MHz rose by 1.2 mW, to 12.74 mW for the chain at tt (one-off power run,
  extracted core); 12.79 mW in the clean-clone run of 3f55d3e with the reset devices below.

## Splitter duty skew
- Seen: clkb's high half was 6 to 13 ps longer than clk's low half (edge pairs +5.3/-1.1 ps at tt,
  +8.1/-4.9 ps at ss_1v08_m40C, extracted, no mismatch), against the 1 ps budget of the splitter.
- Cause: the always-on TG passes a falling edge more slowly and a rising edge faster than the true
  path's first inverter, and the final cross-coupler at a quarter of the stage pulled the crossings
  together only partly.
- Attempts: the final cross-coupler doubled to half the stage (+1.6/-1.4 ps at tt, +4.1/-3.7 ps at
  ss_1v08_m40C); the TG's NMOS 20% wider and PMOS 12% narrower, which moved both edges 5 to 6 ps
  early instead of one against the other; the true path's first inverter with a stronger NMOS and
  weaker PMOS, which met the budget at all three corners but made I pulses 24 to 47 ps narrower
  than Q pulses, because it moved clk's own duty.
- Fix: the complement path's last inverter 10% stronger NMOS and 6% weaker PMOS, which shortens
  clkb's high half without moving clk, and its middle inverter at 98% of the true path's to match
  the mean delay. Edge pairs read -0.7/+0.7 ps at tt, +0.5/-0.5 ps at ss_1v08_m40C and 0.0/0.0 ps
  at ff_1v32_m40C, I pulses 1 to 8 ps wider than Q (one-off `signoff sim` of signoff/phase_gen.toml).
  The match holds at these three corners only; the complement path still has a TG where the
  true path has an inverter, so a corner that moves N against P would move the skew.

## Logic outputs through the kit's buffers
- Seen: with the buffers first wired in leemix.spice, cal failed with "DAC bit at 0.675 V is
  neither low nor high".
- Cause: the kit's sg13g2_buf_N netlists take their pins as X A VDD VSS, output first. The bridges
  drove the buffers' outputs.
- Fix: output first.
- Seen: with `set_max_transition 0.1` in the SDC, the flow's repair_design reported 16 slew
  violations but resized nothing, and every output stayed on buf_1 with 0.16 to 0.92 ns edges.
- Fix: a hook after global placement (flow/cal_sar/output_buffers.tcl) sizes each port buffer to
  the smallest kit buffer that meets 0.1 ns, and sar_flow counts the outputs whose edge exceeds it
  (logic_output_edges).
- Cost: the buffers add 13 to 15 CPU s to each cal run at tt (the search deck from 40 s to 53 s),
  about 8% of the run, against the 5% aimed at. Raising the search's step limit from 4 ns to 8 ns
  gained nothing (one-off run). Not fixed.

## Divider locked after a HOLD release at the slow, cold corner
- Seen: `make hold-sweep` on commit 9ed737c failed at two of 27 release points at ss_1v08_m40C
  (HOLD's buffer input falling 280 and 300 ps after a CLK2X rising edge): LO270 pulsed every CLK2X
  period and LO0 and LO180 never pulsed. The six release points of the hold bench passed.
- Cause: the latch stacks had been doubled for settling, but the reset devices and keepers had
  not. Under HOLD with CLK2X running, the slave's clocked stack pulled slave to 0.44 VDD against
  its 2u reset device while clk was high. HOLD fell in that half period, the slave rails ended
  apart from their complementary relation, and the 0.6u static keeper could not restore it
  against the stack, so master and master_bar both settled low and the divider stopped.
- Fix: the reset devices, HOLD's inverter and every keeper doubled with the stacks. The hold bench
  passes at the four corners and the sweep at both of its corners (one-off runs, extracted
  phase_gen and mixer), and the phase rows did not move by more than 0.05 degree (one-off
  `signoff sim` of signoff/phase_gen.toml).

## Calibration search stopped on a timestep too small
- Seen: in the clean-clone run of 3f55d3e the search deck of one cal run (ss_1v08_85C, sample 11)
  stopped about 7 ns after a strobe with "timestep too small", and with a 2 ns step limit another
  run (tt_1v20_27C, sample 12) stopped the same way. The rehearsal run of 9ed737c had passed all 64.
- Cause: not found in full. Both stops follow the buffered CMP_CLK edge while the comparator
  regenerates, and began with the logic's output buffers in the deck.
- Fix: the search deck integrates with Gear's method at the 4 ns limit. Both failing samples
  complete with it (one-off runs), and so did all 64 runs of `make trim-compare` on commit 8c589c0,
  16 samples at each of the four corners.

## The LO90/LO270 fault no longer reached the extraction
- Seen: after the phase_gen resize, the planted swap of LO90 and LO270 left the I/Q error of the
  extracted phase_gen at -0.10 to -0.41 degree, so the fault entry failed (one-off `signoff run`
  of signoff/phase_gen.toml).
- Cause: the layout labelled each output column with a fixed port name, not with the net of its
  driver in the device list, so the patched list changed the schematic only. The earlier layout
  had shown the swap only through LVS's choice between the symmetric output nets.
- Fix: each LO output is labelled with its driver's drain net from the device list. The fault reads
  about 180 degrees again and the entry passes (clean-clone run of 3f55d3e).

## Model bench refused its transistor fit at the slow, cold corner
- Seen: in the clean-clone rehearsal run of 9ed737c the model bench stopped at ss_1v08_m40C: the
  fit of the transistor run's second step over 400 to 550 ns moved by just over 1% in its later
  window, so model_agreement had no value there.
- Cause: a slow creep in the chain's response, of the kind that keeps cg on averages (Stepped-tone
  figures read before the N-path had settled). It is not explained yet.
- Fix: the transistor run lasts 600 ns and its second step is read from 450 ns. The bench passes
  at all four corners (0.30 to 0.43 dB, clean-clone run of 3f55d3e).


## Settling record drew mismatch for every bench
- Seen: `make settle-records` on commit 8c589c0 started cg and the 3 us cg_long at samples 1 to 4
  as well as without mismatch, about four times the CPU planned; the sampled cg runs were stopped
  by hand after 10 to 45 minutes and are not in the record.
- Cause: `signoff sim --samples 4` draws every bench it runs, not only the cal benches whose rows
  have samples.
- Fix: the target runs cg and cg_long with `--samples 0` and cal and cal_long with `--samples 4`
  in two folders, and `make settle-report` writes the record from them (tools/settle_compare.py
  reads several folders). doc/records/settling.md was written by settle-report from the first run.

## bb_amp's fixed-load row stood too far from a substrate tie
- Seen: a check of the drawn bb_amp outside this project's sign-off reported LU.b (each part of
  N+ active outside NWell within 20 um of a substrate tie) three times, at (-18.4, 0.6), (0, 0.6)
  and (18.4, 0.6) um: the middles of the fixed-load row. signoff's run of the kit's deck passed,
  because that deck flags only an N+ region that reaches no tie at all, not its parts.
- Cause: the NMOS rows had only their ring, 88 um wide and 53 um high. The fixed-load row, 7.5 um
  high, sits in its middle, and the top of the row's middle stood about 25 um from the nearest tie.
- Fix: a substrate-tie bar across the ring under the fixed-load row's tracks, as the PMOS wells
  have, which leaves every part of the row within 10 um of a tie.
