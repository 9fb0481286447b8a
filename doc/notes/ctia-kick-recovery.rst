Settling of the CTIA after the JTX kick
=======================================

This is not resolved. In a transient of one slot at 1 MS/s, FD rises 0.155 V while JTX is
high (cycles 9 and 10) and takes 10 electrons. The table gives the error of VS - VR at the
end of SS against the same slot without the kick.

==========================================  =========  =========  ========
Load of the CTIA                            tt         ss         ff
==========================================  =========  =========  ========
jot source follower, 1 pF column, CDS       -0.70 mV   -18.9 mV   +0.14 mV
jot source follower, 1 pF column, 3.2 pF    -0.26 mV   -2.9 mV    +0.12 mV
stiff column, CDS                           +0.01 mV   -0.58 mV   +0.08 mV
==========================================  =========  =========  ========

The CTIA alone recovers. Two things outside it set the residual:

- The column returns slowly after JTX falls. The sink gives 3.5 uA at ss, and the jot's
  minimum-size source follower has about 30 uS there, so the column and Cin settle with
  about 50 ns.
- The CDS sample path of about 7.7 kOhm at ss adds 23 ns to the time constant of CS.

With a stiff column and a plain 3.2 pF load the CTIA settles with 31, 38 and 25 ns.
