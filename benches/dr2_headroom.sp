* Jamgm dr2: VDS - Vdsat of every transconductor and CMFB device, source CM at vcm and vcm +- 50 mV
.include $ROOT/spice/jamgm_afe.spice
.include $ROOT/benches/harness_static.inc

Vsp sp cmsrc 0
Vsn sn cmsrc 0
Xdut avdd 0 en precharge hold inp inn vcm outp outn jamgm_afe

.control
* PSP reports vds and vdss of both device types as magnitudes
foreach offset -50 0 50
  if $offset < 0
    set label = cm_low
  else
    set label = cm_mid
  end
  if $offset > 0
    set label = cm_high
  end
  alterparam cmoff = {$offset}e-3
  reset
  op
  let worst = 10
  foreach cell xgm1 xgm2 xgm3 xgm4
    foreach device xm1 xm2 xm3 xm4 xmta xmtb xmna xmnb xmna1 xmnb1
      let margin = @n.xdut.xcore.{$cell}.{$device}.nsg13_lv_nmos[vds] - @n.xdut.xcore.{$cell}.{$device}.nsg13_lv_nmos[vdss]
      echo "margin $offset {$cell}.{$device} $&margin"
      let worst = min(worst, margin)
    end
    foreach device xmpa xmpb xmpa1 xmpb1 xmpa2 xmpb2
      let margin = @n.xdut.xcore.{$cell}.{$device}.nsg13_lv_pmos[vds] - @n.xdut.xcore.{$cell}.{$device}.nsg13_lv_pmos[vdss]
      echo "margin $offset {$cell}.{$device} $&margin"
      let worst = min(worst, margin)
    end
  end
  foreach cell xcmfb1 xcmfb2
    foreach device xme1 xme2 xmet xmnd xmcp xmcn
      let margin = @n.xdut.xcore.{$cell}.{$device}.nsg13_lv_nmos[vds] - @n.xdut.xcore.{$cell}.{$device}.nsg13_lv_nmos[vdss]
      echo "margin $offset {$cell}.{$device} $&margin"
      let worst = min(worst, margin)
    end
    foreach device xmpd1 xmpd2 xmpm xmsp xmsn
      let margin = @n.xdut.xcore.{$cell}.{$device}.nsg13_lv_pmos[vds] - @n.xdut.xcore.{$cell}.{$device}.nsg13_lv_pmos[vdss]
      echo "margin $offset {$cell}.{$device} $&margin"
      let worst = min(worst, margin)
    end
  end
  let worst_mv = 1000 * worst
  echo "worst_margin_mv_{$label} = $&worst_mv"
end
.endc
.end
