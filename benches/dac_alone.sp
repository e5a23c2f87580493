drawn dac alone, full-scale current over all 32 trim codes, fed by the reference schematic

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/interface.spice
.include cells/reference.spice

* the extracted dac, with its master array as separate units and its damping resistor as a chain of bars,
* left sweep points unconverged or stopped the sweep at a singular resistor node, so the sweep gets 100
* iterations a point and every node a 1e13 ohm shunt (0.1 pA at the supply, which moved step_max_pct by 0.001)
.option itl2=100 rshunt=1e13

vsupply vdd 0 {vdd}
vmeter vdd vdd_dac 0

* reference, its ota bias output loaded by a diode like the ota's own
xreference vdd 0 en vcm iota idac reference
xiota_load iota iota 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* virtual ground at the vcm level, its source reads the dac current
efollow ground_force 0 vcm 0 1
vground ground_force out 0
xwire_out out 0 cparasitic c=50f

* control levels through kit buffers
ven en_source 0 {vdd}
ren en_source en_level 1k
xbuffer_en en en_level vdd 0 pin_buffer
vinit init_source 0 0
rinit init_source init_level 1k
xbuffer_init init init_level vdd 0 pin_buffer
vd d_source 0 0
rd d_source d_level 1k
xbuffer_d d d_level vdd 0 pin_buffer
bdn dn_source 0 v = {vdd} - v(d_source)
rdn dn_source dn_level 1k
xbuffer_dn dn dn_level vdd 0 pin_buffer

* trim code from one swept source, one kit buffer a bit
vcode code 0 0
rcode code 0 1meg
bt0 t0_source 0 v = {vdd}*(floor(v(code) + 0.5) - 2*floor(floor(v(code) + 0.5)/2))
bt1 t1_source 0 v = {vdd}*(floor((v(code) + 0.5)/2) - 2*floor(floor((v(code) + 0.5)/2)/2))
bt2 t2_source 0 v = {vdd}*(floor((v(code) + 0.5)/4) - 2*floor(floor((v(code) + 0.5)/4)/2))
bt3 t3_source 0 v = {vdd}*(floor((v(code) + 0.5)/8) - 2*floor(floor((v(code) + 0.5)/8)/2))
bt4 t4_source 0 v = {vdd}*floor((v(code) + 0.5)/16)
rt0 t0_source t0_level 1k
xbuffer_t0 t0 t0_level vdd 0 pin_buffer
rt1 t1_source t1_level 1k
xbuffer_t1 t1 t1_level vdd 0 pin_buffer
rt2 t2_source t2_level 1k
xbuffer_t2 t2 t2_level vdd 0 pin_buffer
rt3 t3_source t3_level 1k
xbuffer_t3 t3 t3_level vdd 0 pin_buffer
rt4 t4_source t4_level 1k
xbuffer_t4 t4 t4_level vdd 0 pin_buffer

xdut vdd_dac 0 en init d dn out vcm idac t0 t1 t2 t3 t4 dac

.control
let supply = @vsupply[dc]
let failed = 0

* the sweep carries each solution on, so the self-biased reference stays started
dc vcode 0 31 1 vd 0 $&supply $&supply
let count = length(vground#branch)
if count = 64
  let source_current = -vground#branch[0,31]
  let sink_current = vground#branch[32,63]
  let idd16 = (vmeter#branch[16] + vmeter#branch[48])/2
  let vcm16 = v(vcm)[16]
else
  echo "sweep gave $&count points"
  let failed = 1
  let source_current = vector(32)*0
  let sink_current = vector(32)*0
end

* plausibility of every reading
let code = 0
while code < 32
  if source_current[code] < 10n or source_current[code] > 100n or sink_current[code] < 10n or sink_current[code] > 100n
    echo "implausible current at code $&code"
    let failed = failed + 1
  end
  let code = code + 1
end

if failed = 0
  let fullscale = (source_current + sink_current)/2
  let middle = fullscale[16]
  let down = 100*(middle - fullscale[0])/middle
  let up = 100*(fullscale[31] - middle)/middle
  let trim_range_pct = min(down, up)
  let step_max_pct = -1000
  let step_min_pct = 1000
  let k = 0
  while k < 31
    let step = 100*(fullscale[k+1] - fullscale[k])/middle
    if step > step_max_pct
      let step_max_pct = step
    end
    if step < step_min_pct
      let step_min_pct = step
    end
    let k = k + 1
  end
  let step_7_8_pct = 100*(fullscale[8] - fullscale[7])/middle
  let step_15_16_pct = 100*(fullscale[16] - fullscale[15])/middle
  let step_23_24_pct = 100*(fullscale[24] - fullscale[23])/middle
  let ifs16_na = 1e9*middle
  let ifs0_na = 1e9*fullscale[0]
  let ifs31_na = 1e9*fullscale[31]
  let src_snk_mismatch_pct = 100*(source_current[16] - sink_current[16])/middle
  let idd16_na = 1e9*idd16
  let vcm16_mv = 1000*vcm16
  echo "trim_range_pct = $&trim_range_pct"
  echo "step_max_pct = $&step_max_pct"
  echo "step_min_pct = $&step_min_pct"
  echo "step_7_8_pct = $&step_7_8_pct"
  echo "step_15_16_pct = $&step_15_16_pct"
  echo "step_23_24_pct = $&step_23_24_pct"
  echo "ifs16_na = $&ifs16_na"
  echo "ifs0_na = $&ifs0_na"
  echo "ifs31_na = $&ifs31_na"
  echo "src_snk_mismatch_pct = $&src_snk_mismatch_pct"
  echo "idd16_na = $&idd16_na"
  echo "vcm16_mv = $&vcm16_mv"
else
  echo "$&failed readings failed, no figures printed"
end
.endc

.end
