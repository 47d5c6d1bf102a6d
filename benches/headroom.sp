Cretau OTA headroom: least vds - vdsat over the OTA devices in the filter, input at its common mode
.include $ROOT/benches/common/filter.spice
.include $ROOT/benches/common/nodeset.spice

vsup vdd 0 {vdd}
vip ip 0 {vicm}
vin in 0 {vicm}

.control
set num_threads=1
op

* PSP's vsat is vds - vdss, sign-normalized for PMOS. Devices are read by their schematic names.
* A name with no vector leaves the sentinel in place: the run then prints no margin_mv, so the row
* fails instead of judging fewer devices. Diode-connected devices are left out.
let least = 1
set worst = none
let missing = 0
foreach ota xq1.xa1 xq1.xa2 xq2.xa1 xq2.xa2 xq3.xa1 xq3.xa2
  foreach dev xmt xm1 xm2 xm1c xm2c xmi1 xmi2 xm7 xm8 xmct xmc1 xmc2 xmpc xmpa
    let margin = 1e9
    let margin = @n.xdut.xfilter.{$ota}.{$dev}.nsg13_lv_pmos[vsat]
    if margin gt 1e8
      echo "missing device {$ota}.{$dev}"
      let missing = missing + 1
    else
      echo "margin {$ota}.{$dev} $&margin"
      if margin lt least
        let least = margin
        set worst = "{$ota}.{$dev}"
      end
    end
  end
  foreach dev xm3 xm4 xm3c xm4c xm5 xm6 xmc3 xmna2 xmna2c xms
    let margin = 1e9
    let margin = @n.xdut.xfilter.{$ota}.{$dev}.nsg13_lv_nmos[vsat]
    if margin gt 1e8
      echo "missing device {$ota}.{$dev}"
      let missing = missing + 1
    else
      echo "margin {$ota}.{$dev} $&margin"
      if margin lt least
        let least = margin
        set worst = "{$ota}.{$dev}"
      end
    end
  end
end
if missing gt 0
  echo "headroom void: $&missing devices not found"
else
  let margin_mv = 1000*least
  echo "least margin at $worst"
  echo "margin_mv = $&margin_mv"
end
.endc
.end
