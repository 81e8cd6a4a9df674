Start-up time from en to the fourth rising clock edge, range A

.include $ROOT/cells/osc.sp

* Supply and bench sources through real impedances
vdd vdd 0 {vdd}
vref vrs 0 0.3
rref vrs vref 10k
cvref vref 0 1p
* en low for 200 ns from 5 us, while the clock runs
ven ens 0 pwl(0 0 100n 0 101n {vdd} 5u {vdd} 5.001u 0 5.2u 0 5.201u {vdd})
ren ens en 1k
vlow lows 0 0
rlow lows low 1k

xdut vref en low low low low low low low clk_out vdd 0 osc
cload clk_out 0 53f

* Half-supply reference for the edge thresholds
rh1 vdd half 1meg
rh2 half 0 1meg

.include $ROOT/benches/transient_options.sp

* Start the operating point from the disabled state, with the bias lines off
* At ss_cold the operating point failed without these, in gmin and source stepping alike.
.nodeset v(xdut.xbias.pbf)={vdd} v(xdut.vsrc)={vdd} v(xdut.vsnk)=0
.save v(en) v(clk_out) v(half) v(xdut.ramp)

.control
* Write the start-up waveform before en falls, because the datasheet plot takes one en rise
stop when time > 4.99u
tran 1n 10.5u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(en) v(clk_out) v(xdut.ramp)

* Run on through the en-low pulse
delete all
resume

* Start-up from the first en rise
meas tran ten when v(en)=v(half) rise=1
meas tran tfourth when v(clk_out)=v(half) rise=4
let tstart = (tfourth - ten) * 1e6
echo "t_start_us = $&tstart"

* Restart from the second en rise
meas tran tagain when v(en)=v(half) rise=2
meas tran tback when v(clk_out)=v(half) rise=4 td=5.2u
let trestart = (tback - tagain) * 1e6
echo "t_restart_us = $&trestart"
.endc

.end
