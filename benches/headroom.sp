Lilbeat output-stack headroom of each op-amp

.include $ROOT/src/lilbeat_core.sp
.include $ROOT/benches/fixture_ia.inc

* inputs at mid-supply, awake and released
* The devices are probed by name, which the extracted op-amp renumbers, so run this bench with
* --schematic.
VCM cm 0 {vdd/2}
VDP inps cm 0
VDN inns cm 0
VBEN bias_en 0 {dvdd}
VREL rel 0 {dvdd}

* start the level shifters powered down
* The operating-point transient starts from the nodesets. Y of each level shifter is low when
* its output is high, so these start both shifters off, as before a wake (design review R16).
.nodeset v(xcore.xlsb.y)={vdd} v(xcore.xlsr.y)={vdd} v(xcore.xlsb.x)=0 v(xcore.xlsr.x)=0
.nodeset v(xcore.enh)=0 v(xcore.enhb)={vdd} v(xcore.relh)=0 v(xcore.relhb)={vdd}

.control
set num_threads=1

* settle awake through a transient
* Newton and gmin stepping fail on the awake amplifier, so the operating point comes from a
* 200 us transient in steps of at most 0.1 us.
optran 0 0 0 0.1u 200u 0
op
let worst = 10

* margins of the PMOS stacks above GP and the mirror input
foreach amp xa1 xa2 xa3
  foreach dev xmab1 xmac1 xmab2 xmac2
    set where = "n.xcore.{$amp}.{$dev}.nsg13_hv_pmos"
    let margin = @{$where}[vds] - @{$where}[vdss]
    echo "vds_margin_{$amp}_{$dev}_v = $&margin"
    if margin < worst
      let worst = margin
    end
  end
end

* margins of the summing mirror and its cascodes
foreach amp xa1 xa2 xa3
  foreach dev xmm1 xmmc1 xmm2 xmmc2
    set where = "n.xcore.{$amp}.{$dev}.nsg13_hv_nmos"
    let margin = @{$where}[vds] - @{$where}[vdss]
    echo "vds_margin_{$amp}_{$dev}_v = $&margin"
    if margin < worst
      let worst = margin
    end
  end
end
echo "vds_margin_min_v = $&worst"

* gate drive and quiescent current of the output devices
foreach amp xa1 xa2 xa3
  let vsg = @n.xcore.{$amp}.xmpo.nsg13_hv_pmos[vgs]
  let gm_us = 1e6 * @n.xcore.{$amp}.xmpo.nsg13_hv_pmos[gm]
  let vgs = @n.xcore.{$amp}.xmno.nsg13_hv_nmos[vgs]
  let iq_ua = 1e6 * min(abs(@n.xcore.{$amp}.xmpo.nsg13_hv_pmos[ids]), abs(@n.xcore.{$amp}.xmno.nsg13_hv_nmos[ids]))
  echo "{$amp}_output_pmos_vsg_v = $&vsg"
  echo "{$amp}_output_pmos_gm_us = $&gm_us"
  echo "{$amp}_output_nmos_vgs_v = $&vgs"
  echo "{$amp}_output_quiescent_ua = $&iq_ua"
end
.endc
.end
