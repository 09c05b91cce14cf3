* ============================================================================
* tick_drive.spice: repeating read cycles at the sequencer's ticks
* ============================================================================
* Control lines for decks that need many cycles, where the sequencer's clock
* would cost too much time. Each cycle lasts 88 ticks of 125 ns from t0 + 11k
* us: wake A at tick 0, reset read at 16 (ts_code 7), wake B at 44, signal
* read at 60, as the sequencer bench checks them. Each line is the sum of
* pulses in series, at vdd_lv through 100 Ohm with 2 ns edges.
.param tk = 125n
.param t0 = 0.5u
.param tb = {44*tk}
.param tper = {88*tk}
.param lv = {vdd_lv}

* asleep outside ticks 0 to 36 and 44 to 80
VPD0   pd_a     0      {lv}
VPD1   pd_b     pd_a   pulse(0 {-lv} {t0}       2n 2n {37*tk-2n} {tper})
VPD2   pd_src   pd_b   pulse(0 {-lv} {t0+tb} 2n 2n {37*tk-2n} {tper})
* reset closed outside the two reads
VIR0   irst_a   0      {lv}
VIR1   irst_b   irst_a pulse(0 {-lv} {t0+16*tk} 2n 2n {21*tk-2n} {tper})
VIR2   irst_src irst_b pulse(0 {-lv} {t0+tb+16*tk} 2n 2n {21*tk-2n} {tper})
* pixel reset in wake A, sink sampled in wake B
VRSTL  rst_src  0      pulse(0 {lv} {t0+4*tk}  2n 2n {8*tk-2n}  {tper})
VSMP1  smp_a    0      pulse(0 {lv} {t0+tb}    2n 2n {13*tk-2n} {tper})
* the first wake A samples too, with direct acquisition, as after reset
VSMP2  smp_src  smp_a  pwl(0 0 {t0} 0 {t0+2n} {lv} {t0+13*tk} {lv} {t0+13*tk+2n} 0)
VACQ   acq_src  0      pwl(0 0 {t0} 0 {t0+2n} {lv} {t0+13*tk} {lv} {t0+13*tk+2n} 0)
* SEL and EN: wake A, reset read, wake B, signal read
VSE1   sel_a    0      pulse(0 {lv} {t0+3*tk}  2n 2n {11*tk-2n} {tper})
VSE2   sel_b    sel_a  pulse(0 {lv} {t0+16*tk} 2n 2n {8*tk-2n}  {tper})
VSE3   sel_c    sel_b  pulse(0 {lv} {t0+tb+3*tk} 2n 2n {11*tk-2n} {tper})
VSE4   sel_src  sel_c  pulse(0 {lv} {t0+tb+16*tk} 2n 2n {8*tk-2n}  {tper})
* holds closed for the 12 ticks of settling after each read
VSHR   shr_src  0      pulse(0 {lv} {t0+24*tk} 2n 2n {12*tk-2n} {tper})
VSHS   shs_src  0      pulse(0 {lv} {t0+tb+24*tk} 2n 2n {12*tk-2n} {tper})

RTPD   pd_src   pd_lv   100
RTIRST irst_src irst_lv 100
RTSMP  smp_src  smp_lv  100
RTACQ  acq_src  acq_lv  100
RTRST  rst_src  rst_lv  100
RTSEL  sel_src  sel_lv  100
RTEN   sel_src  en_lv   100
RTSHR  shr_src  shr_lv  100
RTSHS  shs_src  shs_lv  100
