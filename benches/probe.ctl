.csparam t_probe={t_wake + period}
.csparam half={vdd/2}

.control
option noinit reltol=1e-3
save v(clk) v(sync)
tran 5n $&t_probe 0 50n
meas tran t_edge when v(clk)=$&half rise=1
meas tran t_sync when v(sync)=$&half rise=1
let delay = t_sync - t_edge
if delay > 0 and delay < 20n
  echo "edge = $&t_edge"
end
.endc
