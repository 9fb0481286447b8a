* JOT MODEL
* Photo-generated electrons arrive as the voltage GEN (1 V each, cumulative). The bucket
* BK keeps what is not transferred yet, and JTX empties it completely with a 5 ns time
* constant. What left the bucket is pushed into FD through CINJ by an exact voltage, so
* the charge does not depend on the simulator's current tolerance.
* FD is a 2.6 fF node charged by a model electron of QE = 420 uV x 2.6 fF, so it moves
* 420 uV per electron as a 0.38 fF diffusion would, while the follower is wide enough
* (about 100 uS at tt) to return the column within a sample after the JTX kick. The row driver lifts the reset gate to 1.8 V for a
* hard reset of FD to VPIX, as the array's own drivers do.
.subckt jot VPIX VSS JRST JTX COL GEN
Brow RG VSS V = 0.9 * (1 + tanh((v(JRST) - 0.6) / 0.05))
Rrow RG RGD 2k
XMrst VPIX RGD FD VSS sg13_lv_nmos w=0.15u l=0.13u
XMsf VPIX FD COL VSS sg13_lv_nmos w=2u l=0.13u
Cfd FD VSS {cfd}
Ctx JTX FD {ctx}
Bgen VSS BK I = 1e-9 * ddt(v(GEN))
Cbk BK VSS 1n
Rbk BK VSS 1e12
Bdrain BK VSS I = 1e-9 / 5e-9 * v(BK) * (0.5 + 0.5 * tanh((v(JTX) - 0.6) / 0.03))
Binj INJ VSS V = -(v(GEN) - v(BK)) * {qe} / {cinj}
Cinj INJ FD {cinj}
Ccol COL VSS 0.5p
.ends
.param cfd=0.5f cinj=0.01f ctx=0.33f qe=1.09e-18
