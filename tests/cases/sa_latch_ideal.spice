* ----------------------------------------------------------------------
* sa_latch_ideal.spice    Ideal comparator with a 12 mV offset
* ----------------------------------------------------------------------
* Not an amplifier.  Each output follows SAE, and the input differential
* picks which one, with no gain limit and no dead band, so every read of
* the offset bench is decided.  dout goes high when v(bl) - v(blb) is
* above 12 mV.  The lines see nothing.
.subckt sa_latch bl blb sae dout doutb vdd vss
bout  dout  vss v = v(sae, vss) * (v(bl, blb) > 12m ? 1 : 0)
boutb doutb vss v = v(sae, vss) * (v(bl, blb) > 12m ? 0 : 1)
.ends
