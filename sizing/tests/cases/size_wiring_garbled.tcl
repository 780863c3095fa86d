# ----------------------------------------------------------------------
# size_wiring_garbled.tcl    Wiring snapshot cut off in a brace
# ----------------------------------------------------------------------

set ::wiring::drawn {w_input 2 l_input 0.5 w_latch_n 1.1 l_latch_n 0.35 w_latch_p 0.42 l_latch_p 0.3 w_precharge 0.42 l_precharge 0.15 w_pass 1 l_pass 0.15 w_out_n 0.42 w_out_p 0.84 l_out 0.15 w_tail 0.42 l_tail 0.15}
set ::wiring::height 26.825

dict set ::wiring::nets q     {cap_ff 5.8672
dict set ::wiring::nets qb    {cap_ff 5.8688}
dict set ::wiring::nets x1    {cap_ff 3.6236}
dict set ::wiring::nets x2    {cap_ff 3.5915}
dict set ::wiring::nets g1    {cap_ff 3.8429}
dict set ::wiring::nets g2    {cap_ff 3.8128}
dict set ::wiring::nets tail  {cap_ff 2.6404}
dict set ::wiring::nets dout  {cap_ff 1.8655}
dict set ::wiring::nets doutb {cap_ff 1.8651}

dict set ::wiring::couplings {q qb} 1.8849
dict set ::wiring::couplings {x1 x2} 1.3747
