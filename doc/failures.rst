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

