reference start-up after a supply ramp and after an enable edge
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply ramp, en tied high through a buffer
vramp vdd_a 0 pwl(0 0 10u {vdd})
xbuf_a en_a vdd_a vdd_a 0 sg13g2_buf_1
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

.control
save i(vio_a) i(vid_a) v(vcm_a) i(vio_b) i(vid_b) v(vcm_b) i(vsupref)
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
.endc
.end
