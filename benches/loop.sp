loop gain of the integrator, both swap positions and parking, four test cells

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/interface.spice
.include cells/comparator.spice

vsupply vdd 0 {vdd}
vcommon vcm 0 0.55

* control levels through kit buffers
vphi phi_source 0 {vdd}
rphi phi_source phi_level 2k
xbuffer_phi phi phi_level vdd 0 pin_buffer
vwin win_source 0 {vdd}
rwin win_source win_level 2k
xbuffer_win win win_level vdd 0 pin_buffer
vinit init_source 0 0
rinit init_source init_level 2k
xbuffer_init init init_level vdd 0 pin_buffer
ven en_source 0 {vdd}
ren en_source en_level 2k
xbuffer_en en en_level vdd 0 pin_buffer
vclk clk_source 0 0
rclk clk_source clk_level 2k
xbuffer_clk clk clk_level vdd 0 pin_buffer

* one integrator for each test cell
* lhold closes the loop at dc only, so vout and in sit at vcm; it is open from a few hertz on
* the comparators only load vout, and the nodesets keep their idle latches off the midpoint
xdut_resistor vdd 0 in_resistor sum_resistor vcm vout_resistor phi win init en iota_resistor integrator
ibias_resistor vdd iota_resistor 250n
vinject_resistor sum_resistor in_resistor dc 0 ac 1
iinject_resistor 0 in_resistor dc 0 ac 0
lhold_resistor vout_resistor in_resistor 1g
rcell_resistor in_resistor cell_resistor 333k
rsource_resistor cell_resistor stimulus_resistor 1k
vstimulus_resistor stimulus_resistor vcm dc 0 ac 0
xcdac_resistor in_resistor 0 cparasitic c=50f
xcomparator_resistor vdd 0 vout_resistor vcm clk en d_resistor dn_resistor comparator
.nodeset v(xcomparator_resistor.q)=0 v(xcomparator_resistor.qb)={vdd}

xdut_capacitor vdd 0 in_capacitor sum_capacitor vcm vout_capacitor phi win init en iota_capacitor integrator
ibias_capacitor vdd iota_capacitor 250n
vinject_capacitor sum_capacitor in_capacitor dc 0 ac 1
iinject_capacitor 0 in_capacitor dc 0 ac 0
lhold_capacitor vout_capacitor in_capacitor 1g
ccell_capacitor in_capacitor cell_capacitor 47.7p
rsource_capacitor cell_capacitor stimulus_capacitor 1k
vstimulus_capacitor stimulus_capacitor vcm dc 0 ac 0
xcdac_capacitor in_capacitor 0 cparasitic c=50f
xcomparator_capacitor vdd 0 vout_capacitor vcm clk en d_capacitor dn_capacitor comparator
.nodeset v(xcomparator_capacitor.q)=0 v(xcomparator_capacitor.qb)={vdd}

xdut_lumped vdd 0 in_lumped sum_lumped vcm vout_lumped phi win init en iota_lumped integrator
ibias_lumped vdd iota_lumped 250n
vinject_lumped sum_lumped in_lumped dc 0 ac 1
iinject_lumped 0 in_lumped dc 0 ac 0
lhold_lumped vout_lumped in_lumped 1g
rseries_lumped in_lumped middle_lumped 20k
rparallel_lumped middle_lumped cell_lumped 390k
cparallel_lumped middle_lumped cell_lumped 33p
rsource_lumped cell_lumped stimulus_lumped 1k
vstimulus_lumped stimulus_lumped vcm dc 0 ac 0
xcdac_lumped in_lumped 0 cparasitic c=50f
xcomparator_lumped vdd 0 vout_lumped vcm clk en d_lumped dn_lumped comparator
.nodeset v(xcomparator_lumped.q)=0 v(xcomparator_lumped.qb)={vdd}

xdut_small vdd 0 in_small sum_small vcm vout_small phi win init en iota_small integrator
ibias_small vdd iota_small 250n
vinject_small sum_small in_small dc 0 ac 1
iinject_small 0 in_small dc 0 ac 0
lhold_small vout_small in_small 1g
ccell_small in_small cell_small 4.8p
rsource_small cell_small stimulus_small 1k
vstimulus_small stimulus_small vcm dc 0 ac 0
xcdac_small in_small 0 cparasitic c=50f
xcomparator_small vdd 0 vout_small vcm clk en d_small dn_small comparator
.nodeset v(xcomparator_small.q)=0 v(xcomparator_small.qb)={vdd}
.control
set cells = ( resistor capacitor lumped small )
let pm_worst = 1000
let failed = 0
let supply = @vsupply[dc]

set positions = ( direct cross park )
foreach index 1 2 3
  set position = $positions[$index]
  if $index = 1
    alter vwin dc = $&supply
    alter vphi dc = $&supply
  end
  if $index = 2
    alter vwin dc = $&supply
    alter vphi dc = 0
  end
  if $index = 3
    alter vwin dc = 0
    alter vphi dc = $&supply
  end

  * the small cell is a parking case only
  if $index = 3
    set cases = ( resistor capacitor lumped small )
  else
    set cases = ( resistor capacitor lumped )
  end

  * operating point, vout and in near vcm
  op
  set op_plot = $curplot
  foreach k $cases
    let offset = abs(v(vout_{$k}) - v(vcm)) + abs(v(in_{$k}) - v(vcm))
    if offset > 0.05
      echo "operating point of the $k cell, $position position, is off by $&offset V"
      let failed = failed + 1
    end
  end

  * voltage injection
  foreach k $cells
    alter @vinject_{$k}[acmag] = 1
    alter @iinject_{$k}[acmag] = 0
  end
  ac dec 40 100 1g
  set voltage_plot = $curplot

  * current injection
  foreach k $cells
    alter @vinject_{$k}[acmag] = 0
    alter @iinject_{$k}[acmag] = 1
  end
  ac dec 40 100 1g

  * loop gain by the double injection of Tian's method
  foreach k $cases
    let tv = -{$voltage_plot}.v(in_{$k})/{$voltage_plot}.v(sum_{$k})
    let iy = -i(vinject_{$k})
    let ti = (1 - iy)/iy
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let gain = mag(loop)
    let phase = 180/pi*cph(loop)
    let n = length(gain)
    let j = 1
    let pm = 1000
    let fc = 0
    while j < n
      if gain[j-1] >= 1 and gain[j] < 1
        let x = ln(gain[j-1])/(ln(gain[j-1]) - ln(gain[j]))
        let pmj = 180 + phase[j-1] + x*(phase[j] - phase[j-1])
        if pmj < pm
          let pm = pmj
          let fc = real(frequency[j-1])*exp(x*ln(real(frequency[j])/real(frequency[j-1])))
        end
      end
      let j = j + 1
    end
    let offset = abs({$op_plot}.v(vout_{$k}) - {$op_plot}.v(vcm)) + abs({$op_plot}.v(in_{$k}) - {$op_plot}.v(vcm))
    if pm < 1000 and offset <= 0.05
      echo "pm_{$k}_{$position}_deg = $&pm"
      let fc_mhz = fc/1e6
      echo "ugf_{$k}_{$position}_mhz = $&fc_mhz"
      if pm < pm_worst
        let pm_worst = pm
      end
    else
      echo "no phase margin for the $k cell, $position position"
      let failed = failed + 1
    end
  end

  * ota gain in place and the integrating capacitor, resistor cell
  * the capacitor is read from the integrator's transimpedance at 10 kHz, switches included
  if $index = 1
    let ota = {$voltage_plot}.v(vout_resistor)/({$voltage_plot}.v(vcm) - {$voltage_plot}.v(sum_resistor))
    let ota_db = db(ota)
    let ota_gain_db = ota_db[0]
    echo "ota_gain_db = $&ota_gain_db"
    let n = length(ota_db)
    let ota_fu_mhz = 0
    let j = 1
    while j < n
      if ota_db[j-1] >= 0 and ota_db[j] < 0
        let x = ota_db[j-1]/(ota_db[j-1] - ota_db[j])
        let ota_fu_mhz = real(frequency[j-1])*exp(x*ln(real(frequency[j])/real(frequency[j-1])))/1e6
        let j = n
      end
      let j = j + 1
    end
    let zint = mag(v(vout_resistor) - v(in_resistor))
    let cint_pf = 0
    let j = 0
    while j < n
      if real(frequency[j]) >= 1e4
        let cint_pf = 1e12/(2*pi*real(frequency[j])*zint[j])
        let j = n
      end
      let j = j + 1
    end
    if ota_fu_mhz > 0 and cint_pf > 0
      let c_fu_pf_mhz = cint_pf*ota_fu_mhz
      echo "ota_fu_mhz = $&ota_fu_mhz"
      echo "cint_pf = $&cint_pf"
      echo "c_fu_pf_mhz = $&c_fu_pf_mhz"
    end
  end
end

if pm_worst < 1000 and failed = 0
  echo "pm_deg = $&pm_worst"
end
.endc
.end
