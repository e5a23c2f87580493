* ngspice has no periodic noise analysis and its devices are silent in a transient, so the clocked
* circuit's noise is estimated from .noise around the sinking operating point
.options sparse

.control
op
let held = i(vground)
echo "held = $&held"
noise v(sense) iinject dec 20 1k 100k
rusage time
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.data inoise_spectrum
echo "blocks_done"
.endc
