* whole-circuit conversion, included by the conv and trim scripts after the header, the cells and these parameters:
* t_wake, t_stop, amplitude, trim_code, and the sources start_src, mode0_src, mode1_src, periods0_src..periods2_src

.param period=781.25n
.param edge=2n
.param code_b0={trim_code - 2*floor(trim_code/2)}
.param code_b1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param code_b2={floor(trim_code/4) - 2*floor(trim_code/8)}
.param code_b3={floor(trim_code/8) - 2*floor(trim_code/16)}
.param code_b4={floor(trim_code/16)}

* supplies, analog and interface cells apart so each can be measured
vanalog vdd_analog 0 {vdd}
vdigital vdd_digital 0 {vdd}

* clock held low in sleep, first rising edge half a period after wake
* each period of the pwl runs from the middle of a low phase, because ngspice can miss the first corner
* after a period starts; the corners from half swing up restart the time step small where the clock
* buffer switches and the comparator decides, because newton on a latch that flips within one long step
* can run away to nan, and ngspice then retries every shorter step from that nan
vclock clock_src 0 pwl(0 0 {period/4} 0
+ {period/4 + 0.5*edge} {0.5*vdd} {period/4 + 0.6*edge} {0.6*vdd} {period/4 + 0.7*edge} {0.7*vdd}
+ {period/4 + 0.8*edge} {0.8*vdd} {period/4 + 0.9*edge} {0.9*vdd} {period/4 + edge} {vdd}
+ {3*period/4} {vdd} {3*period/4 + edge/2} {vdd/2} {3*period/4 + edge} 0 {period} 0) r=0 td={t_wake + period/4}
rclock clock_src clock_pad 1k
xclock_buffer clk clock_pad vdd_digital 0 clock_buffer

* enable and reset rise together at wake
venable enable_src 0 pwl(0 0 {t_wake} 0 {t_wake + edge/2} {vdd/2} {t_wake + edge} {vdd})
renable enable_src enable_pad 1k
xenable_buffer en enable_pad vdd_digital 0 pin_buffer
rreset enable_src reset_pad 1k
xreset_load reset_load reset_pad vdd_digital 0 sg13g2_inv_1
xwire_reset_pad reset_pad 0 cparasitic c=20f
xwire_reset_load reset_load 0 cparasitic c=2f

* static trim pins
vtrim0 trim0_src 0 {vdd*code_b0}
vtrim1 trim1_src 0 {vdd*code_b1}
vtrim2 trim2_src 0 {vdd*code_b2}
vtrim3 trim3_src 0 {vdd*code_b3}
vtrim4 trim4_src 0 {vdd*code_b4}
rtrim0 trim0_src trim0_pad 1k
rtrim1 trim1_src trim1_pad 1k
rtrim2 trim2_src trim2_pad 1k
rtrim3 trim3_src trim3_pad 1k
rtrim4 trim4_src trim4_pad 1k
xtrim0 t0 trim0_pad vdd_digital 0 pin_buffer
xtrim1 t1 trim1_pad vdd_digital 0 pin_buffer
xtrim2 t2 trim2_pad vdd_digital 0 pin_buffer
xtrim3 t3 trim3_pad vdd_digital 0 pin_buffer
xtrim4 t4 trim4_pad vdd_digital 0 pin_buffer

* the macro
xdut vdd_analog 0 in vcm en clk phi win init d dn t0 t1 t2 t3 t4 riclock

* sensor drive, a sine returned to the vcm pin and started from sync by the script
vstimulus drive_src vcm sin(0 {amplitude} 10k {t_stimulus} 0 0)
rsource drive_src drive 1k

* logic in icarus, inputs as msb first
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
.model logic_core d_cosim simulation="ivlng" sim_args=["./riclock_cosim.vvp"]
xd_load d_load d vdd_digital 0 sg13g2_inv_1
xclk_load clk_load clk vdd_digital 0 sg13g2_inv_1
xwire_d_load d_load 0 cparasitic c=2f
xwire_clk_load clk_load 0 cparasitic c=2f
abridge_in [d periods2_src periods1_src periods0_src mode1_src mode0_src start_src reset_pad clk]
+ [d_l periods2_l periods1_l periods0_l mode1_l mode0_l start_l reset_l clk_l] to_logic
alogic [d_l periods2_l periods1_l periods0_l mode1_l mode0_l start_l reset_l clk_l]
+ [c15_l c14_l c13_l c12_l c11_l c10_l c9_l c8_l c7_l c6_l c5_l c4_l c3_l c2_l c1_l c0_l
+ done_l busy_l sync_l init_l win_l phi_l] logic_core
abridge_out [phi_l win_l init_l sync_l done_l] [phi_drive win_drive init_drive sync done] from_logic
abridge_count [c15_l c14_l c13_l c12_l c11_l c10_l c9_l c8_l c7_l c6_l c5_l c4_l c3_l c2_l c1_l c0_l]
+ [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] from_logic
xphi_buffer phi phi_drive vdd_digital 0 pin_buffer
xwin_buffer win win_drive vdd_digital 0 pin_buffer
xinit_buffer init init_drive vdd_digital 0 pin_buffer

* signed count as a voltage, read at each rise of done
bcount count 0 v={(-32768*v(c15) + 16384*v(c14) + 8192*v(c13) + 4096*v(c12) + 2048*v(c11) + 1024*v(c10)
+ + 512*v(c9) + 256*v(c8) + 128*v(c7) + 64*v(c6) + 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / vdd}

* sensor models of the benches
.subckt cell_resistor a b
r1 a b 333k
.ends
.subckt cell_capacitor a b
c1 a b 47.7p
.ends
.subckt cell_lumped a b
rs a x 20k
rct x b 390k
cdl x b 33p
.ends
.subckt cell_resistor_high a b
r1 a b 3.33meg
.ends
.subckt cell_capacitor_low a b
c1 a b 4.77p
.ends
.subckt cell_trim a b
r1 a b 10meg
.ends
