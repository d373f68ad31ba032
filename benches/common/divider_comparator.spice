* divider's supply and the comparator on FB, biased as in regulation

VSUP sup 0 {vdd}
RSUP sup vdd 1
VREF vref_src 0 {vref}
RREF vref_src vref 1k
VBIAS bias 0 {vdd}
XBBIAS bias 0 0 vdd vdd bias_on sky130_fd_sc_hd__buf_2
XCMP fb vref bias_on pump above vdd 0 comparator
CPUMP pump 0 10f

* FB wire, the core netlist's estimate
CFB fb 0 20f

* start the resistor chain at 0 V, its behavioural bodies find no operating point of their own
.ic v(vout)=0 v(fb)=0 v(xdiv.tap6)=0
+ v(xdiv.up1)=0 v(xdiv.up2)=0 v(xdiv.up3)=0 v(xdiv.up4)=0 v(xdiv.up5)=0 v(xdiv.up6)=0
+ v(xdiv.up7)=0 v(xdiv.up8)=0 v(xdiv.up9)=0 v(xdiv.up10)=0 v(xdiv.up11)=0 v(xdiv.up12)=0
+ v(xdiv.up13)=0 v(xdiv.up14)=0 v(xdiv.up15)=0 v(xdiv.up16)=0 v(xdiv.up17)=0 v(xdiv.up18)=0
+ v(xdiv.lo1)=0 v(xdiv.lo2)=0 v(xdiv.lo3)=0 v(xdiv.lo4)=0 v(xdiv.lo5)=0
