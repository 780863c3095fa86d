* ----------------------------------------------------------------------
* lines.inc    Floating 100 fF bitline pair and SAE drive
* ----------------------------------------------------------------------

* Three read cycles of tcyc.  SAE stays low for tpre, rises over tedge
* (50 ps from 10% to 90%) and starts to fall 1 ns after it started to rise.
* The low line of each cycle is pulled dvin below VDD from 0.8 ns to 1.2 ns
* into the cycle.  The line switches open 100 ps before SAE starts to rise
* and close again at the start of the next cycle, so the lines float while
* the amplifier fires.
.param tcyc=2.6n tpre=1.5n tedge=62.5p tsae=1n
.param tdev0=0.8n tdev1=1.2n trel=1.4n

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
cbl  bl  0 100f
cblb blb 0 100f

vsae sae 0 pwl(0 0 {tpre} 0 {tpre+tedge} {vdd} {tpre+tsae} {vdd} {tpre+tsae+tedge} 0
+ {tcyc+tpre} 0 {tcyc+tpre+tedge} {vdd} {tcyc+tpre+tsae} {vdd} {tcyc+tpre+tsae+tedge} 0
+ {2*tcyc+tpre} 0 {2*tcyc+tpre+tedge} {vdd} {2*tcyc+tpre+tsae} {vdd} {2*tcyc+tpre+tsae+tedge} 0)
