reference start-up after a supply ramp and after an enable edge
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/interface.spice

* the dac's start-up boost and cascode kicks switch at times no source marks, and a 100 ns time step
* across one of their edges stopped the run (time step too small), so a pacing source puts a breakpoint
* every 10 ns from the enable edge at 10 us until 15 us after init falls
vpace pace 0 pulse(0 1 10u 10n 10n 10n 30n 2167)
rpace pace 0 1meg

* supply ramp, en tied high through a buffer
vramp vdd_a 0 pwl(0 0 10u {vdd})
xbuf_a en_a vdd_a vdd_a 0 pin_buffer
xref_a vdd_a 0 en_a vcm_a iota_a idac_a reference
vio_a iota_a ota_a 0
xota_a ota_a ota_a 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vid_a dac_a idac_a 0
xdac_a dac_a dac_a vdd_a vdd_a sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* enable edge at 10 us with the supply up
vsup vdd_b 0 {vdd}
vsupref vdd_b vref_b 0
ven en_src 0 pwl(0 0 10u 0 10.01u {vdd})
ren en_src en_b 1k
xref_b vref_b 0 en_b vcm_b iota_b idac_b reference
vio_b iota_b ota_b 0
xota_b ota_b ota_b 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vid_b dac_b idac_b 0
xdac_b dac_b dac_b vdd_b vdd_b sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dac start-up after the enable edge at 10 us, code 16, each copy on its own reference
* init is high while asleep and for 50 us after the edge, as the logic drives it
vsup_c vdd_c 0 {vdd}
ren_c en_src en_c_pad 1k
xbuf_en_c en_c en_c_pad vdd_c 0 pin_buffer
vinit_c init_src 0 pwl(0 {vdd} 60u {vdd} 60.01u 0)
rinit_c init_src init_c_pad 1k
xbuf_init_c init_c init_c_pad vdd_c 0 pin_buffer
vhigh_c high_src 0 {vdd}
rhigh_c high_src high_c_pad 1k
xbuf_high_c high_c high_c_pad vdd_c 0 pin_buffer
vlow_c low_src 0 0
rlow_c low_src low_c_pad 1k
xbuf_low_c low_c low_c_pad vdd_c 0 pin_buffer

* sinking copy, d = 1, out held at vcm by a virtual ground whose source reads the current
xref_k vdd_c 0 en_c vcm_k iota_k idac_k reference
xota_k iota_k iota_k 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmeter_k vdd_c vdd_k 0
xdac_k vdd_k 0 en_c init_c high_c low_c out_k vcm_k idac_k low_c low_c low_c low_c high_c dac
efollow_k ground_k 0 vcm_k 0 1
vground_k ground_k out_k 0
xwire_k out_k 0 cparasitic c=50f

* sourcing copy, d = 0
xref_s vdd_c 0 en_c vcm_s iota_s idac_s reference
xota_s iota_s iota_s 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmeter_s vdd_c vdd_s 0
xdac_s vdd_s 0 en_c init_c low_c high_c out_s vcm_s idac_s low_c low_c low_c low_c high_c dac
efollow_s ground_s 0 vcm_s 0 1
vground_s ground_s out_s 0
xwire_s out_s 0 cparasitic c=50f

.control
save i(vio_a) i(vid_a) v(vcm_a) i(vio_b) i(vid_b) v(vcm_b) i(vsupref) i(vground_k) i(vground_s) i(vmeter_k) i(vmeter_s)
tran 20n 150u 0 100n
let tend = 150u

* final values over the last 10 us
meas tran ioa avg i(vio_a) from=140u to=150u
meas tran ida avg i(vid_a) from=140u to=150u
meas tran vca avg v(vcm_a) from=140u to=150u
meas tran iob avg i(vio_b) from=140u to=150u
meas tran idb avg i(vid_b) from=140u to=150u
meas tran vcb avg v(vcm_b) from=140u to=150u
meas tran isup avg i(vsupref) from=140u to=150u

* settling: last time outside a 1% band, from the scaled error
let ea1 = abs(i(vio_a)/ioa - 1)
let ea2 = abs(i(vid_a)/ida - 1)
let ea3 = abs(v(vcm_a)/vca - 1)
let eb1 = abs(i(vio_b)/iob - 1)
let eb2 = abs(i(vid_b)/idb - 1)
let eb3 = abs(v(vcm_b)/vcb - 1)
let ea = ea1
let eb = eb1
let n = length(time)
let k = 0
while k < n
  if ea2[k] > ea[k]
    let ea[k] = ea2[k]
  end
  if ea3[k] > ea[k]
    let ea[k] = ea3[k]
  end
  if eb2[k] > eb[k]
    let eb[k] = eb2[k]
  end
  if eb3[k] > eb[k]
    let eb[k] = eb3[k]
  end
  let k = k + 1
end
let last_a = 0
let last_b = 10u
let k = 0
while k < n
  if ea[k] > 0.01
    let last_a = time[k]
  end
  if eb[k] > 0.01
    let last_b = time[k]
  end
  let k = k + 1
end

let iota_na = ioa*1e9
let idac_na = ida*1e9
let vcm_v = vca
let iota_en_na = iob*1e9
let idac_en_na = idb*1e9
let supply_ua = isup*1e6
let ramp_us = last_a*1e6
let enable_us = (last_b - 10u)*1e6
echo "iota_na = $&iota_na"
echo "idac_na = $&idac_na"
echo "vcm_v = $&vcm_v"
echo "iota_en_na = $&iota_en_na"
echo "idac_en_na = $&idac_en_na"
echo "supply_ua = $&supply_ua"
echo "ramp_us = $&ramp_us"
echo "enable_us = $&enable_us"

* a dead or wrong start prints no settling time, so the row fails
let alive = 1
if ioa < 150n
  let alive = 0
end
if iob < 150n
  let alive = 0
end
if ida < 25n
  let alive = 0
end
if idb < 25n
  let alive = 0
end
if vca < 0.4
  let alive = 0
end
if vcb < 0.4
  let alive = 0
end
if last_a > 140u
  let alive = 0
end
if last_b > 140u
  let alive = 0
end
if alive > 0
  let settle_us = ramp_us
  if enable_us > settle_us
    let settle_us = enable_us
  end
  echo "settle_us = $&settle_us"
end

* dac: the last time after the enable edge that either current is outside 0.5% of its final value
meas tran isink avg i(vground_k) from=140u to=150u
meas tran isource avg i(vground_s) from=140u to=150u
meas tran isink_early avg i(vground_k) from=130u to=140u
meas tran isource_early avg i(vground_s) from=130u to=140u
meas tran isink_init avg i(vground_k) from=55u to=60u
meas tran isource_init avg i(vground_s) from=55u to=60u
meas tran idd_k avg i(vmeter_k) from=140u to=150u
meas tran idd_s avg i(vmeter_s) from=140u to=150u
let ek = abs(i(vground_k)/isink - 1)
let es = abs(i(vground_s)/isource - 1)
let last_dac = 10u
let k = 0
while k < n
  if ek[k] > 0.005 or es[k] > 0.005
    let last_dac = time[k]
  end
  let k = k + 1
end
let dac_sink_na = isink*1e9
let dac_source_na = -isource*1e9
let dac_supply_na = (idd_k + idd_s)/2*1e9
let dac_init_step_pct = 100*max(abs(isink_init/isink - 1), abs(isource_init/isource - 1))
let dac_drift_pct = 100*max(abs(isink_early/isink - 1), abs(isource_early/isource - 1))
let dac_us = (last_dac - 10u)*1e6
echo "dac_sink_na = $&dac_sink_na"
echo "dac_source_na = $&dac_source_na"
echo "dac_supply_na = $&dac_supply_na"
echo "dac_init_step_pct = $&dac_init_step_pct"
echo "dac_drift_pct = $&dac_drift_pct"

* a current that is implausible, still drifts or never settles prints no settling time
let dac_alive = 1
if dac_sink_na < 10 or dac_sink_na > 100 or dac_source_na < 10 or dac_source_na > 100
  let dac_alive = 0
end
if dac_drift_pct > 0.1
  let dac_alive = 0
end
if last_dac > 130u
  let dac_alive = 0
end
if dac_alive > 0
  let dac_settle_us = dac_us
  echo "dac_settle_us = $&dac_settle_us"
else
  echo "dac start-up did not settle or is implausible, no dac_settle_us"
end
.endc
.end
