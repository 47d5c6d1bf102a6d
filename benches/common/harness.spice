* filter harness: reference and bias, front end idle, mixer source resistance, output loads
.param vicm = {2*vref/3}
vref_src vref_src 0 {vref}
rref vref_src vref 1k
iref vdd ibias {ibias}
vcal_en cal_en 0 0
vcal_rst cal_rst 0 0
rip ip inp 100
rin in inn 100
cop outp 0 2p
con outn 0 2p
