Design failures
===============

Each entry is a failure met while the channel was designed, with its cause and
the fix that is now in the design.

Lattice range at ss_hot
   The plan's lattice (3 kOhm arms, 25 pF cross capacitors) gave 67 degrees of
   range at ss_hot with input common mode 0.60 V and 0.67 dB of amplitude
   spread at the slow corners. The triode shunts were too weak at the hot slow
   corner. The arms are now 3.6 kOhm with 21 pF, and the shunts nfet_01v8_lvt
   W=3.5 L=0.15 in two fingers, which gives about 350 Ohm at VT = VDD and tt.

Follower loss
   The first follower (pfet_01v8_lvt W=40 L=0.35) lost 2.8 dB into the
   quadrature network. It is now W=120 L=0.5, which loses 1.6 to 2.3 dB.

Gate switches of the transconductor
   PMOS-only gate switches added 3 degrees of lag and gave an HD3 of -49 dBc at
   ff_cold with the gates at 0.9 V. They are now transmission gates.

Common-mode loop seen through the OTA tail
   With a single L=1 tail the summing-node common mode modulated the first-stage
   current, which put a right-half-plane pole into the output common-mode loop
   as the probe saw it. The tail is now two stacked mirrors.

Dead operating point of the OTA
   The OTA had a second operating point with both outputs low and the input
   pair starved, which it could not leave at wake-up. Two 12 uA keep-alive
   sinks hold the second stage on.

Slow return of preturn after power-down
   The summing-node loop integrates on preturn and needed microseconds to leave
   the power-down clamp. While rst is high, preturn is now preset on a replica
   return source carrying 40 uA.

Optimistic loop gain by voltage injection
   Voltage injection alone at the OTA outputs read the differential margin 12
   to 15 degrees high, and never crossed 0 dB cleanly at preturn, whose driver
   is a high-impedance integrator. Both loops are now measured by double
   injection (voltage and current), and the margin script refuses a loop gain
   that does not start as negative feedback.

Tuning devices off at half the supply
   At tt the lattice nodes sit at about 0.55 V, so the triode shunts conduct
   only above about 1.1 V, and VT at half the supply leaves the lattice at its
   VT = 0 end. The rotate bench now finds mid VT as the voltage that moves the
   lattice phase halfway between its two ends (1.35 V at tt).

Net named in
   ngspice reads ``v(in)`` in a control expression as a keyword and fails, so
   the I and Q lines are named ipos, ineg, qpos and qneg.

Output common-mode loop of the OTA alone
   On its own bench, with the summing nodes fed only through the feedback
   resistors, the OTA's output common-mode loop read as positive feedback at
   low frequency. The summing-node common mode then follows the output common
   mode, and through the input pair's tail that inner path outweighs the sense
   path. In the channel the summing-node loop holds that node at low
   frequency, and the loop reads as negative feedback with 76 to 80 degrees
   of margin in the CI run. The OTA's own bench (ota_loop) therefore judges the differential
   loop, and the common-mode loops are judged in the channel's stability bench.

Operating points that needed gmin stepping
   Every operating point of the coverage bench fell back to gmin stepping,
   which made the bench more than half of CI's CPU time, and twice as slow
   again once the OTA was simulated extracted. With every fallback turned off,
   Newton's last iterates showed three causes. The summing-node and output
   common-mode loops with the commutator drains wander from a cold start
   (preturn reached 34 V, and opening both loops let Newton converge
   directly), the reference creeps out of its zero-current state in 99 of the
   100 allowed iterations, and at ff_cold the decoder's low outputs fall into a
   two-step cycle. Raising the iteration limit did not help. Each deck now
   takes nodesets on those nodes from its own first operating point (through
   alterparam and reset, so a mismatch sample keeps its draw) and the decoder
   levels from the state it sets, and Newton converges directly in 29 to 52
   iterations. The printed points are unchanged, and coverage runs about three
   times faster.

ref_ok pulse at power-down release
   The reference's block run for the model found ref_ok high for 8 ns about
   0.5 ns after PD fell, 150 ns before the reference had started. The weak
   pull-up on okb (pfet_01v8, L = 20) had its gate on PD, and its large gate
   capacitance coupled the falling edge into okb, which only that pull-up and
   the inverter's gate load hold. The sequencer's clear returned with ref_ok,
   so no state was kept, but a clock edge inside the pulse clocked the
   synchroniser once. The pull-up's gate is now on VSS. It carries the same
   current while the reference runs and none in power-down, where okb is held
   at VDD, and the pulse is gone (1e-4 V at most at tt).

Model phase with a first-order transimpedance
   The first model took the closed-loop transimpedance as one pole at its
   -3 dB frequency (55 MHz at tt) and led the transistors by 1.6 to 1.7
   degrees in every state, because the OTA with its feedback network lags
   6.8 degrees at 5 MHz where one pole at 55 MHz lags 5.2. The model now takes
   a second-order low-pass whose natural frequency and Q follow from the block
   run's value at low frequency and at 5 MHz, and agrees within 0.12 degrees at
   tt.

False operating point in the model's OTA block run
   At ss_cold the model missed the transistors by 13 degrees in every state.
   Its OTA block run had the summing nodes tied to vcm only through the
   units' output resistance (55 kOhm), so the output common-mode loop closed
   through the feedback resistors, as on the OTA's own bench, and settled with
   the outputs at 0.55 V instead of 0.89 V. The block run then gave a 24 MHz
   natural frequency. The deck now holds the summing nodes' common mode at vcm
   with equal currents into both nodes, as the summing-node loop does in the
   channel, and the parameter script refuses a run whose output common mode
   lies more than 50 mV from vcm. The model then agreed within 0.12 degrees at
   tt, ss_cold and ff_hot.

Noise of the quadrature network
   In the first design the quadrature network's resistors (2.5 kOhm against
   12.7 pF per side) gave 12.1 nV/rtHz of the input-referred noise at tt,
   where the revision's budget allows them 9. The network now has half the
   impedance, 1.2 kOhm against 26.5 pF per side, written as forty MIM units
   of 28.64 um (eight across the I outputs and sixteen in series with each Q
   output, 32,800 um^2). The follower's current was doubled to about 480 uA
   per side at tt (50 pbias units), so that it loses no more into the heavier
   load, and its device became W=960, L=1, which keeps the old output level.
   At tt and mid VT the follower and the network together then gave
   9.56 nV/rtHz at the input in state 1010 and 8.98 in state 1000, against
   14.8 and 13.8 before, with a gain of 0.594 from the lattice output to the I
   and Q lines. No channel total and no power figure were recorded for this
   step alone.

Third harmonic of the lattice's triode shunts
   At mid VT the single shunt of each arm (nfet_01v8_lvt, W=3.5, L=0.15)
   conducts at about 0.25 V of overdrive, and its conductance rises with the
   drain-source voltage that the echo puts across it. That set the lattice's
   third harmonic near -47 dBc. The Q path's CR high-pass passes the 15 MHz
   harmonic at 0.95 where the I path's RC low-pass passes it at 0.32, so the
   hd3 bench printed -44.8 dBc at ss_cold in state 1010, and a run of all
   eight states on a copy gave -43.3 dBc at tt and -43.4 at ss_cold in the
   Q-axis states, against -50. Each arm now holds six nfet_01v8_lvt (W=52,
   L=0.5) in series, so that each carries a sixth of the swing. Every gate is
   fed from VT through 0.7 MOhm of res_high_po and held on its own channel by
   two 0.25 pF MIM capacitors. The lattice's block runs gave -66.5 dBc or
   better at mid VT over the five corners and input common modes 0.50 to
   0.60 V, against the -63 dBc budget, 85.8 degrees of range at ss_hot and
   0.60 V, and a noise share of 4.79 nV/rtHz at tt, over its budget of 4. The
   cross arms became sixteen 25.45 um MIM units each (21.04 pF), because the
   kit's generator draws no side above 30 um.

   With VT low every shunt is off, and the five nodes between the devices of
   an arm had no DC path. Each arm's 3.6 kOhm resistor is now six segments,
   one across each shunt. The benches also guess these nodes at the input
   common mode, because without a guess they sent coverage into gmin stepping
   in state 1000 at low VT.

   The gates settle with a time constant of about 0.5 us. On a copy the phase
   came within 2 degrees 2.5 us (tt) and 3.0 us (ss_cold) after a VT step
   from 0 V to mid VT. A run on a copy in states 0010 and 1010 at the quarter
   and three-quarter phase points gave -63.8 to -69.7 dBc at tt and ss_hot.

Noise of the transconductor units
   The first unit (nfet_01v8 pair, W=16, L=0.25, split 20 uA tails, 7.1 kOhm
   between the sources, 85 uS) made about 36 nV/rtHz of the input-referred
   noise, 12.9 of it in the degeneration resistors, where the revision's
   budget allows the fourteen units 12. Split tails put their noise straight
   into the differential current, the return sources ran at small overdrive,
   and in an axis state the seven muted units still injected the noise of
   their tails and return sources. The unit now has a low-vt pair (W=64,
   L=0.35) with two 1.4 kOhm degeneration halves to one 76 uA tail, so the
   tail's noise stays in the common mode, and a crossed, undegenerated pair of
   about 3 uA on the drains cancels the pair's third-order term. A muted unit
   opens its tail on the drain side and its return sources at their common
   source, while its gates stay on cm and its commutator straight or crossed.
   The return sources are low-vt with 7.2 kOhm of degeneration, and a device
   on on_b cancels the channel charge that they draw from preturn when they
   switch. The summing-node loop needs a return source to steer in every
   state, so each transconductor holds a replica of one unit half that
   conducts in every state, mute included, and feeds both summing nodes
   through 80 kOhm each. The loop's wake-up preset copies one return source
   with its tail share. The unit's transconductance rose from 170 to 324 uS.

   No noise or HD3 figure of the unit alone was recorded. With the feedback
   network below, the CI rerun of the landed revision in a clean clone gave
   16.7 nV/rtHz at tt and 20.6 at ss_hot for the channel. The same rerun
   showed that at ss_cold the benches fell into gmin stepping in states 1010
   and 1100, where the previous unit converged directly, which made coverage
   take 140 to 1198 s per sample and CI 5705 s (see Gmin stepping after every
   tuning point below for the cause).
   The rerun met every locked row, the 7 mW power row among them, and no
   power figure of the revision was recorded.

Feedback network for the new unit
   With the unit's transconductance raised from 170 to 324 uS, the feedback
   resistors went from 6.0 to 3.1 kOhm and the capacitors from 0.43 to
   0.83 pF (20.1 um a side), so that the transimpedance and the RfCf pole
   stayed. The pole must stay above 45 MHz at ss_hot for the bandwidth row.
   The resistors were then set to 3.2 kOhm (L=12.6) and the capacitors to
   20 um a side, which keeps the unit's transconductance times the
   transimpedance within 0.2% of the first unit's at tt. The first design's
   feedback resistors gave 4.1 nV/rtHz at the input. No figure of the new
   network alone was recorded, and the CI rerun of the landed revision met
   every locked row, the bandwidth and the loop margins among them.

Gmin stepping after every tuning point
   After the revision, every operating point that followed an ``alter`` of VT
   fell into dynamic gmin stepping. Coverage at ss_cold stepped 72 times for
   its 72 points, 43 of them failing on to true gmin stepping, and took 584 s
   for one sample without mismatch. After an ``alter`` each operating point
   starts again from the guesses, and three groups of nodes had none. The
   lattice's ten middle nodes started at 0 V, and so did the replica drains,
   which are set by a balance of two currents. With those guessed, coverage at
   tt converged directly, but ss_cold still stepped at every point.

   A trimmed coverage deck at ss_cold (states 1000 and 1010, three VT points)
   converged directly when every node was guessed from its first operating
   point. Removing the guesses group by group showed that the OTA's two
   first-stage outputs (stagep and stagen) were the ones needed: with those
   alone, all eight states at three VT points converged directly. These nodes
   are set by the input pair against the loads that the output common-mode
   loop steers. No node of a muted unit needed a guess. At ss_cold its pair,
   with the gates on cm (1.257 V), conducts enough to hold its sources, its
   tail and its return sources at the summing nodes' level (0.886 V, state
   1000). At ff_hot the gates sit at 0.990 V and the sources at 0.939 V, a
   level set by the pair's subthreshold current against the leakage of the
   open tail switch, so it is held only weakly there. It caused no
   convergence fault, and the unit was not changed. The unmute bench shows
   the unit's turn-on from that level.

   Each deck that sets guesses now also takes the first-stage outputs and the
   replica drains from its first operating point (benches/nodeset.spice and
   benches/nodeset_flat.spice), and the decks of the whole rotator guess the
   lattice nodes. Coverage at ss_cold then took 104 s with gmin stepping only
   at its first operating point, and gave the same gap and spread to the
   digits printed (0 and 2.2607 dB). The bandwidth, stability, hd3 and noise
   benches at ss_cold also stepped only at their first operating point.

   The decks of the whole rotator (rotate, wake and unmute) find mid VT with
   the channel in power-down, and there every one of their fourteen
   operating points fell into gmin stepping at ss_cold, ss_hot, ff_cold and
   ff_hot. With nbias clamped to VSS, the summing-node loop's tail and the
   sources of both of its pairs had no DC path and sat at a level that only
   leakage set (1.75 V at ff_hot). A minimum PMOS on pdbar now holds that tail
   at VDD in power-down, which keeps both pairs off, so it draws no current
   (PD current 0.865 uA at ff_hot before and after). The OTA's first stage
   also floats in power-down, at 0.21 V at ss_cold and at VDD at ff_hot, so
   these decks take its guess from their first operating point, which is in
   power-down. Without mismatch, rotate and wake then stepped only at their
   first operating point at tt and ss_cold, and their figures moved by less than 0.0001
   degree and 0.0001 us. The wake deck forces three flip-flop outputs high against the
   asserted clear for its transient's operating point, which needs more than
   Newton's default 100 iterations, so that deck allows 200.

   Two causes were left after that. In the CI run of 2026-12-20 (commit
   8dc98a6) the coverage, stability and bandwidth decks still fell into gmin
   stepping at ff_cold with mismatch (67 to 94 steppings in nine of the ten
   coverage samples, at 330 to 410 s a sample against about 66 s
   elsewhere), wake stepped in four or five of its mismatch samples at every
   corner but tt, ss_cold included, and rotate stepped at ss_hot and
   ff_cold. Both causes were found on 2026-12-21 on trimmed copies of those
   run folders (the first operating point and one more after an ``alter``),
   by guessing every node from a converged solution and then leaving out,
   or keeping, one group of guesses at a time.

   At ff_cold with mismatch the missing guesses were each unit's own
   complements of on and pol (on_b and pol_b), inverter outputs that
   started at 0 V, so every commutator began open. With every other node
   guessed, leaving out those 28 guesses alone brought the stepping back,
   and adding them alone to the coverage deck made its trimmed copy (two
   states at three VT points, ff_cold sample 1) converge directly at every
   point, with the same figures to the digits printed, in 8 s instead of
   40 s. benches/nodeset.spice and benches/nodeset_flat.spice now guess them
   from the state. The earlier reading of this case, that the floating
   nodes of a muted unit were the cause, was wrong: holding the pair's tail
   and the cancellation tail on cm and the return sources' common source on
   preturn while muted (tried on a copy) made a gmin-stepped and a
   transient-op solution agree within 0.6 mV, but the deck still stepped.
   The unit is unchanged.

   In power-down the summing nodes, the outputs, every unit's drains, the
   OTA's first stage and its common-mode sources had no DC path: every
   device on them is off. At ff_cold (wake, sample 1) the solution reached
   by gmin stepping had them at 0.087 V and the one reached by ngspice's
   transient operating point at 1.98 V. Two circuit changes give them one.
   Two minimum NMOS in the summing-node loop's schematic leaf clamp the
   summing nodes to VSS while PD is high; the outputs follow through Rf,
   and every unit's drains through its commutator. Clamping them to VDD was
   tried first and left the drains floating, because an NMOS commutator
   does not pass VDD. Two 2 um PMOS in the drawn OTA hold its first-stage
   outputs at VDD on pdbar, so both output drivers stay off; they sit at
   the ends of the PMOS row and join the stage trunks on free tracks. On a
   copy of the wake deck at ff_cold, either change alone still stepped; with
   both, the fourteen operating points of the mid-VT search converged
   directly, and only the transient's, which fights the asserted clear,
   still stepped. After that, the two solutions at ss_cold
   (wake, sample 2) agreed within 1 mV, but from 0 V Newton needed about
   300 iterations to bring preturn to VDD, and the deck allows 200. The
   decks of the whole rotator now also guess the power-down levels that the
   circuit sets (summing nodes and outputs at VSS, preturn at VDD,
   benches/nodeset_chip.spice), and Newton then took about 55 iterations.
   In the CI run that followed (commit e8eb741), the stability and
   bandwidth decks stepped at tt in sample 4 (20 and 3 steppings): the
   OTA's and the summing-node loop's own pdbar, and the OTA's rstbar,
   started at 0 V, which turned the new holds on for Newton's first steps.
   With those three guessed at VDD (benches/nodeset.spice and
   benches/nodeset_flat.spice), a trimmed copy of that stability run
   converged directly in 32 iterations. The next CI run (commit cbbda10)
   then had stability and bandwidth stepping at ss_cold in sample 1 (20
   and 4 steppings). The same bisection left the OTA's output common-mode
   amplifier: its pair's sources (cmsource, cmrefsource) and its reference
   diode (cmreturn), set by the balance of the output common-mode loop, had
   no guess. The decks that set guesses now take them from their first
   operating point, and stability and bandwidth at ss_cold and tt (five
   samples each, runs of 2026-12-21) then stepped only at their first
   operating point, with the same margins and bandwidths to the digits
   printed.

   The model bench's transistor reference, the channel deck, ran its three
   VT points one after another in about 160 s, which made the model bench
   the last run of CI's fault phase. It now runs as three ngspice runs side
   by side, one VT point each, and gave the same figures (0.0458 deg at tt);
   the fault phase took 98 s instead of 218 s. Listing the benches longest
   first in signoff/rotator.toml did not change the order in which signoff
   started them, which follows the rows of the locked limits, so the list
   was put back. The CI run of 2026-12-21 (commit 0374f1b) then took 1595 s
   on 8 cores, against 1964 s on 2026-12-20, and no bench stepped after its
   first operating point at tt, ss_cold or ss_hot. A later run on commit
   74dc4d7, where the guesses are set by a sourced fragment and nothing else
   changed, gave the same table and the same steppings and took 1743 s.

   Runs of 2026-12-21: coverage at ff_cold, samples 1 and 2, ran in 75 and
   82 s with no gmin stepping after the first operating point, and with the
   same spread as before (3.1656 dB at sample 1). Wake at ss_cold, five
   samples, had no gmin stepping after its first operating point (14 and
   15 steppings in two samples before), with READY at 0.681 to 0.731 us
   and the wake phase at 0.109 to 0.153 deg (0.116 to 0.129 deg before).
   The PD current at ff_hot rose from 0.895 to 0.975 uA at worst (five
   samples, limit 2 uA), the leakage of the output drivers, which now have
   VDD across them. The OTA alone gives 83.3, 95.1 and 72.0 deg at tt,
   ss_cold and ff_hot (83.4, 95.2 and 72.1 before), and its cell passes DRC
   and LVS in signoff/ota.toml. Rotate at ff_cold without mismatch still
   steps at every operating point after its first: in power-down the
   follower's outputs, and through the quadrature network cm and the muted
   gates, sit at a level that leakage sets (0.48 V), as do the units' tails.
   The wake deck steps there too, at ff_cold and ff_hot. It costs run time
   at those corners only, where the benches still give their figures;
   power-down levels for those nodes are not set yet.

   The KLU solver runs the coverage, stability, bandwidth, hd3, startup, pd,
   power and vtstep decks, where it gave the same figures in about a third
   less time. In the decks of the whole rotator it sent every power-down
   operating point into gmin stepping where the default solver converged, so
   those decks keep the default solver, as does noise, whose .noise KLU
   breaks.

Noise stretch row
   The 10 nV/rtHz stretch row is missed and stays printed with its best
   figure. The attempts below are its record. Each figure is input-referred
   at 5 MHz and estimated from .noise, and every run was made on 2026-12-20.

   .. list-table::
      :header-rows: 1
      :widths: 22 34 24 20

      * - Attempt
        - Change
        - Figure
        - Run
      * - First design
        - Split-tail units, quadrature network at 2.5 kOhm, follower at
          250 uA per side
        - 41.8 nV/rtHz at tt, 57.1 at ss_hot
        - CI run in a clean clone, states 1000 and 1010
      * - Quadrature network and follower
        - Network at 1.2 kOhm and 26.5 pF, follower at 480 uA per side
        - Follower and network 8.98 (state 1000) and 9.56 (state 1010) at
          tt, from 13.8 and 14.8. No channel total
        - recorded with the change at tt, mid VT
      * - Landed revision
        - Also bootstrapped lattice shunts, switched units with a replica,
          feedback at 3.2 kOhm
        - 16.7 nV/rtHz at tt, 20.6 at ss_hot
        - CI runs in a clean clone, the last on 2026-12-20 (commit 8dc98a6),
          states 1000, 1010, 0010 and 1110

   During the first design a unit with less degeneration lowered the noise
   only a little and cost HD3. No figure of it was kept.

   The quadrature resistors alone reach 10 nV/rtHz at ss_hot at 1.25 kOhm. A
   total of 10 at every corner would need the network near 400 Ohm (about
   76 pF per side, 95,000 um^2 of MIM) and a follower output resistance near
   50 Ohm, which takes 1.5 to 2 mA per side. With the rest of the channel
   that exceeds the 7 mW power row at tt, so the row is out of reach within
   the specification's power. The datasheet's section Stretch rows gives the
   landed revision's noise by block.

Model agreement away from mid VT after the revised blocks
   With the revised lattice, follower and units, the model still met its row
   (0.32 degrees at mid VT and tt), but four elements were missing from it,
   and their errors, of both signs, partly cancelled at mid VT. The worst
   state's difference from the transistors grew away from that point and at
   the other corners. The table compares the model before and after the fixes
   below, each at the VT points and with the transistor results of the model
   bench's runs at that corner on 2026-12-20. The earlier model was run by
   hand in Icarus with the parameter file of its own model bench run at the
   same corner.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Point
        - Before
        - After
      * - tt
        - quarter, mid VT, three-quarter
        - 0.42, 0.32, 0.19 deg and 0.145, 0.094, 0.051 dB
        - 0.053, 0.046, 0.044 deg and 0.015, 0.011, 0.007 dB
      * - ss_cold
        - quarter, mid VT, three-quarter
        - 0.41, 0.39, 0.23 deg and 0.156, 0.112, 0.072 dB
        - 0.040, 0.035, 0.031 deg and 0.013, 0.010, 0.006 dB
      * - ff_hot
        - quarter, mid VT, three-quarter
        - 0.61, 0.42, 0.21 deg and 0.115, 0.064, 0.039 dB
        - 0.033, 0.027, 0.023 deg and 0.018, 0.013, 0.009 dB

   Each figure of the four entries that follow is the worst state's difference
   at mid VT and tt with that element taken out of the corrected model's tt
   parameter file again, against 0.046 degrees with every element.

Follower input missing from the model's lattice
   The follower's gate-source capacitance of 3.2 pF per side is bootstrapped
   only by its loaded gain of about 0.84, so the lattice output carries about
   0.57 pF and -11 uS per side at tt. The follower run measured only the
   output, and the lattice equation had no load. The follower run now measures
   the follower's whole admittance matrix at 5 MHz, and the model solves the
   lattice, the follower and the RC-CR network together. Without the input
   entries the model leads by 1.11 degrees.

Muted units' gates counted as enabled
   The unit run measured the gate load of an enabled unit only (195 fF), and
   the model put seven of them on each of I and Q in every state. A muted unit
   loads its line through its open gate switches with 14 fF, so an axis state
   carries seven muted units on the other line and a diagonal state two on
   each. The unit run now measures the enabled and the muted unit, and the
   model loads each line by the state. Counted as enabled, the muted gates cost
   0.33 degrees and 0.071 dB.

Lattice ports and arm taken as conductances
   The lattice run kept the arm's conductance only. The six resistor segments'
   substrate capacitance and the gate bootstrap put 0.23 pF and 4 uS on each
   port and -44 fF across the arm, almost independent of VT. The lattice run
   now gives the arm and both port shunts as admittances against VT, and the
   model carries them. Without them the model leads by 0.20 degrees.

Summing nodes loaded as if every unit were enabled
   The OTA block run loaded the summing nodes with fourteen enabled units'
   output admittance and left out the two replicas. A muted unit, whose tail
   and returns are open, shows 48 nS against 7.2 uS, and each replica puts
   80 kOhm on each node. The block run now loads the nodes with the muted
   units and the replicas' resistors, once as an axis state and once as a
   diagonal state, and the model takes the transimpedance of the state's
   group. With the earlier loading the model is off by 0.12 degrees.

VT applied at once
   The model applied VT to the lattice at once, while each shunt gate follows
   VT through 0.7 MOhm. The lattice run now measures each gate's time constant
   against VT, 0.40 us at VT = 0 and 0.50 us at VDD at tt, and the model lets
   an internal gate voltage follow VT with it. The model's phase settles
   within 2 degrees 2.40 us after a step from 0 V to mid VT at tt, as the
   transistors do. A first cut with one time constant (0.50 us, from the
   gate's rise between 50% and 99% of a step to VDD) settled in 2.60 us,
   because below threshold the gate lacks its channel's capacitance and
   charges faster.

Gmin stepping in the model's OTA block run
   The OTA block run fell into gmin stepping at each of its three operating
   points, at every corner. Its guess for the reference's pcore, 0.65 V, holds
   at tt only, while ss_cold has 0.41 V and ff_hot 0.89 V. The deck no longer
   guesses pcore. It guesses vcm, the summing nodes and the outputs at
   0.55 VDD instead, and both of its runs now converge by Newton at tt, ss_cold
   and ff_hot.

ngspice notes inside the block runs' logs
   params.py sent ngspice's stdout and stderr to one file. ngspice buffers its
   stdout and writes notes to stderr at once, and in the ss_cold channel log a
   gmin stepping note was found inside an echoed line. That line was not one
   that the script reads, but a tagged line could have been cut the same way.
   ngspice now runs under stdbuf -oL with stdout in the log and stderr in a
   file of its own, and a test checks it with a stand-in ngspice that writes a
   note in the middle of a tagged line.

Lattice layout: arm drops against the capacitor via stacks
   The first layout had three metal3 spacing errors in the kit's KLayout deck
   (m3.2) and 22 in Magic's full rules (met3.2). Each resistor head reaches
   its track on a metal3 drop, and each bootstrap capacitor's bottom plate
   lands on its track through a via stack with a metal3 pad. With the
   resistor row centred, drops of segments n1 and n6 passed 0.035 um from
   pads of the third and fourth shunts' capacitors. The resistor row now sits
   2.2 um right of centre, where no drop centre comes within 0.78 um of a pad
   centre.

Lattice layout: shunt diffusion too far from a substrate tap
   Magic's full rules reported 60 latch-up errors (LU.2) on the far ends of
   the shunt fingers. With the guard ring 2 um from each shunt row, the far
   end of a 13 um finger lay 15.4 um from the nearest tap. The ring now runs
   1 um from each row, which puts every point of a finger within 14.5 um.

Lattice layout: phase range of zero on the lattice bench
   The first lattice_alone deck printed a range of 0 deg in every run. It
   gathered the phases as a word list for ``compose``, and a list of
   negative numbers such as ``-2.21 -1.98`` is read as one subtraction, so
   the vector held a single value. Each phase is now written in parentheses,
   and the deck on the schematic gives the main lattice bench's figures to
   0.01 deg (86.13 deg at ss_hot and 0.60 V).

Quadrature layout: open dummy bottom plates
   The first layout left the bottom plates of all ten dummy MIM units on
   nets of their own, and LVS found ten unmatched bottom-plate nets. The metal4
   stub from each dummy's strip to its outer metal5 track was drawn towards
   the wrong side of the track, so it stopped about 0.1 um short of the
   via4. The stub now ends past the via on the outer side.

Quadrature layout: operating points in gmin stepping
   The first deck of the balance bench fell back to dynamic gmin stepping at
   four of its six operating points at tt. The deck now sets Newton guesses on the
   reference lines, preturn, the replica drains, and each transconductor
   unit's drains and control complements (on_b from its state, pol_b at
   VDD). Every operating point then converged directly at all five locked
   corners on the schematic and in all 30 runs of the sign-off.

Quadrature layout: amplitudes lost across a reset
   ngspice keeps each analysis in its own plot, so after ``reset`` and a new
   ``ac`` the vectors of the previous state could no longer be read, and the
   final comparison failed with "RHS invalid". Each state's amplitude is now
   copied into a control variable before the next state is set.

Quadrature layout: mismatch run at the typical corner only
   With ``samples`` and no ``corners`` list, the row ran its ten mismatch
   samples at tt alone, and the run noted that no corner had set the
   resistor or capacitor corner. The row now names tt, ss_hot and ff_cold,
   and every sample runs at each of them.

Unit layout: resistor ring too close
   The first layout gave 59 poly.9 errors in Magic's full rules (poly resistor
   to diffusion under 0.48 um) and none in the KLayout deck. The resistor
   ring's right side lay 0.39 um from the outer pair degeneration resistor.
   The ring now ends 1.5 um beyond the last resistor, as it starts 1.5 um
   before the first.

Unit layout: worst-case gate swing at every corner
   The first testbench drove the unit at every corner with 130 mVpp, rounded
   up from the largest I line swing that an AC run of the echo path found for
   a 200 mVpp echo over the locked corners (128 mVpp at ff_cold, with one unit
   on the I lines). At ss_cold that gave -58.2 dBc against -60. A
   200 mVpp echo gives only 114 mVpp at ss_cold, so the testbench now runs the
   echo path in AC at each corner and drives the unit with that corner's
   largest I or Q swing, which gives -61.8 dBc on the schematic.

Unit layout: newton at ss_cold
   With operating-point guesses taken as fractions of the supply from the
   typical corner, every operating point at ss_cold fell into gmin stepping.
   Runs on copies of the deck showed that the unit alone and the summing
   amplifier alone both converged, and that guesses for the reference core,
   the OTA's inner nodes and the top-level nets were needed together. Each
   guess now follows the kind of node it is (a gate-source drop below vdd, a
   fraction of vdd for a common mode, a fixed level for nbias), and every
   operating point at all five locked corners converges by Newton.

Unit layout: transient window
   A transient that started saving at the window's start wrote its first
   point 12 ps late, and the post script refused the window as outside the
   run. The transient now saves from 10 ns before the window.

Channel benches on the extracted cells
   With the lattice, the quadrature network and the unit given their layout
   keys in signoff/rotator.toml, coverage at tt without mismatch took 223 s
   against 62 s on their schematics. The lattice alone extracted took 126 s
   and the units alone 191 s. Magic extracts each finger of a multi-finger
   device as a device of its own, so every unit holds 79 devices against 35
   in its schematic, fourteen times over, and every lattice gate feed is 31
   separate resistor bars. Coverage alone runs 50 times in CI, so CI would
   run far past 30 minutes. The keys were taken out again, and the channel
   still simulates the three cells' schematics. On a copy of that coverage
   run, Magic's netlist of the three cells was rewritten with each device's
   parallel fingers as one device (summed width, nf the finger count) and
   with the dummies whose terminals share one net left out, every
   capacitor kept. Run side by side with the unchanged copy it took 136 s
   against 456 s, and its phases and gains differed by at most 0.05 degree
   and 0.02 dB. signoff accepts a cell's own extracted netlist
   (``extracted`` in its [[cell]] entry) when it matches the schematic and
   holds at least half of Magic's capacitance, so such a netlist, written
   by a tested script from Magic's, is the next step, with the time it
   leaves measured in CI.

CI time with the drawn cells' configurations
   The first CI run with the lattice's, quadrature network's and unit's
   configurations started every configuration and the tests at once under
   make -j8. It took 1923 s and failed. The cells' runs, each on eight cores,
   and the tests took cores from the channel's rotate runs, which then took
   550 s on average instead of 270 to 330 s, and the flow's make joined this
   make's job server and stopped on a missing floorplan target. make check now
   runs the four cells' configurations side by side first, and then the
   channel with the tests beside it on one core. signoff runs without the
   job server's variables, and the model bench runs the channel's AC runs
   beside its block runs and its five Icarus runs side by side (49 s instead
   of 102 s, the same figures). CI on commit 6fd19c4 then took 1662 s. The
   next clean-clone run, on commit 231dab2, made the same runs and took
   1935 s, over the 30-minute aim. Every step was slower in it (the
   quadrature network's DRC 83 s against 60 s, the channel's rows 1696 s
   against 1462 s, rotate 395 s on average against about 280 s), so the
   margin under 30 minutes is smaller than the run-to-run spread of this
   machine. The same runs on commit 2183c7a took 1488 s (channel's rows
   1270 s). The spread of these three runs, 447 s, is larger than the
   312 s left under 30 minutes by the fastest, so CI time stays in
   signoff/pending until it holds with room.
