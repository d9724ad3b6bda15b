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
