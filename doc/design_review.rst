Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan, and a second time after the first benches were
planned. Findings 1 to 13 were worked by hand from the kit's model cards and
Liberty files. Findings 14 to 18 come from a reading of the channel as first
built (netlists and waveforms), and 19 to 23 from a second reading of the plan
for the drawn OTA, the model and the logic. Finding 24 comes from a run of the
stretch rows on a copy of the finished channel, and 25 to 28 from a reading of
the plan's revision for linearity and noise and of its next drawn blocks, with
no circuit simulated. Findings 29 to 33 come from a rerun of CI in a clean
clone, runs on a copy and a reading of the netlists after the revision landed.
Findings 34 to 37 come from drawing the lattice, the quadrature network and
the unit, from their own configurations, and from a run of the coverage bench
on their extracted netlists, and 38 from a comparison against the channel
with those three cells extracted. The plan carries each fix. No limit was eased. The last column names the bench
or run that covers the case, and a run listed in ``signoff/pending`` still
misses its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A unit muted by closing all four commutator switches joins the two
       summing nodes through about 1 kOhm. The feedback factor falls to 0.04
       to 0.13, the bandwidth to 8 to 26 MHz, and axis and diagonal states
       differ by up to 22 degrees (tt, state 1000 or any diagonal state).
     - blocking
     - A unit is muted at its gates, which go to the quadrature common mode.
       Its commutator is only ever straight or crossed.
     - bandwidth and stability benches in states 1000, 1010 and mute;
       coverage over all eight states
   * - 2
     - With 1 pF on each summing node the feedback factor has a pole at 14 to
       18 MHz and a zero at 50 to 67 MHz. A second pole at 2.2 times GBW then
       leaves 51 to 58 degrees of differential margin (ff_cold).
     - blocking
     - The loop is sized with the frequency-dependent feedback factor, Cs is
       held to 0.6 pF per side, and the nulling resistor puts a left-half-plane
       zero at 1.2 to 3 times the crossover. Cf is not raised.
     - stability bench, pm_differential at five corners by five samples
   * - 3
     - Each sky130_fd_sc_hd flip-flop draws about 0.57 uA from a running
       clock, so five of them exceed 2 uA in power-down (ff_hot, CLK at
       20 MHz).
     - serious
     - CLK passes a latch clock gate that PD closes.
     - pd bench with CLK toggling
   * - 4
     - After a supply ramp with PD low the flip-flops start at random, and
       READY can rise with the reference off or an unused code can hold the
       channel dead. A supply dip leaves READY high while the reference
       restarts (ss_cold).
     - serious
     - The sequencer is cleared while PD is high or ref_ok is low, synchronises
       the release in two flip-flops, and returns any illegal timeline code to
       zero.
     - startup bench (ramp, dip, clamped start); wake bench with the
       flip-flops started in bad states
   * - 5
     - PD clamps the mirrors at zero current, which the start-up detects, so
       its injector conducts about 30 uA into the clamp (ff_hot).
     - serious
     - PD opens the start-up's injector and sense branches. No branch bleeds
       current in power-down.
     - pd bench; startup bench from the clamped state
   * - 6
     - At input common mode 0.50 V the follower output falls to about 0.90 V,
       the tails lose up to a third of their current, and up to 160 uA of
       return current per side pulls the summing nodes to a rail (ff_hot).
     - serious
     - Tails run at a Vdsat of at most 0.15 V, and a slow summing-node
       common-mode loop sets the return sources.
     - stability bench, pm_summing_cm
   * - 7
     - A lattice sized for 75 degrees at ss_cold from omega RC alone gives 55
       to 59 degrees at ss_hot with the 200 Ohm source and input common mode
       0.60 V.
     - serious
     - The lattice is sized on its bench with the source at ss_hot and
       0.60 V, with the triode device near 400 Ohm at tt.
     - lattice bench at input common mode 0.50 and 0.60 V
   * - 8
     - Bias lines held at a rail until en_path slew about 1 V across 2 to 6 pF
       from a 12 to 16 uA reference, so the OTA sits saturated into the phase
       window (ss_cold).
     - serious
     - Every mirror follows the reference from PD release. en_path only
       unmutes the units and leads to the release of rst.
     - wake bench, ready_time and wake_phase at five corners by five samples
   * - 9
     - About 60 to 90 core-minutes of benches plus synthesis and faults give
       40 to 55 minutes on a 2-core machine, against the 30-minute aim.
     - serious
     - wake ends at 2 us, coverage uses nine VT points, edges are 0.5 ns, the
       planted fault aims at a short bench, and CI prints its wall time.
     - CI log, wall time printed at the end of every run
   * - 10
     - Only 0.55 of the input reaches the I gates, so the RC-CR term of the
       noise estimate is 11 nV/rtHz and the total about 15 nV/rtHz against 10
       (tt, mid VT, state 1000).
     - minor (stretch)
     - Noise work goes into the RC-CR impedance and the transconductor
       current, never into the lattice.
     - noise bench (input_noise, stretch)
   * - 11
     - The RC-CR product spans 0.737 to 1.321 of nominal over the corners,
       which gives 2.6 dB of I and Q imbalance and leaves 0.4 dB of the 4 dB
       gain-spread budget.
     - minor
     - Budget corrected.
     - coverage bench, gain_spread at five corners by ten samples
   * - 12
     - The start-up figure, taken against the run's own final current, passes
       a reference that never restarts after a ramp or a dip, because its
       final current is then leakage.
     - serious
     - The startup bench first finds the live reference current from a known
       started operating point of the same sample and corner, and reports the
       whole window as the settling time when an event ends outside 5% of it
       or with ref_ok low.
     - startup bench, bias_startup; the planted fault that miswires the
       start-up injector leaves the reference dead and fails this row
   * - 13
     - Mid VT taken as half the supply leaves the triode devices off at tt,
       so the rotate transient and a model comparison at mid VT would never
       exercise a tuned lattice.
     - serious
     - Mid VT is the voltage at which the lattice phase lies halfway between
       its values at VT = 0 and VT = VDD, found by bisection on the lattice's
       AC phase at the corner in hand.
     - rotate bench, which prints vt_mid (1.27 to 1.40 V over the corners in
       the CI run), and the model bench, which finds mid VT the same way
   * - 14
     - The OTA held a 0 V source inside its output common-mode loop as the
       loop's probe. No cell may hold an ideal element, a layout cannot carry
       it and LVS refuses it, so the common-mode margin could not be measured
       on the drawn cell.
     - blocking (layout)
     - The loop is opened at two pins of the OTA, cmdrive and cmgate, which
       rotator_core joins by a wire. The stability bench puts its probe
       between them.
     - stability bench, pm_common_mode, on the extracted OTA
   * - 15
     - The feedback resistors had their bodies on the summing nodes, which
       hid their capacitance to the substrate from the summing-node load that
       the loop budget counts.
     - minor
     - The feedback cell has a substrate port, and the resistor bodies are
       tied to it.
     - stability and bandwidth benches
   * - 16
     - The hd3 and noise benches ran at VT = VDD/2 and the wake bench at
       0.9 V, where the triode devices are off, so those figures never saw a
       tuned lattice.
     - serious (stretch rows and wake)
     - wake runs at mid VT, found as the rotate bench finds it. hd3 and noise
       run at mid VT and at VT = VDD, in states 1000 and 1010, and print the
       worst of the four cases.
     - hd3, noise and wake benches
   * - 17
     - Coverage took more than half of CI's CPU time, 50 runs of about 70 s,
       because each of its 72 operating points needed gmin stepping. The drawn
       OTA's checks and extracted runs would push CI past 30 minutes.
     - serious
     - The stall was shown with every fallback turned off. The summing-node and
       output common-mode loops with the commutator drains wander from a cold
       start, the reference creeps out of its zero-current state, and at
       ff_cold the decoder's outputs fall into a two-step cycle. Each deck
       now takes nodesets on those nodes from its own first operating point,
       and the decoder levels from its state, so Newton converges directly in
       29 to 52 iterations. No tolerance was loosened, and the 72 printed
       points are unchanged at tt and ss_hot.
     - CI log, wall time printed at the end of every run
   * - 18
     - The triode devices are off below a VT of about 1.1 V, so 60% of the VT
       range moves no phase, and the slope near mid VT is about 0.25 degrees
       per mV.
     - minor (no row)
     - None now, because every row of the specification holds. The dead range
       and the slope are stated in the datasheet.
     - coverage bench (phase against VT plot in the datasheet)
   * - 19
     - Once the OTA is simulated from its layout, a planted fault that patches
       spice/ota.spice no longer reaches any bench, so it would pass.
     - blocking (faults)
     - The planted Miller-capacitor fault is now a patch to the layout script,
       redrawn by ``make layout`` before the checks. It is the layout fault,
       and the schematic patch is gone.
     - faults check of signoff/ota.toml (miller_small_layout, caught by LVS)
   * - 20
     - A model with an ideal all-pass lattice and an ideal follower misses the
       3-degree model row by about 14 degrees, because the 200 Ohm source
       against the lattice's input impedance and the follower's output
       resistance against the RC-CR network each move the phase.
     - blocking (model row)
     - The model carries the source impedance, the lattice's input impedance
       and the follower's output resistance, and takes the triode's
       on-resistance from the lattice's block run as a table.
     - model bench (model_phase, 0.12 deg at tt), and runs of the model with
       the source or the follower's output resistance taken out (7.9 and 8.5
       degrees, 16.4 together)
   * - 21
     - The logic bench runs with no corner and cannot read the model bench's
       parameters, because benches share no results, and no block run gave the
       ref_ok delay.
     - serious
     - One script writes the parameter file from block runs at a given
       corner, including the reference's start-up. The model has no built-in
       values, and the model bench, the logic bench and ``make model`` each
       run the script.
     - model and logic benches, each of which writes its own parameter file
   * - 22
     - The plan's wake-up table put en_path, rst and READY at 0.3, 0.4 and
       0.6 us, while the sequencer raises them on the 4th, 6th and 10th clock
       edge after ref_ok, which leaves 300 to 350 ns for the path to settle.
     - minor
     - Table corrected from the RTL. The logic bench checks edge counts
       after ref_ok rather than times.
     - logic bench (logic_bench, edge by edge after ref_ok); wake bench
       (wake_phase)
   * - 23
     - Removing every estimated wire load once the OTA is drawn would delete
       the 100 fF on each summing node, which lies between blocks and which
       the OTA's extraction, stopping at its pins, does not replace. The
       differential margin would read about 2 degrees high.
     - minor
     - The wire loads between blocks (summing nodes, outputs, vcm, preturn)
       stay until the level above the OTA is drawn.
     - stability bench
   * - 24
     - The hd3 bench took states 1000 and 1010 only. Run over all eight
       states at mid VT on a copy, the Q-axis states 0010 and 0011 read
       -43.3 dBc at tt and -43.4 dBc at ss_cold, where the bench had printed
       -45.9 and -44.8. The CR high-pass passes the lattice's third harmonic
       at 0.95 and the RC low-pass at only 0.32.
     - serious (the printed worst of a stretch row was not the worst)
     - The hd3 and noise benches take states 1000, 1010, 0010 and 1110, which
       cover every state up to polarity, each at mid VT and at VT = VDD.
     - hd3 and noise benches at five corners
   * - 25
     - A drawn leaf holding both transconductors would be extracted flat. The
       model's unit run, which instantiates gm_unit, and the benches' Newton
       guesses on xunitN.left_drain would then lose their nets, and
       model_phase and the logic rows would have no figure.
     - blocking (drawing)
     - gm_unit stays the drawn leaf and transconductor its schematic parent.
       The fourteen units are arranged at the level above.
     - model and logic benches; coverage's Newton guesses
   * - 26
     - The kit's MIM generator draws at most 30 um a side and clamps a larger
       size with only a note. The 51.1 um lattice units and 56.2 um quadrature
       units would come out as 1.82 pF, LVS would fail on size, and one I unit
       against four Q units allows no common centroid.
     - serious
     - Every MIM capacitor is written as units of at most 30 um before the
       layout, sixteen 25.45 um units in each lattice cross arm (21.04 pF)
       and quadrature units of one size.
     - lattice and coverage benches on the rewritten schematics; LVS of each
       drawn cell in signoff/lattice.toml, quadrature.toml, gm_unit.toml and
       ota.toml
   * - 27
     - With the muted units' tails switched off, the return sources have
       nothing to balance in mute, the summing-node loop loses its actuator,
       and pm_summing_cm finds no crossing at any corner. Between active
       states the loop's integrator (at most 0.67 uA into about 2.9 pF,
       0.23 V/us) would face up to 60 uA per side of imbalance and move the
       summing nodes by about 0.36 V into the phase window 0.4 us later.
     - serious
     - A switched unit switches its tail and its own return sources together,
       and each transconductor holds a replica of one unit half that conducts
       in every state, mute included.
     - stability bench in mute (pm_summing_cm); rotate bench
   * - 28
     - The HD3 budget gave the follower, units and OTA -57 dBc at every
       corner, but state 1000 at VT = VDD reads -52.6 dBc at ff_cold, and the
       Q path raises the lattice's harmonic by 1.7 dB (ss) to 3.7 dB (ff)
       rather than 2.6. A lattice at -60 dBc would leave the output missing
       the row or meeting it by less than 1 dB.
     - minor (stretch)
     - The lattice gets at most -63 dBc at mid VT and the other blocks at
       most -55 dBc at every corner, read at VT = VDD in the four bench
       states, which sum in phase to -50.9 dBc.
     - hd3 bench, four states at two VT points at five corners
   * - 29
     - After the revision every AC point of coverage that followed an
       ``alter`` of VT fell into gmin stepping (53 steppings over 72 points at
       tt, and 73 at ss_cold of which 52 failed), so coverage took 140 to
       1198 s per sample and CI 5705 s. Runs on copies found three causes.
       The lattice's middle nodes had no guess (state 1000 at low VT), the
       replica drains had no guess (states 1010 and 1100), and at ss_cold the
       new unit seemed to fail Newton, because with the previous unit swapped
       in, or with the new unit's main tail switch held on, states 1010 and
       1100 converged directly.
     - serious (CI aim, every run four to five times slower)
     - The benches guess the lattice's middle nodes at the input common mode
       and take the replica drains and the OTA's first-stage outputs from
       their first operating point. The third cause was not in the unit. A
       run with every node guessed converged, and removing guesses group by
       group left the OTA's stagep and stagen as the two that ss_cold needs.
       No node of a muted unit needed a guess (its pair's channel holds its
       sources at the summing nodes' level at ss_cold, and at ff_hot a
       subthreshold balance against the open tail switch holds them 51 mV
       below the gates), so the unit was not changed. Coverage at ss_cold
       then took 104 s instead of 584 s. With mismatch at ff_cold coverage,
       stability and bandwidth still stepped, because each unit's own on_b
       and pol_b started at 0 V; the benches now guess them from the state,
       and the unit is still unchanged. In power-down the summing nodes,
       the outputs, the units' drains and the OTA's first stage had no DC
       path, and wake stepped in some samples at ss_cold: two NMOS in the
       summing-node loop clamp the summing nodes to VSS on PD, two PMOS in
       the drawn OTA hold its first stage at VDD, and the whole-rotator
       decks guess those levels. The OTA's own pdbar and rstbar and its
       output common-mode amplifier's sources and reference diode get
       guesses too. In the CI run of 2026-12-21 (commit 0374f1b) no bench
       stepped after its first operating point at tt, ss_cold or ss_hot,
       and CI took 1595 s. The follower's outputs, cm and the units' tails
       still float in power-down, so wake at ff_cold and ff_hot and rotate
       at ff_cold still step.
     - coverage, stability, bandwidth and wake logs at tt and ss_cold free of
       gmin stepping after the first operating point; CI's printed wall
       time
   * - 30
     - In mute the summing-node loop steers only the replica's return, so a
       loop offset beyond about 9 mV would run preturn to VDD and rail the
       summing nodes for microseconds at unmute. From mute to state 1010 at
       tt and at ss_cold (three samples) the common mode held within 15 mV in
       mute, stepped by 0.35 to 0.41 V at the unmute edge and recovered. The
       output phase was within 0.03 degrees from 0.3 us after the edge, with
       one sample 5.9 degrees off in the first 0.2 us window.
     - margin (not shown to fail)
     - None yet. If a sample rails, preturn is held on its preset while every
       unit is muted.
     - unmute bench (``make unmute``), five mismatch samples at ss_cold and
       ff_hot, outside CI
   * - 31
     - Each shunt gate sits behind 0.7 MOhm with about 0.7 pF, a time constant
       near 0.5 us. On a copy, after a VT step from 0 V to mid VT the phase
       did not move for 0.5 us and came within 2 degrees after 2.5 us (tt)
       and 3.0 us (ss_cold), and after a step from mid VT to VDD within 1.2
       and 1.5 us. The model applied VT at once, and no document gave the
       settling.
     - margin (no row, a timing that users need)
     - The model follows VT with the gates' lag from a lattice block run, and
       the datasheet gives the settling time.
     - vtstep bench (``make vtstep``, tt and ss_cold, outside CI); the
       model's VT lag
   * - 32
     - With hd3 read only at mid VT and VDD, the shunts' weak inversion near
       the bottom of the tuning range could go unseen. Run on a copy in states
       0010 and 1010 at the quarter and three-quarter phase points, at tt and
       ss_hot, the channel gave -63.8 to -69.7 dBc.
     - none at those corners
     - None, because the row is met at those points.
     - the run on a copy only, which is not kept as a bench
   * - 33
     - The follower (W=960, L=1) loads the lattice with about 0.8 pF per side,
       which the model's lattice equation and its follower run left out. A
       comparison on a copy, away from the model row's point, found the
       model's agreement in phase and gain three times worse than before the
       revision.
     - margin (model row still met)
     - The follower run measures its input admittance and the lattice
       equation carries it, and the block runs follow the bootstrapped shunts
       and the unit's new structure.
     - model bench (model_phase at tt); the model's agreement at tt, ss_cold
       and ff_hot in the datasheet
   * - 34
     - The channel's benches on the extracted lattice, quadrature network and
       units run far slower. Coverage at tt without mismatch took 223 s with
       all three extracted against 62 s on their schematics (126 s with the
       lattice alone extracted, 191 s with the units alone, those two run
       side by side). Magic extracts every finger of a multi-finger device as
       a device of its own, so each unit holds 79 devices against 35 in its
       schematic, fourteen times over, and each lattice gate feed is 31
       resistor bars. CI would run far past 30 minutes.
     - serious (CI aim)
     - None yet. signoff/rotator.toml keeps the three cells' schematics, and
       signoff/pending lists the extracted channel. On a copy, the same
       netlist with each device's parallel fingers merged and its shorted
       dummies left out ran coverage 3.4 times faster, so the cells are to
       be simulated from such a netlist, given to signoff as their own
       extracted netlist.
     - coverage at tt, schematic and extracted (signoff sim, 2026-12-21)
   * - 35
     - Magic's extraction puts 57 fF (25.45 um lattice unit) to 72 fF
       (28.64 um quadrature unit) between each MIM unit's own plates, 4.4% of
       the unit, because it counts the overlap of metal4 with the unit's
       metal3 bottom plate as wiring. It lowers the RC-CR centre frequency by
       4.4% and moves the quadrature row by about 0.36 dB. Whether this
       counts the kit's MIM model twice was not checked.
     - margin (rows met)
     - None. The cells' rows carry it, and the channel will once the cells
       are simulated extracted there.
     - quadrature_alone and lattice_alone benches on the extracted cells
   * - 36
     - The unit's third harmonic with mismatch. Five fixed-seed samples of the
       extracted unit at ss_cold gave -68.6 to -57.4 dBc, and two missed
       -60 dBc (-59.1 and -57.4). The unit's row, as planned, runs no
       samples and was met at -61.7 dBc.
     - margin (the row has no samples; the channel's hd3 stretch row was
       met at -60.1 dBc at worst)
     - None yet.
     - gm_unit_alone at ss_cold with five samples (signoff sim, 2026-12-21)
   * - 37
     - Each drawn unit adds about 16 fF of wiring on each output, so fourteen
       units side by side add about 0.22 pF to each summing node, against the
       0.1 pF wiring share of the summing-node budget.
     - minor until the level above is drawn
     - The level above counts it, and the stability rows are rerun with it.
     - gm_unit extraction (signoff/gm_unit.toml)
   * - 38
     - model_phase and pm_differential hold the three drawn cells as
       schematics; with them extracted, the model misses 3 deg at tt and the
       margin is lower.
     - serious (model row)
     - None yet; the documents say so.
     - signoff/pending, extracted_channel
