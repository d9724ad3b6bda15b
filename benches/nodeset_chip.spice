* operating-point guesses for the decks that place the whole rotator
* no DC current flows in the lattice, so every node of its arms sits at the input common mode,
* and without these guesses the six shunts in series sent Newton to gmin stepping at most VT points
.nodeset v(inp)={vicm} v(inn)={vicm} v(xchip.xcore.xfrontend.latp)={vicm} v(xchip.xcore.xfrontend.latn)={vicm}
.nodeset v(xchip.xcore.xfrontend.xlattice.midp1)={vicm} v(xchip.xcore.xfrontend.xlattice.midp2)={vicm} v(xchip.xcore.xfrontend.xlattice.midp3)={vicm} v(xchip.xcore.xfrontend.xlattice.midp4)={vicm} v(xchip.xcore.xfrontend.xlattice.midp5)={vicm}
.nodeset v(xchip.xcore.xfrontend.xlattice.midn1)={vicm} v(xchip.xcore.xfrontend.xlattice.midn2)={vicm} v(xchip.xcore.xfrontend.xlattice.midn3)={vicm} v(xchip.xcore.xfrontend.xlattice.midn4)={vicm} v(xchip.xcore.xfrontend.xlattice.midn5)={vicm}

* ota first stage in power-down
* with its bias lines clamped the stage floats to a level that leakage sets (0.21 V at ss_cold,
* VDD at ff_hot), so the decks take it from their first operating point, which is in power-down
.param guess_stage={0.5*vdd}
.nodeset v(xchip.xcore.xota.stagep)={guess_stage} v(xchip.xcore.xota.stagen)={guess_stage}

* power-down levels
* the summing-node loop's clamps hold the summing nodes, and through rf the outputs, at vss and
* preturn at vdd in power-down. from 0 V Newton took about 300 iterations to reach preturn there
.nodeset v(xchip.xcore.sump)=0 v(xchip.xcore.sumn)=0 v(outp)=0 v(outn)=0 v(xchip.xcore.preturn)={vdd}
