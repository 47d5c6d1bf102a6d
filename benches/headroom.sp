Cretau OTA headroom: least vds - vdsat over the OTA devices in the filter, input at its common mode
.include $ROOT/benches/common/levels.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/common/cretau_ports.spice
.include $ROOT/benches/common/nominal.spice
.param band=0
.include $ROOT/benches/common/nominal_select.spice
.include $ROOT/benches/common/codeset.spice
.include $ROOT/benches/common/nodeset.spice

vsup vdd 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 1k
iref vdd ibias {ibias}
vcal_en cal_en 0 0
vcal_rst cal_rst 0 0
vip ip 0 {2*vref/3}
vin in 0 {2*vref/3}
rip ip inp 100
rin in inn 100
cop outp 0 2p
con outn 0 2p

.control
set num_threads=1
op

* PSP's vsat is vds - vdss, sign-normalized for PMOS. The devices are read by their schematic
* names; a name that sign-off renumbered has no vector, which voids the run rather than skipping it.
* Diode-connected devices are left out, they cannot leave saturation.
let least = 1
set worst = none
foreach ota xq1.xa1 xq1.xa2 xq2.xa1 xq2.xa2 xq3.xa1 xq3.xa2
  foreach dev xmt xm1 xm2 xm1c xm2c xmi1 xmi2 xm7 xm8 xmct xmc1 xmc2 xmpc xmpa
    let margin = @n.xdut.xfilter.{$ota}.{$dev}.nsg13_lv_pmos[vsat]
    if margin lt least
      let least = margin
      set worst = "{$ota}.{$dev}"
    end
  end
  foreach dev xm3 xm4 xm3c xm4c xm5 xm6 xmc3 xmna2 xmna2c
    let margin = @n.xdut.xfilter.{$ota}.{$dev}.nsg13_lv_nmos[vsat]
    if margin lt least
      let least = margin
      set worst = "{$ota}.{$dev}"
    end
  end
end
let margin_mv = 1000*least
echo "least margin at $worst"
echo "margin_mv = $&margin_mv"
.endc
.end
