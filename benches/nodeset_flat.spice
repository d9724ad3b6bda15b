* operating-point guesses for the blocks placed without rotator_core
* A deck sets the analog guesses from its first operating point and the decoder levels from its
* state (code1 to code4), then resets, because from a cold start every operating point fell back
* to gmin stepping.
.param guess_nbias={0.4*vdd} guess_pbias={0.36*vdd} guess_sum={0.548*vdd} guess_out={0.547*vdd} guess_drain={0.48*vdd} guess_stage={0.3*vdd} guess_replica={0.55*vdd}

* reference lines
.nodeset v(nbias)={guess_nbias} v(pbias)={guess_pbias}

* lattice nodes
* no DC current flows in the lattice, so every node of its arms sits at the input common mode,
* and without these guesses the six shunts in series sent Newton to gmin stepping at most VT points
.nodeset v(inp)={vicm} v(inn)={vicm} v(xfrontend.latp)={vicm} v(xfrontend.latn)={vicm}
.nodeset v(xfrontend.xlattice.midp1)={vicm} v(xfrontend.xlattice.midp2)={vicm} v(xfrontend.xlattice.midp3)={vicm} v(xfrontend.xlattice.midp4)={vicm} v(xfrontend.xlattice.midp5)={vicm}
.nodeset v(xfrontend.xlattice.midn1)={vicm} v(xfrontend.xlattice.midn2)={vicm} v(xfrontend.xlattice.midn3)={vicm} v(xfrontend.xlattice.midn4)={vicm} v(xfrontend.xlattice.midn5)={vicm}

* common-mode loops
.nodeset v(sump)={guess_sum} v(sumn)={guess_sum} v(outp)={guess_out} v(outn)={guess_out}
.nodeset v(xfrontend.xgmi.xunit1.left_drain)={guess_drain} v(xfrontend.xgmi.xunit1.right_drain)={guess_drain}
.nodeset v(xfrontend.xgmi.xunit2.left_drain)={guess_drain} v(xfrontend.xgmi.xunit2.right_drain)={guess_drain}
.nodeset v(xfrontend.xgmi.xunit3.left_drain)={guess_drain} v(xfrontend.xgmi.xunit3.right_drain)={guess_drain}
.nodeset v(xfrontend.xgmi.xunit4.left_drain)={guess_drain} v(xfrontend.xgmi.xunit4.right_drain)={guess_drain}
.nodeset v(xfrontend.xgmi.xunit5.left_drain)={guess_drain} v(xfrontend.xgmi.xunit5.right_drain)={guess_drain}
.nodeset v(xfrontend.xgmi.xunit6.left_drain)={guess_drain} v(xfrontend.xgmi.xunit6.right_drain)={guess_drain}
.nodeset v(xfrontend.xgmi.xunit7.left_drain)={guess_drain} v(xfrontend.xgmi.xunit7.right_drain)={guess_drain}
.nodeset v(xfrontend.xgmq.xunit1.left_drain)={guess_drain} v(xfrontend.xgmq.xunit1.right_drain)={guess_drain}
.nodeset v(xfrontend.xgmq.xunit2.left_drain)={guess_drain} v(xfrontend.xgmq.xunit2.right_drain)={guess_drain}
.nodeset v(xfrontend.xgmq.xunit3.left_drain)={guess_drain} v(xfrontend.xgmq.xunit3.right_drain)={guess_drain}
.nodeset v(xfrontend.xgmq.xunit4.left_drain)={guess_drain} v(xfrontend.xgmq.xunit4.right_drain)={guess_drain}
.nodeset v(xfrontend.xgmq.xunit5.left_drain)={guess_drain} v(xfrontend.xgmq.xunit5.right_drain)={guess_drain}
.nodeset v(xfrontend.xgmq.xunit6.left_drain)={guess_drain} v(xfrontend.xgmq.xunit6.right_drain)={guess_drain}
.nodeset v(xfrontend.xgmq.xunit7.left_drain)={guess_drain} v(xfrontend.xgmq.xunit7.right_drain)={guess_drain}

* ota first stage
* its outputs are set by the balance of the input pair and the loads that the output common-mode
* loop steers, and without a guess every operating point after an alter fell into gmin stepping at ss_cold
.nodeset v(xota.stagep)={guess_stage} v(xota.stagen)={guess_stage}

* replica drains, between two 80 kOhm resistors to the summing nodes
.nodeset v(xfrontend.xgmi.replica_drain)={guess_replica} v(xfrontend.xgmq.replica_drain)={guess_replica}

* decoder levels
.nodeset v(xfrontend.i5on)={code1*vdd} v(xfrontend.xdecoder.i5on_b)={(1-code1)*vdd}
.nodeset v(xfrontend.i2on)={code1*(1-code3)*vdd} v(xfrontend.xdecoder.i2on_b)={(1-code1*(1-code3))*vdd}
.nodeset v(xfrontend.q5on)={code3*vdd} v(xfrontend.xdecoder.q5on_b)={(1-code3)*vdd}
.nodeset v(xfrontend.q2on)={code3*(1-code1)*vdd} v(xfrontend.xdecoder.q2on_b)={(1-code3*(1-code1))*vdd}
.nodeset v(xfrontend.ipol)={code2*vdd} v(xfrontend.xdecoder.ipol_b)={(1-code2)*vdd}
.nodeset v(xfrontend.qpol)={code4*vdd} v(xfrontend.xdecoder.qpol_b)={(1-code4)*vdd}

* unit controls
* each unit's own complements of on and pol start at 0 V without a guess, so a pair's commutator
* begins open, and at ff_cold with mismatch Newton then failed at most points after an alter
.nodeset v(xfrontend.xgmi.xunit1.on_b)={(1-code1)*vdd} v(xfrontend.xgmi.xunit1.pol_b)={(1-code2)*vdd}
.nodeset v(xfrontend.xgmi.xunit2.on_b)={(1-code1)*vdd} v(xfrontend.xgmi.xunit2.pol_b)={(1-code2)*vdd}
.nodeset v(xfrontend.xgmi.xunit3.on_b)={(1-code1)*vdd} v(xfrontend.xgmi.xunit3.pol_b)={(1-code2)*vdd}
.nodeset v(xfrontend.xgmi.xunit4.on_b)={(1-code1)*vdd} v(xfrontend.xgmi.xunit4.pol_b)={(1-code2)*vdd}
.nodeset v(xfrontend.xgmi.xunit5.on_b)={(1-code1)*vdd} v(xfrontend.xgmi.xunit5.pol_b)={(1-code2)*vdd}
.nodeset v(xfrontend.xgmi.xunit6.on_b)={(1-code1*(1-code3))*vdd} v(xfrontend.xgmi.xunit6.pol_b)={(1-code2)*vdd}
.nodeset v(xfrontend.xgmi.xunit7.on_b)={(1-code1*(1-code3))*vdd} v(xfrontend.xgmi.xunit7.pol_b)={(1-code2)*vdd}
.nodeset v(xfrontend.xgmq.xunit1.on_b)={(1-code3)*vdd} v(xfrontend.xgmq.xunit1.pol_b)={(1-code4)*vdd}
.nodeset v(xfrontend.xgmq.xunit2.on_b)={(1-code3)*vdd} v(xfrontend.xgmq.xunit2.pol_b)={(1-code4)*vdd}
.nodeset v(xfrontend.xgmq.xunit3.on_b)={(1-code3)*vdd} v(xfrontend.xgmq.xunit3.pol_b)={(1-code4)*vdd}
.nodeset v(xfrontend.xgmq.xunit4.on_b)={(1-code3)*vdd} v(xfrontend.xgmq.xunit4.pol_b)={(1-code4)*vdd}
.nodeset v(xfrontend.xgmq.xunit5.on_b)={(1-code3)*vdd} v(xfrontend.xgmq.xunit5.pol_b)={(1-code4)*vdd}
.nodeset v(xfrontend.xgmq.xunit6.on_b)={(1-code3*(1-code1))*vdd} v(xfrontend.xgmq.xunit6.pol_b)={(1-code4)*vdd}
.nodeset v(xfrontend.xgmq.xunit7.on_b)={(1-code3*(1-code1))*vdd} v(xfrontend.xgmq.xunit7.pol_b)={(1-code4)*vdd}

* power-down and reset complements
* the ota's and the summing-node loop's own inverter outputs start at 0 V without a guess, which
* turns the power-down holds on for Newton's first steps
.nodeset v(xota.pdbar)={vdd} v(xota.rstbar)={vdd} v(xsumloop.pdbar)={vdd}

* ota common-mode amplifier
* its pair's sources and its reference diode are set by the balance of the output common-mode loop,
* and without a guess stability at ss_cold (sample 1) fell into gmin stepping at every point
.param guess_cmsource={0.2*vdd} guess_cmreturn={0.5*vdd}
.nodeset v(xota.cmsource)={guess_cmsource} v(xota.cmrefsource)={guess_cmsource} v(xota.cmreturn)={guess_cmreturn}
