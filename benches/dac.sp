dac full-scale current over all 32 trim codes, fed by the reference, woken as in use

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/interface.spice
.include cells/reference.spice

* a dc sweep found no operating point at the slow corner, where the solver kept the dac mirrors dead
* while the startup bench woke them in 20 us, so the codes are stepped in one transient after a wake:
* en rises at 2 us, init stays high for the 64 cycles of init (50 us), and from 200 us code k holds
* for one slot, sourcing (d low) in its first half and sinking (d high) in its second; the extracted
* dac at the slow corner still sourced 40% short at 60 us
* the start-up boost and the cascode kicks switch during the wake, and a time step that spanned one of
* their edges stopped the run (time step too small), so a pacing source puts a breakpoint every 10 ns
* through the first 60 us, past init falling at 52 us; pacing to 100 us took a third of the run's
* time points after the last of those edges
.param t_wake=2u t_first=200u slot=160u edge=10n t_paced=60u
.param t_stop={t_first + 32*slot}

vsupply vdd 0 {vdd}
vpace pace 0 pulse(0 1 0 {edge} {edge} {edge} {3*edge} {t_paced/(3*edge)})
rpace pace 0 1meg
vmeter vdd vdd_dac 0

* reference, its ota bias output loaded by a diode like the ota's own
xreference vdd 0 en vcm iota idac reference
xiota_load iota iota 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* virtual ground at the vcm level, its source reads the dac current
efollow ground_force 0 vcm 0 1
vground ground_force out 0
xwire_out out 0 cparasitic c=50f

* control levels through kit buffers
ven en_source 0 pwl(0 0 {t_wake} 0 {t_wake + edge} {vdd})
ren en_source en_level 1k
xbuffer_en en en_level vdd 0 pin_buffer
vinit init_source 0 pwl(0 {vdd} {t_wake + 50u} {vdd} {t_wake + 50u + edge} 0)
rinit init_source init_level 1k
xbuffer_init init init_level vdd 0 pin_buffer
vd d_source 0 pulse(0 {vdd} {t_first + slot/2} {edge} {edge} {slot/2 - edge} {slot})
rd d_source d_level 1k
xbuffer_d d d_level vdd 0 pin_buffer
vdn dn_source 0 pulse({vdd} 0 {t_first + slot/2} {edge} {edge} {slot/2 - edge} {slot})
rdn dn_source dn_level 1k
xbuffer_dn dn dn_level vdd 0 pin_buffer

* trim code, one binary counter bit a source, code 0 until the first slot
vt0 t0_source 0 pulse(0 {vdd} {t_first + slot} {edge} {edge} {slot - edge} {2*slot})
rt0 t0_source t0_level 1k
xbuffer_t0 t0 t0_level vdd 0 pin_buffer
vt1 t1_source 0 pulse(0 {vdd} {t_first + 2*slot} {edge} {edge} {2*slot - edge} {4*slot})
rt1 t1_source t1_level 1k
xbuffer_t1 t1 t1_level vdd 0 pin_buffer
vt2 t2_source 0 pulse(0 {vdd} {t_first + 4*slot} {edge} {edge} {4*slot - edge} {8*slot})
rt2 t2_source t2_level 1k
xbuffer_t2 t2 t2_level vdd 0 pin_buffer
vt3 t3_source 0 pulse(0 {vdd} {t_first + 8*slot} {edge} {edge} {8*slot - edge} {16*slot})
rt3 t3_source t3_level 1k
xbuffer_t3 t3 t3_level vdd 0 pin_buffer
vt4 t4_source 0 pulse(0 {vdd} {t_first + 16*slot} {edge} {edge} {16*slot - edge} {32*slot})
rt4 t4_source t4_level 1k
xbuffer_t4 t4 t4_level vdd 0 pin_buffer

xdut vdd_dac 0 en init d dn out vcm idac t0 t1 t2 t3 t4 dac

* the slot timing, handed to the control block from the parameters above
.csparam t_first={t_first}
.csparam slot={slot}
.csparam t_stop={t_stop}

.control
let supply = @vsupply[dc]
let failed = 0

save i(vground) i(vmeter) v(vcm)
tran 100n $&t_stop 0 1u

* each reading averages the last 30% of its half slot; a code change kicks the master gate, which
* then settles with a time constant near 7 us at typical
let source_current = vector(32)
let sink_current = vector(32)
let code = 0
while code < 32
  let ta = t_first + code*slot + 0.35*slot
  let tb = t_first + code*slot + 0.5*slot
  let reading = -1
  meas tran reading avg i(vground) from=$&ta to=$&tb
  let source_current[code] = -reading
  let ta = t_first + code*slot + 0.85*slot
  let tb = t_first + (code + 1)*slot
  let reading = -1
  meas tran reading avg i(vground) from=$&ta to=$&tb
  let sink_current[code] = reading
  let code = code + 1
end

* plausibility of every reading, which also catches a measure that kept its sentinel
let code = 0
while code < 32
  if source_current[code] < 10n or source_current[code] > 100n or sink_current[code] < 10n or sink_current[code] > 100n
    echo "implausible current at code $&code"
    let failed = failed + 1
  end
  let code = code + 1
end

* supply and vcm at code 16, sourcing and sinking
let ts = t_first + 16.5*slot - 1u
let tk = t_first + 17*slot - 1u
meas tran idd_source find i(vmeter) at=$&ts
meas tran idd_sink find i(vmeter) at=$&tk
meas tran vcm16 find v(vcm) at=$&ts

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
  let code = 0
  while code < 32
    let code_na = 1e9*fullscale[code]
    echo "code $&code ifs_na $&code_na"
    let code = code + 1
  end
  let idd16_na = 1e9*(idd_source + idd_sink)/2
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
