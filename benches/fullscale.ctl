.csparam t_stop={t_stop}
.csparam t_step={t_step}
.csparam t_sink_from={t_sink_from}
.csparam t_source_from={t_source_from}

.control
option noinit reltol=1e-3
save i(vmeter) v(d)
let draw_uv = 1e6*(@n.xdut.xcomparator.xm1.nsg13_lv_nmos[delvto] - @n.xdut.xcomparator.xm2.nsg13_lv_nmos[delvto])
echo "draw_uv = $&draw_uv"
tran 5n $&t_stop 0 50n
meas tran i_sink avg i(vmeter) from=$&t_sink_from to=$&t_step
meas tran d_sink avg v(d) from=$&t_sink_from to=$&t_step
meas tran i_source avg i(vmeter) from=$&t_source_from to=$&t_stop
meas tran d_source avg v(d) from=$&t_source_from to=$&t_stop
echo "i_sink = $&i_sink"
echo "i_source = $&i_source"
echo "d_sink = $&d_sink"
echo "d_source = $&d_source"
.endc
