stability_preamp: preamplifier loop with its feedback network, mixer and filter loads

.include stability_preamp_loop.spice
vpd pd 0 0

* The operating point fails at ss_cold from the default start, so its search starts
* from the state that stability_preamp_held leaves.
.include preamp_held.nodeset

.control

* voltage injection, then current injection
alter vprobe ac = 1
ac dec 20 1 1g
set run1 = $curplot
let vx = v(p)
let ix = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 1g

* loop gain, phase 0 at DC for negative feedback
let t = -1 / (1 - 1 / (2 * ({$run1}.ix * v(p) - {$run1}.vx * i(vprobe)) + {$run1}.vx + i(vprobe)))
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac preamp_ugf_hz when tdb=0 fall=last
meas ac preamp_phase find tph when tdb=0 fall=last
meas ac preamp_loop_gain_db max tdb from=100 to=1e5
let preamp_pm_deg = 180 + preamp_phase
print preamp_pm_deg
let preamp_tau_us = 1e6 / (2 * pi * preamp_ugf_hz)
print preamp_tau_us

* smallest VDS margin of the OTA at the held operating point
* The margin is taken against the model's own saturation voltage, because the fold
* sources run in moderate inversion, where a fixed 100 mV would overstate it.
op
let margin = 1
set worst = none
foreach device mi1 mi2 mt mn1 mn2
  let vsat = @n.xpre.x{$device}.nsg13_lv_nmos[vds] - @n.xpre.x{$device}.nsg13_lv_nmos[vdss]
  if vsat < margin
    let margin = vsat
    set worst = $device
  end
end
foreach device mn3 mn4
  let vsat = @n.xpre.x{$device}.nsg13_hv_nmos[vds] - @n.xpre.x{$device}.nsg13_hv_nmos[vdss]
  if vsat < margin
    let margin = vsat
    set worst = $device
  end
end
foreach device mp1 mp2 mp3 mp4
  let vsat = @n.xpre.x{$device}.nsg13_lv_pmos[vds] - @n.xpre.x{$device}.nsg13_lv_pmos[vdss]
  if vsat < margin
    let margin = vsat
    set worst = $device
  end
end
let preamp_vds_margin_mv = 1000 * margin
print preamp_vds_margin_mv
echo "stability_preamp: smallest VDS margin at $worst"

* closed-loop gain and high-pass corner
alter iprobe ac = 0
alter vtone ac = 1
ac dec 40 1 10meg
let gain_pre = vm(p) / vm(tone_src)
meas ac preamp_gain find gain_pre at=100k
let gain_rel = gain_pre / preamp_gain
meas ac preamp_hp_hz when gain_rel=0.7071 rise=1
.endc

.end
