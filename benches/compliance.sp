DABIM output compliance, all sources on IOUTP
.include cells/unit_cell.spice

.include benches/all_op.spice

* IOUTP forced to each end of the output range; IOUTN on its TIA model
VOUTP ioutp 0 0.6
CTIAN ioutn 0 5p
RTIAN ioutn tian 1k
VTIAN tian 0 0.7

* the range as a node, for the control block
VFS fs 0 {full_scale_ua}

* Replica cells of sources 5 to 12 with the drain held at the source's COM line. The
* array's devices are renumbered by extraction, so their margins are read here.
EREPLICA5 replica5 0 xdut.xarray.com5 0 1
XREPLICA5 replica5 xdut.vg xdut.vc 0 unit_cell
EREPLICA6 replica6 0 xdut.xarray.com6 0 1
XREPLICA6 replica6 xdut.vg xdut.vc 0 unit_cell
EREPLICA7 replica7 0 xdut.xarray.com7 0 1
XREPLICA7 replica7 xdut.vg xdut.vc 0 unit_cell
EREPLICA8 replica8 0 xdut.xarray.com8 0 1
XREPLICA8 replica8 xdut.vg xdut.vc 0 unit_cell
EREPLICA9 replica9 0 xdut.xarray.com9 0 1
XREPLICA9 replica9 xdut.vg xdut.vc 0 unit_cell
EREPLICA10 replica10 0 xdut.xarray.com10 0 1
XREPLICA10 replica10 xdut.vg xdut.vc 0 unit_cell
EREPLICA11 replica11 0 xdut.xarray.com11 0 1
XREPLICA11 replica11 xdut.vg xdut.vc 0 unit_cell
EREPLICA12 replica12 0 xdut.xarray.com12 0 1
XREPLICA12 replica12 xdut.vg xdut.vc 0 unit_cell

.control
set num_threads=1

* Headroom with the output at 0.6 V
op
let iso_drop = (v(ioutp) - v(xdut.op))*1e3
let com_lowest = v(xdut.xarray.com0)
foreach j 1 2 3 4 5 6 7 8 9 10 11 12
  if v(xdut.xarray.com$j) lt com_lowest
    let com_lowest = v(xdut.xarray.com$j)
  end
end

* Margins of a cell of each of sources 5 to 12, from its replica
let margin_cascode = (@n.xreplica12.xm2.nsg13_lv_nmos[vds] - @n.xreplica12.xm2.nsg13_lv_nmos[vdss])*1e3
let margin_source = (@n.xreplica12.xm1.nsg13_lv_nmos[vds] - @n.xreplica12.xm1.nsg13_lv_nmos[vdss])*1e3
let margin_cascode_least = margin_cascode
let margin = (@n.xreplica5.xm2.nsg13_lv_nmos[vds] - @n.xreplica5.xm2.nsg13_lv_nmos[vdss])*1e3
if margin lt margin_cascode_least
  let margin_cascode_least = margin
end
let margin = (@n.xreplica6.xm2.nsg13_lv_nmos[vds] - @n.xreplica6.xm2.nsg13_lv_nmos[vdss])*1e3
if margin lt margin_cascode_least
  let margin_cascode_least = margin
end
let margin = (@n.xreplica7.xm2.nsg13_lv_nmos[vds] - @n.xreplica7.xm2.nsg13_lv_nmos[vdss])*1e3
if margin lt margin_cascode_least
  let margin_cascode_least = margin
end
let margin = (@n.xreplica8.xm2.nsg13_lv_nmos[vds] - @n.xreplica8.xm2.nsg13_lv_nmos[vdss])*1e3
if margin lt margin_cascode_least
  let margin_cascode_least = margin
end
let margin = (@n.xreplica9.xm2.nsg13_lv_nmos[vds] - @n.xreplica9.xm2.nsg13_lv_nmos[vdss])*1e3
if margin lt margin_cascode_least
  let margin_cascode_least = margin
end
let margin = (@n.xreplica10.xm2.nsg13_lv_nmos[vds] - @n.xreplica10.xm2.nsg13_lv_nmos[vdss])*1e3
if margin lt margin_cascode_least
  let margin_cascode_least = margin
end
let margin = (@n.xreplica11.xm2.nsg13_lv_nmos[vds] - @n.xreplica11.xm2.nsg13_lv_nmos[vdss])*1e3
if margin lt margin_cascode_least
  let margin_cascode_least = margin
end
echo "iso_drop_mv = $&iso_drop"
echo "com_lowest_v = $&com_lowest"
echo "margin_cascode_mv = $&margin_cascode"
echo "margin_source_mv = $&margin_source"
echo "margin_cascode_least_mv = $&margin_cascode_least"

* Full scale at both ends of the output range
dc voutp 0.6 0.8 0.2
let i_low = -i(voutp)[0]
let i_high = -i(voutp)[1]
let lsb = i_low / 255
let change = abs(i_high - i_low) / lsb
let fs_error = 100 * abs(i_low / (v(fs)[0] * 1e-6) - 1)
let fs_ua = i_low * 1e6
echo "fs_change_lsb = $&change"
echo "fs_current_ua = $&fs_ua"
echo "fs_error_pct = $&fs_error"

* Full scale against output voltage, for the datasheet
dc voutp 0.2 1.0 0.02
let fs_curve = -i(voutp) * 1e6
wrdata fs_curve.txt fs_curve
.endc
.end
