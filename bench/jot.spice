* JOT MODEL
* Photo-generated electrons arrive as the voltage GEN (1 V each, cumulative). TR holds the
* count already transferred. It follows GEN with a 5 ns time constant while JTX is high and
* is held exactly otherwise, so charge reaches FD only during JTX. What TR gained is pushed
* into FD through CINJ by an exact voltage, so the charge does not depend on the
* simulator's current tolerance.
* FD is a 2.6 fF node charged by a model electron of QE = 420 uV x 2.6 fF, so it moves
* 420 uV per electron as a 0.38 fF diffusion would, while the follower is wide enough
* (about 100 uS at tt) to return the column within a sample after the JTX kick.
* The reset device is thick oxide, as in a pixel, and the row driver lifts its gate to
* 2.5 V for a hard reset of FD to VPIX.
.subckt jot VPIX VSS JRST JTX COL GEN
Brow RG VSS V = 1.25 * (1 + tanh((v(JRST) - 0.6) / 0.05))
Rrow RG RGD 2k
XMrst VPIX RGD FD VSS sg13_hv_nmos w=0.3u l=0.45u
XMsf VPIX FD COL VSS sg13_lv_nmos w=2u l=0.13u
Cfd FD VSS {cfd}
Ctx JTX FD {ctx}
Btr VSS TR I = 1e-9 / 5e-9 * (v(GEN) - v(TR)) * (0.5 + 0.5 * tanh((v(JTX) - 0.6) / 0.03))
Ctr TR VSS 1n
Binj INJ VSS V = -v(TR) * {qe} / {cinj}
Cinj INJ FD {cinj}
Ccol COL VSS 0.5p
.ends
.param cfd=0.51f cinj=0.01f ctx=0.33f qe=1.09e-18
