* Jamgm cm_op: vcm, node and output CM, headroom and supply current of the CM path
.include $ROOT/spice/jamgm_afe.spice
.include $ROOT/benches/harness_static.inc

Vsp sp cmsrc 0
Vsn sn cmsrc 0
Xdut avdd 0 en hold inp inn vcm outp outn jamgm_afe

.control
op

* CM placement
let node1_mv = 1000 * ((v(xdut.n1p) + v(xdut.n1n)) / 2 - v(vcm))
let node2_mv = 1000 * ((v(xdut.n2p) + v(xdut.n2n)) / 2 - v(vcm))
let output_cm = (v(outp) + v(outn)) / 2
echo "vcm_v = $&v(vcm)"
echo "node1_minus_vcm_mv = $&node1_mv"
echo "node2_minus_vcm_mv = $&node2_mv"
echo "output_cm_v = $&output_cm"

* VDS - Vdsat of every saturated device, magnitudes as PSP reports them
let worst = 10
foreach device xcmfb1.xme1 xcmfb1.xme2 xcmfb1.xmet xcmfb1.xmnd xcmfb1.xmno xcmfb1.xmcp xcmfb1.xmcn xcmfb2.xme1 xcmfb2.xme2 xcmfb2.xmet xcmfb2.xmnd xcmfb2.xmno xcmfb2.xmcp xcmfb2.xmcn xref.xmnb xref.xmnp xref.xmtr xref.xmir xbuf.xmfp xbuf.xmfn xbuf.xmsp xbuf.xmsn
  let margin = @n.xdut.xcore.{$device}.nsg13_lv_nmos[vds] - @n.xdut.xcore.{$device}.nsg13_lv_nmos[vdss]
  echo "margin {$device} $&margin"
  let worst = min(worst, margin)
end
foreach device xcmfb1.xmpd1 xcmfb1.xmpd2 xcmfb1.xmpm xcmfb1.xmpm2 xcmfb1.xmsp xcmfb1.xmsn xcmfb2.xmpd1 xcmfb2.xmpd2 xcmfb2.xmpm xcmfb2.xmpm2 xcmfb2.xmsp xcmfb2.xmsn xref.xmpp xref.xmpr1 xref.xmpr2
  let margin = @n.xdut.xcore.{$device}.nsg13_lv_pmos[vds] - @n.xdut.xcore.{$device}.nsg13_lv_pmos[vdss]
  echo "margin {$device} $&margin"
  let worst = min(worst, margin)
end
let worst_mv = 1000 * worst
echo "worst_margin_mv = $&worst_mv"

* avdd current of each block, from the devices that hang on avdd
let cmfb_ua = 0
foreach cell xcmfb1 xcmfb2
  foreach device xmpd1 xmpd2 xmpm xmpm2 xmsp xmsn
    let cmfb_ua = cmfb_ua + 1e6 * @n.xdut.xcore.{$cell}.{$device}.nsg13_lv_pmos[ids]
  end
end
let ref_ua = 1e6 * (@n.xdut.xcore.xref.xmpp.nsg13_lv_pmos[ids] + @n.xdut.xcore.xref.xmpr1.nsg13_lv_pmos[ids] + @n.xdut.xcore.xref.xmpr2.nsg13_lv_pmos[ids])
let buf_ua = 1e6 * (@n.xdut.xcore.xbuf.xmfp.nsg13_lv_nmos[ids] + @n.xdut.xcore.xbuf.xmfn.nsg13_lv_nmos[ids])
let total_ua = -1e6 * i(Vavdd)
echo "cmfb_pair_ua = $&cmfb_ua"
echo "ref_ua = $&ref_ua"
echo "buf_ua = $&buf_ua"
echo "avdd_total_ua = $&total_ua"
.endc
.end
