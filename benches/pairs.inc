* ---------------------------------------------------------------------------
* pairs.inc  complementary junction pair for the benches
* ---------------------------------------------------------------------------

.model mtj_bench mtj

* A stored 1 puts the BLP junction (top_p) antiparallel. tox is common to
* the pair; dtmr lowers the antiparallel junction's TMR and raises the
* parallel one's, the worse direction.
.subckt mtj_pair top_p top_n sl bit=0 tmr=1.0 dtox=0 dtmr=0
Np top_p sl mtj_bench state={bit}   tmr0={tmr} dtox={dtox} dtmr={dtmr*(1-2*bit)}
Nn top_n sl mtj_bench state={1-bit} tmr0={tmr} dtox={dtox} dtmr={dtmr*(2*bit-1)}
.ends mtj_pair
