* operating-point guesses
* A deck sets the analog guesses from its first operating point and the decoder levels from its
* state (code1 to code4), then resets, because from a cold start Newton creeps out of the
* reference's zero-current state, wanders through the common-mode loops and, at ff_cold, cycles
* on the decoder's low outputs, so every operating point fell back to gmin stepping.
.param guess_nbias={0.4*vdd} guess_pbias={0.36*vdd} guess_sum={0.548*vdd} guess_cmloop={0.658*vdd} guess_drain={0.48*vdd} guess_stage={0.3*vdd} guess_replica={0.55*vdd}

* reference lines
.nodeset v(xcore.nbias)={guess_nbias} v(xcore.pbias)={guess_pbias}

* lattice nodes
* no DC current flows in the lattice, so every node of its arms sits at the input common mode,
* and without these guesses the six shunts in series sent Newton to gmin stepping at most VT points
.nodeset v(inp)={vicm} v(inn)={vicm} v(xcore.xfrontend.latp)={vicm} v(xcore.xfrontend.latn)={vicm}
.nodeset v(xcore.xfrontend.xlattice.midp1)={vicm} v(xcore.xfrontend.xlattice.midp2)={vicm} v(xcore.xfrontend.xlattice.midp3)={vicm} v(xcore.xfrontend.xlattice.midp4)={vicm} v(xcore.xfrontend.xlattice.midp5)={vicm}
.nodeset v(xcore.xfrontend.xlattice.midn1)={vicm} v(xcore.xfrontend.xlattice.midn2)={vicm} v(xcore.xfrontend.xlattice.midn3)={vicm} v(xcore.xfrontend.xlattice.midn4)={vicm} v(xcore.xfrontend.xlattice.midn5)={vicm}

* common-mode loops
.nodeset v(xcore.sump)={guess_sum} v(xcore.sumn)={guess_sum} v(xcore.cmloop)={guess_cmloop}
.nodeset v(xcore.xfrontend.xgmi.xunit1.left_drain)={guess_drain} v(xcore.xfrontend.xgmi.xunit1.right_drain)={guess_drain}
.nodeset v(xcore.xfrontend.xgmi.xunit2.left_drain)={guess_drain} v(xcore.xfrontend.xgmi.xunit2.right_drain)={guess_drain}
.nodeset v(xcore.xfrontend.xgmi.xunit3.left_drain)={guess_drain} v(xcore.xfrontend.xgmi.xunit3.right_drain)={guess_drain}
.nodeset v(xcore.xfrontend.xgmi.xunit4.left_drain)={guess_drain} v(xcore.xfrontend.xgmi.xunit4.right_drain)={guess_drain}
.nodeset v(xcore.xfrontend.xgmi.xunit5.left_drain)={guess_drain} v(xcore.xfrontend.xgmi.xunit5.right_drain)={guess_drain}
.nodeset v(xcore.xfrontend.xgmi.xunit6.left_drain)={guess_drain} v(xcore.xfrontend.xgmi.xunit6.right_drain)={guess_drain}
.nodeset v(xcore.xfrontend.xgmi.xunit7.left_drain)={guess_drain} v(xcore.xfrontend.xgmi.xunit7.right_drain)={guess_drain}
.nodeset v(xcore.xfrontend.xgmq.xunit1.left_drain)={guess_drain} v(xcore.xfrontend.xgmq.xunit1.right_drain)={guess_drain}
.nodeset v(xcore.xfrontend.xgmq.xunit2.left_drain)={guess_drain} v(xcore.xfrontend.xgmq.xunit2.right_drain)={guess_drain}
.nodeset v(xcore.xfrontend.xgmq.xunit3.left_drain)={guess_drain} v(xcore.xfrontend.xgmq.xunit3.right_drain)={guess_drain}
.nodeset v(xcore.xfrontend.xgmq.xunit4.left_drain)={guess_drain} v(xcore.xfrontend.xgmq.xunit4.right_drain)={guess_drain}
.nodeset v(xcore.xfrontend.xgmq.xunit5.left_drain)={guess_drain} v(xcore.xfrontend.xgmq.xunit5.right_drain)={guess_drain}
.nodeset v(xcore.xfrontend.xgmq.xunit6.left_drain)={guess_drain} v(xcore.xfrontend.xgmq.xunit6.right_drain)={guess_drain}
.nodeset v(xcore.xfrontend.xgmq.xunit7.left_drain)={guess_drain} v(xcore.xfrontend.xgmq.xunit7.right_drain)={guess_drain}

* ota first stage
* its outputs are set by the balance of the input pair and the loads that the output common-mode
* loop steers, and without a guess every operating point after an alter fell into gmin stepping at ss_cold
.nodeset v(xcore.xota.stagep)={guess_stage} v(xcore.xota.stagen)={guess_stage}

* replica drains, between two 80 kOhm resistors to the summing nodes
.nodeset v(xcore.xfrontend.xgmi.replica_drain)={guess_replica} v(xcore.xfrontend.xgmq.replica_drain)={guess_replica}

* decoder levels
.nodeset v(xcore.xfrontend.i5on)={code1*vdd} v(xcore.xfrontend.xdecoder.i5on_b)={(1-code1)*vdd}
.nodeset v(xcore.xfrontend.i2on)={code1*(1-code3)*vdd} v(xcore.xfrontend.xdecoder.i2on_b)={(1-code1*(1-code3))*vdd}
.nodeset v(xcore.xfrontend.q5on)={code3*vdd} v(xcore.xfrontend.xdecoder.q5on_b)={(1-code3)*vdd}
.nodeset v(xcore.xfrontend.q2on)={code3*(1-code1)*vdd} v(xcore.xfrontend.xdecoder.q2on_b)={(1-code3*(1-code1))*vdd}
.nodeset v(xcore.xfrontend.ipol)={code2*vdd} v(xcore.xfrontend.xdecoder.ipol_b)={(1-code2)*vdd}
.nodeset v(xcore.xfrontend.qpol)={code4*vdd} v(xcore.xfrontend.xdecoder.qpol_b)={(1-code4)*vdd}

* unit controls
* each unit's own complements of on and pol start at 0 V without a guess, so a pair's commutator
* begins open, and at ff_cold with mismatch Newton then failed at most points after an alter
.nodeset v(xcore.xfrontend.xgmi.xunit1.on_b)={(1-code1)*vdd} v(xcore.xfrontend.xgmi.xunit1.pol_b)={(1-code2)*vdd}
.nodeset v(xcore.xfrontend.xgmi.xunit2.on_b)={(1-code1)*vdd} v(xcore.xfrontend.xgmi.xunit2.pol_b)={(1-code2)*vdd}
.nodeset v(xcore.xfrontend.xgmi.xunit3.on_b)={(1-code1)*vdd} v(xcore.xfrontend.xgmi.xunit3.pol_b)={(1-code2)*vdd}
.nodeset v(xcore.xfrontend.xgmi.xunit4.on_b)={(1-code1)*vdd} v(xcore.xfrontend.xgmi.xunit4.pol_b)={(1-code2)*vdd}
.nodeset v(xcore.xfrontend.xgmi.xunit5.on_b)={(1-code1)*vdd} v(xcore.xfrontend.xgmi.xunit5.pol_b)={(1-code2)*vdd}
.nodeset v(xcore.xfrontend.xgmi.xunit6.on_b)={(1-code1*(1-code3))*vdd} v(xcore.xfrontend.xgmi.xunit6.pol_b)={(1-code2)*vdd}
.nodeset v(xcore.xfrontend.xgmi.xunit7.on_b)={(1-code1*(1-code3))*vdd} v(xcore.xfrontend.xgmi.xunit7.pol_b)={(1-code2)*vdd}
.nodeset v(xcore.xfrontend.xgmq.xunit1.on_b)={(1-code3)*vdd} v(xcore.xfrontend.xgmq.xunit1.pol_b)={(1-code4)*vdd}
.nodeset v(xcore.xfrontend.xgmq.xunit2.on_b)={(1-code3)*vdd} v(xcore.xfrontend.xgmq.xunit2.pol_b)={(1-code4)*vdd}
.nodeset v(xcore.xfrontend.xgmq.xunit3.on_b)={(1-code3)*vdd} v(xcore.xfrontend.xgmq.xunit3.pol_b)={(1-code4)*vdd}
.nodeset v(xcore.xfrontend.xgmq.xunit4.on_b)={(1-code3)*vdd} v(xcore.xfrontend.xgmq.xunit4.pol_b)={(1-code4)*vdd}
.nodeset v(xcore.xfrontend.xgmq.xunit5.on_b)={(1-code3)*vdd} v(xcore.xfrontend.xgmq.xunit5.pol_b)={(1-code4)*vdd}
.nodeset v(xcore.xfrontend.xgmq.xunit6.on_b)={(1-code3*(1-code1))*vdd} v(xcore.xfrontend.xgmq.xunit6.pol_b)={(1-code4)*vdd}
.nodeset v(xcore.xfrontend.xgmq.xunit7.on_b)={(1-code3*(1-code1))*vdd} v(xcore.xfrontend.xgmq.xunit7.pol_b)={(1-code4)*vdd}

* power-down and reset complements
* the ota's and the summing-node loop's own inverter outputs start at 0 V without a guess, which
* turns the power-down holds on for Newton's first steps
.nodeset v(xcore.xota.pdbar)={vdd} v(xcore.xota.rstbar)={vdd} v(xcore.xsumloop.pdbar)={vdd}

* ota common-mode amplifier
* its pair's sources and its reference diode are set by the balance of the output common-mode loop,
* and without a guess stability at ss_cold (sample 1) fell into gmin stepping at every point
.param guess_cmsource={0.2*vdd} guess_cmreturn={0.5*vdd}
.nodeset v(xcore.xota.cmsource)={guess_cmsource} v(xcore.xota.cmrefsource)={guess_cmsource} v(xcore.xota.cmreturn)={guess_cmreturn}
