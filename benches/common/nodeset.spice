* operating point hints at the typical common mode: ngspice drops into gmin stepping that fails on
* this filter when a .nodeset value is a brace expression, so the hints stay numbers
.nodeset v(xdut.xfilter.xq1.x1p)=0.4 v(xdut.xfilter.xq1.x1n)=0.4
.nodeset v(xdut.xfilter.xq1.v1p)=0.4 v(xdut.xfilter.xq1.v1n)=0.4
.nodeset v(xdut.xfilter.xq1.x2p)=0.4 v(xdut.xfilter.xq1.x2n)=0.4
.nodeset v(xdut.xfilter.xq2.x1p)=0.4 v(xdut.xfilter.xq2.x1n)=0.4
.nodeset v(xdut.xfilter.xq2.v1p)=0.4 v(xdut.xfilter.xq2.v1n)=0.4
.nodeset v(xdut.xfilter.xq2.x2p)=0.4 v(xdut.xfilter.xq2.x2n)=0.4
.nodeset v(xdut.xfilter.xq3.x1p)=0.4 v(xdut.xfilter.xq3.x1n)=0.4
.nodeset v(xdut.xfilter.xq3.v1p)=0.4 v(xdut.xfilter.xq3.v1n)=0.4
.nodeset v(xdut.xfilter.xq3.x2p)=0.4 v(xdut.xfilter.xq3.x2n)=0.4
.nodeset v(xdut.xfilter.m1p)=0.4 v(xdut.xfilter.m1n)=0.4
.nodeset v(xdut.xfilter.m2p)=0.4 v(xdut.xfilter.m2n)=0.4
.nodeset v(outp)=0.4 v(outn)=0.4 v(xdut.vcm)=0.4
