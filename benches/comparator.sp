comparator threshold, kickback and delays with vout driven by the integrator

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/interface.spice
.include cells/reference.spice
.include cells/ota.spice
.include cells/integrator.spice
.include cells/comparator.spice

* rising edge k of the clock source starts at t_edge1 + (k - 1) period
.param period=781.25n
.param edge=2n
.param logic_delay=1.5n
.param t_wake=1u
.param t_edge1={t_wake + period/2}
.param k_init=46
.param k_window=48
.param k_comparator=66
.param k_up=76
.param k_down=256
.param k_end=436
.param preset=30m
.param slope=10m
.param t_init={t_edge1 + (k_init - 1)*period + logic_delay}
.param t_window={t_edge1 + (k_window - 1)*period + logic_delay}
.param t_comparator={t_edge1 + (k_comparator - 1)*period}
.param t_up={t_edge1 + (k_up - 1)*period + logic_delay}
.param t_down={t_edge1 + (k_down - 1)*period + logic_delay}
.param t_stop={t_edge1 + (k_end - 1)*period + period/4}
.csparam period={period}
.csparam t_edge1={t_edge1}
.csparam t_comparator={t_comparator}
.csparam t_up={t_up}
.csparam t_down={t_down}
.csparam t_stop={t_stop}

vanalog vdd 0 {vdd}
vdigital vdd_digital 0 {vdd}

* the reference and integrator wake at t_wake, the comparator alone at edge k_comparator
* a comparator woken with the others would take its first decision while vcm is still rising
venable enable_src 0 pwl(0 0 {t_wake} 0 {t_wake + edge/2} {vdd/2} {t_wake + edge} {vdd})
renable enable_src enable_pad 1k
xenable_buffer en enable_pad vdd_digital 0 pin_buffer
vcomparator_enable comparator_enable_src 0 pwl(0 0 {t_comparator} 0 {t_comparator + edge/2} {vdd/2}
+ {t_comparator + edge} {vdd})
rcomparator_enable comparator_enable_src comparator_enable_pad 1k
xcomparator_enable_buffer en_comparator comparator_enable_pad vdd_digital 0 pin_buffer

* clock as in loop.cir, stopped low until the comparator wakes with its first rising edge
vclock clock_src 0 pwl(0 0 {period/4} 0
+ {period/4 + 0.5*edge} {0.5*vdd} {period/4 + 0.6*edge} {0.6*vdd} {period/4 + 0.7*edge} {0.7*vdd}
+ {period/4 + 0.8*edge} {0.8*vdd} {period/4 + 0.9*edge} {0.9*vdd} {period/4 + edge} {vdd}
+ {3*period/4} {vdd} {3*period/4 + edge/2} {vdd/2} {3*period/4 + edge} 0 {period} 0) r=0 td={t_comparator - period/4}
rclock clock_src clock_pad 1k
xclock_buffer clk clock_pad vdd_digital 0 clock_buffer
xclk_load clk_load clk vdd_digital 0 sg13g2_inv_1
xwire_clk_load clk_load 0 cparasitic c=2f

* init and the window as the logic drives them, phi held high through the window
vinit init_src 0 pwl(0 {vdd} {t_init} {vdd} {t_init + edge} 0)
rinit init_src init_pad 1k
xinit_buffer init init_pad vdd_digital 0 pin_buffer
vwin win_src 0 pwl(0 0 {t_window} 0 {t_window + edge} {vdd})
rwin win_src win_pad 1k
xwin_buffer win win_pad vdd_digital 0 pin_buffer
vphi phi_src 0 pwl(0 0 {t_window} 0 {t_window + edge} {vdd})
rphi phi_src phi_pad 1k
xphi_buffer phi phi_pad vdd_digital 0 pin_buffer

* the blocks, wired as in riclock.spice
xreference vdd 0 en vcm iota idac reference
xintegrator vdd 0 in in vcm vout phi win init en iota integrator
xdut vdd 0 vout vcm clk en_comparator d dn comparator
xwire_in in 0 cparasitic c=15f
xwire_vout vout 0 cparasitic c=10f
xwire_vcm vcm 0 cparasitic c=20f
xwire_iota iota 0 cparasitic c=5f

* the dac in its place, and the logic's input on d
xdac_switches in 0 cparasitic c=50f
xdac_diode idac idac vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_load d_load d vdd_digital 0 sg13g2_inv_1
xwire_d_load d_load 0 cparasitic c=2f
xd_gates d 0 cparasitic c=20f
xdn_gates dn 0 cparasitic c=20f

* test current into in through 10 Mohm
* 3 nA takes vout about 16 mV below vcm before the comparator wakes, then 1 nA out of in and 1 nA in
* ramp it up and down by about 0.2 mV a cycle
vtest test_src vcm pwl(0 0 {t_window} 0 {t_window + edge} {preset}
+ {t_up} {preset} {t_up + edge} {-slope} {t_down} {-slope} {t_down + edge} {slope})
rtest_source test_src drive 1k
rtest drive in 10meg

.control
save v(clk) v(d) v(dn) v(vout) v(vcm)
tran 5n $&t_stop 0 50n
rusage time

let supply = @vanalog[dc]
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply
let level = v(vout) - v(vcm)
let unset = -1e30

* first decision after the wake, vout below vcm, so d must rise from its sleep state
let before = t_comparator - 5n
let limit = t_comparator + period/2
let sample = t_comparator + period/2 - 10n
let d_asleep = unset
let dn_asleep = unset
let t_wake_clk = unset
let t_wake_d = unset
let t_wake_dn = unset
let d_first = unset
let dn_first = unset
meas tran d_asleep find v(d) at=$&before
meas tran dn_asleep find v(dn) at=$&before
meas tran t_wake_clk when v(clk)=$&half rise=1
meas tran t_wake_d when v(d)=$&half rise=1 from=$&t_comparator to=$&limit
meas tran t_wake_dn when v(dn)=$&half fall=1 from=$&t_comparator to=$&limit
meas tran d_first find v(d) at=$&sample
meas tran dn_first find v(dn) at=$&sample
let found = d_asleep gt unset/2 and dn_asleep gt unset/2 and t_wake_clk gt unset/2
let found = found and t_wake_d gt unset/2 and t_wake_dn gt unset/2
let found = found and d_first gt unset/2 and dn_first gt unset/2
if found = 0
  echo "the first decision after the wake did not reach d"
  quit 1
end
let right = d_asleep lt low and dn_asleep gt high and d_first gt high and dn_first lt low
if right = 0 or t_wake_d le t_wake_clk or t_wake_dn le t_wake_clk
  echo "d and dn were $&d_asleep and $&dn_asleep asleep, $&d_first and $&dn_first after the wake"
  quit 1
end
let wake_delay_ns = 1e9*(max(t_wake_d, t_wake_dn) - t_wake_clk)

* one flip of d on each ramp, up (d falls) and down (d rises)
let flip = vector(2)
let delay = vector(2)
let kick = vector(4)
let index = 0
foreach way fall rise
  if index = 0
    let start = t_up
    let finish = t_down
    set other = rise
  else
    let start = t_down
    let finish = t_stop - period/4
    set other = fall
  end
  let t_flip = unset
  let t_flip_n = unset
  meas tran t_flip when v(d)=$&half $way=1 from=$&start to=$&finish
  meas tran t_flip_n when v(dn)=$&half $other=1 from=$&start to=$&finish
  if t_flip lt unset/2 or t_flip_n lt unset/2
    echo "d did not $way on its ramp, or dn did not $other"
    quit 1
  end

  * the strobe of the flip, and the levels at it and at the strobe before
  let k = floor((t_flip - t_edge1)/period)
  let t_strobe = t_edge1 + k*period
  let at_new = t_strobe - 2n
  let at_old = t_strobe - period - 2n
  let edge_from = t_strobe - 1n
  let edge_to = t_strobe + 20n
  let level_new = unset
  let level_old = unset
  let t_clk = unset
  meas tran level_new find level at=$&at_new
  meas tran level_old find level at=$&at_old
  meas tran t_clk when v(clk)=$&half rise=1 from=$&edge_from to=$&edge_to
  if level_new lt unset/2 or level_old lt unset/2 or t_clk lt unset/2
    echo "no level or clock edge at the strobe where d did $way"
    quit 1
  end
  let step = level_new - level_old
  let flip[index] = (level_new + level_old)/2
  let delay[index] = max(t_flip, t_flip_n) - t_clk

  * d and dn hold from the ramp's start to the strobe, and hold the other way after it
  let hold_end = t_strobe - 5n
  let new_start = t_strobe + period/2
  meas tran d_old_min min v(d) from=$&start to=$&hold_end
  meas tran d_old_max max v(d) from=$&start to=$&hold_end
  meas tran dn_old_min min v(dn) from=$&start to=$&hold_end
  meas tran dn_old_max max v(dn) from=$&start to=$&hold_end
  meas tran d_new_min min v(d) from=$&new_start to=$&finish
  meas tran d_new_max max v(d) from=$&new_start to=$&finish
  meas tran dn_new_min min v(dn) from=$&new_start to=$&finish
  meas tran dn_new_max max v(dn) from=$&new_start to=$&finish
  if index = 0
    let held = d_old_min gt high and dn_old_max lt low and d_new_max lt low and dn_new_min gt high
    let rising = step gt 0
  else
    let held = d_old_max lt low and dn_old_min gt high and d_new_min gt high and dn_new_max lt low
    let rising = step lt 0
  end
  if held = 0
    echo "d or dn did not flip exactly once where d did $way"
    quit 1
  end
  if rising = 0 or abs(step) gt 0.5m
    echo "vout moved $&step V between the strobes where d did $way"
    quit 1
  end
  let wait = delay[index]
  if wait le 0 or wait gt period/2
    echo "d changed $&wait s after the strobe where it did $way"
    quit 1
  end

  * kickback at the flip and at a strobe 20 cycles into the ramp, far from the threshold
  let far = t_edge1 + (floor((start - t_edge1)/period) + 20)*period
  let slot = 2*index
  foreach t_kick $&t_strobe $&far
    let here = $t_kick - 2n
    let until = $t_kick + 200n
    let base = unset
    let lowest = unset
    let highest = unset
    meas tran base find v(vout) at=$&here
    meas tran lowest min v(vout) from=$&here to=$&until
    meas tran highest max v(vout) from=$&here to=$&until
    if base lt unset/2 or lowest lt unset/2 or highest lt unset/2
      echo "no vout around the strobe at $t_kick s"
      quit 1
    end
    if abs(lowest - base) gt abs(highest - base)
      let kick[slot] = lowest - base
    else
      let kick[slot] = highest - base
    end
    let slot = slot + 1
  end
  let index = index + 1
end

let worst = kick[0]
foreach slot 1 2 3
  if abs(kick[$slot]) gt abs(worst)
    let worst = kick[$slot]
  end
end
let threshold_mv = 1e3*(flip[0] + flip[1])/2
let hysteresis_mv = 1e3*(flip[0] - flip[1])
let kickback_mv = 1e3*worst
let strobe_delay_ns = 1e9*vecmax(delay)
echo "threshold_mv = $&threshold_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "kickback_mv = $&kickback_mv"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "wake_delay_ns = $&wake_delay_ns"
.endc
.end
