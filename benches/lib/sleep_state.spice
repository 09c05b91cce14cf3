* ============================================================================
* sleep_state.spice: initial conditions of the sleeping channel
* ============================================================================
* Asleep, the channel keeps its bias lines, sampled gate and holds on their
* capacitors and leaves its branches open, so those nodes have no DC path and
* ngspice cannot find an operating point. These conditions give the values
* that an earlier cycle leaves; every node is driven again in wake A. The row's
* other detector nodes start at their reset level.
.ic v(outr)=0.6 v(outs)=0.6 v(col)=0.6 v(out)=0.6 v(pix)=1.5 v(pix_row)=1.47
+ v(xcol.vbnc)=0.97 v(xcol.vbp)={vdd-0.9} v(xcol.vbpc)={vdd-1.17}
+ v(xcol.xbias.s1)=0 v(xcol.xbias.s2)=0 v(xcol.xbias.s3)={vdd}
+ v(xcol.xhold.gin)=0.6 v(xcol.xhold.gfb)=0.6 v(xcol.xhold.buf)=0.6 v(xcol.xhold.plate)=0.6 v(xcol.xhold.vddh)=0.76
+ v(xcol.xhold.vssh)=0 v(xcol.xhold.ptail)=0.06 v(xcol.xhold.fba)=0 v(xcol.xhold.fbb)=0
+ v(xcol.xhold.fta)=0.34 v(xcol.xhold.ftb)=0.34 v(xcol.xhold.mirh)=0 v(xcol.xhold.vbpch)=0 v(xcol.xhold.vbnch)=0
+ v(xcol.xint.upn)={vdd-0.3} v(xcol.xint.upp)={vdd-0.3} v(xcol.xint.vddi)={vdd}
+ v(xcol.xsink.mg)=0.76 v(xcol.xsink.atail)={vdd-1.3} v(xcol.xsink.gate)=0.76 v(xcol.xsink.sh)=0.76
+ v(xcol.xsink.rmid)=0.63 v(xcol.xsink.vcas)=0.99
