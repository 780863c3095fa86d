* ----------------------------------------------------------------------
* lines.inc    Floating bitline pair and SAE drive
* ----------------------------------------------------------------------

* Three read cycles of tcyc.  SAE stays low for tpre, rises over tedge
* and starts to fall tsae after it started to rise.  The low line of each
* cycle is pulled dvin below VDD between tdev0 and tdev1.  The line
* switches open at trel and close again at the start of the next cycle,
* so the lines float while the amplifier fires.
.include ../spec/sense_amp.spec

vbl_src bl_src 0 pwl(0 {vdd} {tdev0} {vdd} {tdev1} {vdd-dvin} {tcyc} {vdd-dvin}
+ {tcyc+1p} {vdd} {2*tcyc+tdev0} {vdd} {2*tcyc+tdev1} {vdd-dvin})
vblb_src blb_src 0 pwl(0 {vdd} {tcyc+tdev0} {vdd} {tcyc+tdev1} {vdd-dvin}
+ {2*tcyc} {vdd-dvin} {2*tcyc+1p} {vdd})

vhold hold 0 pwl(0 1 {trel} 1 {trel+10p} 0
+ {tcyc} 0 {tcyc+10p} 1 {tcyc+trel} 1 {tcyc+trel+10p} 0
+ {2*tcyc} 0 {2*tcyc+10p} 1 {2*tcyc+trel} 1 {2*tcyc+trel+10p} 0)
sbl  bl_src  bl  hold 0 swline
sblb blb_src blb hold 0 swline
.model swline sw vt=0.5 vh=0.1 ron=10 roff=1e13
cbl  bl  0 {cbl}
cblb blb 0 {cbl}

vsae sae 0 pwl(0 0 {tpre} 0 {tpre+tedge} {vdd} {tpre+tsae} {vdd} {tpre+tsae+tedge} 0
+ {tcyc+tpre} 0 {tcyc+tpre+tedge} {vdd} {tcyc+tpre+tsae} {vdd} {tcyc+tpre+tsae+tedge} 0
+ {2*tcyc+tpre} 0 {2*tcyc+tpre+tedge} {vdd} {2*tcyc+tpre+tsae} {vdd} {2*tcyc+tpre+tsae+tedge} 0)

* Cycle timing read back by the control blocks, one volt a second
vtcyc t_cyc 0 {tcyc}
vtpre t_pre 0 {tpre}
vtsae t_sae 0 {tsae}

xdut bl blb sae dout doutb vamp 0 sa_latch
vamp vamp 0 {vdd}
cdout  dout  0 {cload}
cdoutb doutb 0 {cload}
