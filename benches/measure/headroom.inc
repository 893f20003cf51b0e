* Least saturation margin, |vds| - |vdss|, over the listed devices at the listed times.
* Needs shell lists nmos_devices and pmos_devices (instance paths), sample_times,
* and the vds and vdss of each device saved in the transient.
.control
set headroom_ok = 1
let worst = 1e3
set worst_device = "none"
foreach dev $nmos_devices
  let margin = abs(@n.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.{$dev}.nsg13_lv_nmos[vdss])
  foreach ts $sample_times
    let m_value = -1e3
    meas tran m_value find margin at=$ts
    if m_value lt -900
      set headroom_ok = 0
    end
    if m_value lt worst
      let worst = m_value
      set worst_device = "$dev at $ts s"
    end
  end
end
foreach dev $pmos_devices
  let margin = abs(@n.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.{$dev}.nsg13_lv_pmos[vdss])
  foreach ts $sample_times
    let m_value = -1e3
    meas tran m_value find margin at=$ts
    if m_value lt -900
      set headroom_ok = 0
    end
    if m_value lt worst
      let worst = m_value
      set worst_device = "$dev at $ts s"
    end
  end
end
let margin_mv = worst*1e3
echo "headroom: least margin at $worst_device"
if $headroom_ok eq 1
  echo "margin_mv = $&margin_mv"
else
  echo "headroom: a margin could not be read"
end
.endc
