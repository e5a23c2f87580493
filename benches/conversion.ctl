.csparam t_stop={t_stop}
.csparam conversions={conversions}
.csparam half={vdd/2}
.csparam t_first={t_wake + period/2 + 128*period}
.csparam t_after={t_stimulus + 50u}

.control
* reltol is relaxed from the project's 1e-4 because every clock edge then takes half the time points,
* and xtrtol puts back the truncation tolerance that xspice devices cut to 1, which halves the points
* again; a 30 nA reading at code 16 and typical counts 62 with and without xtrtol at reltol 1e-3
option noinit reltol=1e-3 xtrtol=7
save v(sync) v(done) v(count) v(drive_src) v(vcm) v(in) v(drive) v(xdut.vout) i(vanalog) i(vdigital)
save @n.xdut.xdac.xsource_mirror.nsg13_lv_pmos[ids] @n.xdut.xdac.xsink_mirror.nsg13_lv_nmos[ids]

* mismatch fingerprint, equal in every deck of one sample
let draw_uv = 1e6*(@n.xdut.xcomparator.xm1.nsg13_lv_nmos[delvto] - @n.xdut.xcomparator.xm2.nsg13_lv_nmos[delvto])
echo "draw_uv = $&draw_uv"

tran 5n $&t_stop 0 50n
rusage trantime tranpoints
meas tran t_sync when v(sync)=$&half rise=1
meas tran t_zero when v(drive_src)=v(vcm) rise=1 td=$&t_after
meas tran in_start find v(in) at=10n
meas tran drive_start find v(drive) at=10n
let cell_start = in_start - drive_start
let k = 1
let t_done = 0
while k <= conversions
  meas tran t_done when v(done)=$&half rise=$&k
  let t_read = t_done + 100n
  meas tran count_read find v(count) at=$&t_read
  echo "count_$&k = $&count_read"
  echo "done_$&k = $&t_done"
  let k = k + 1
end
if conversions > 0
  meas tran i_analog avg i(vanalog) from=$&t_first to=$&t_done
  meas tran i_digital avg i(vdigital) from=$&t_first to=$&t_done
  echo "analog_current = $&i_analog"
  echo "digital_current = $&i_digital"
  let vout_dev = abs(v(xdut.vout) - v(vcm))
  meas tran vout_peak max vout_dev from=$&t_first to=$&t_done
  let vout_excursion_mv = 1e3*vout_peak
  echo "vout_excursion_mv = $&vout_excursion_mv"
end
echo "cell_start = $&cell_start"

echo "sync = $&t_sync"
echo "zero = $&t_zero"
.endc
