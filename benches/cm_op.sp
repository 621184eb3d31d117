* Jamgm cm_op: vcm, node and output CM, CM correction range, headroom and supply current of the CM path
.include $ROOT/spice/jamgm_afe.spice
.include $ROOT/benches/harness_static.inc

Vsp sp cmsrc 0
Vsn sn cmsrc 0
Xdut avdd 0 en precharge hold inp inn vcm outp outn jamgm_afe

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
let node_error = max(abs(node1_mv), abs(node2_mv))
echo "node_cm_error_mv = $&node_error"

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

* CM correction range of each node side
* MCP and MCN can only sink against the fixed MSP and MSN, so the loop opens when either is cut off
* (overdrive and current near zero) or leaves saturation (VDS - Vdsat near zero), or when y leaves the
* OTA's swing. MSP's current less MCP's is what the rest of that side sinks, nearly all of it the cells.
let least_ua = 1e3
let least_overdrive = 10
let least_saturation = 10
let least_swing = 10
foreach pair 1 2
  foreach side p n
    let sink = @n.xdut.xcore.xcmfb{$pair}.xmc{$side}.nsg13_lv_nmos[ids]
    let source = @n.xdut.xcore.xcmfb{$pair}.xms{$side}.nsg13_lv_pmos[ids]
    let overdrive = @n.xdut.xcore.xcmfb{$pair}.xmc{$side}.nsg13_lv_nmos[vgt]
    let saturation = @n.xdut.xcore.xcmfb{$pair}.xmc{$side}.nsg13_lv_nmos[vds] - @n.xdut.xcore.xcmfb{$pair}.xmc{$side}.nsg13_lv_nmos[vdss]
    let sink_ua = 1e6 * sink
    let cells_ua = 1e6 * (source - sink)
    let overdrive_mv = 1000 * overdrive
    let saturation_mv = 1000 * saturation
    echo "cmfb{$pair}_mc{$side}_ua = $&sink_ua"
    echo "cmfb{$pair}_mc{$side}_overdrive_mv = $&overdrive_mv"
    echo "cmfb{$pair}_mc{$side}_saturation_mv = $&saturation_mv"
    echo "cmfb{$pair}_cells_sink_{$side}_ua = $&cells_ua"
    let least_ua = min(least_ua, sink_ua)
    let least_overdrive = min(least_overdrive, overdrive)
    let least_saturation = min(least_saturation, saturation)
  end
  let y_v = v(xdut.xcore.xcmfb{$pair}.y)
  let y_top = @n.xdut.xcore.xcmfb{$pair}.xmpm.nsg13_lv_pmos[vds] - @n.xdut.xcore.xcmfb{$pair}.xmpm.nsg13_lv_pmos[vdss]
  let y_bottom = @n.xdut.xcore.xcmfb{$pair}.xmno.nsg13_lv_nmos[vds] - @n.xdut.xcore.xcmfb{$pair}.xmno.nsg13_lv_nmos[vdss]
  echo "cmfb{$pair}_y_v = $&y_v"
  let least_swing = min(least_swing, min(y_top, y_bottom))
end
let least_overdrive_mv = 1000 * least_overdrive
let least_saturation_mv = 1000 * least_saturation
let least_swing_mv = 1000 * least_swing
echo "correction_least_ua = $&least_ua"
echo "correction_least_overdrive_mv = $&least_overdrive_mv"
echo "correction_least_saturation_mv = $&least_saturation_mv"
echo "y_least_swing_mv = $&least_swing_mv"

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
