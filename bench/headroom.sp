headroom: every current-setting device against its saturation voltage
.include ../circuit/fbar_osc.spice
.include resonator.inc
.include drive.inc
.include code.inc
.param code=0

xdut vdd 0 en c6 c5 c4 c3 c2 c1 c0 irefp xg xd lo fbar_osc
xres xg xd ma mb 0 fbar_load
ven enr 0 dc {vdd}
ren enr en 200

.control
set num_threads=1
op
let worst = 1e3
* margin = |vds| - |vdss| of the psp model, in mV
foreach dev xbias.xmn1.nsg13_lv_nmos xbias.xmn1c.nsg13_lv_nmos xbias.xmn5.nsg13_lv_nmos xbias.xmtail.nsg13_lv_nmos xbuf.xms.nsg13_lv_nmos xbuf.xmr.nsg13_lv_nmos xbias.xmt.nsg13_lv_pmos xbias.xmcs.nsg13_lv_pmos xbias.xmp2.nsg13_lv_pmos
  set psp = n.xdut.{$dev}
  let vds = @{$psp}[vds]
  let vsat = @{$psp}[vdss]
  let ids = 1e6*@{$psp}[ids]
  let margin = 1000*(abs(vds) - abs(vsat))
  echo "$dev: vds $&vds V, vdsat $&vsat V, $&ids uA, margin $&margin mV"
  if margin < worst
    let worst = margin
  end
end
echo "margin_min_mv = $&worst"
.endc
.end
