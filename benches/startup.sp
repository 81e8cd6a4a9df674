Start-up time from en to the fourth rising clock edge, range A

.include $ROOT/cells/osc.sp

* Supply and bench sources through real impedances
vdd vdd 0 {vdd}
vref vrs 0 0.3
rref vrs vref 10k
cvref vref 0 1p
ven ens 0 pwl(0 0 100n 0 101n {vdd})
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
tran 1n 8u 0 0.5n
meas tran ten when v(en)=v(half) rise=1
meas tran tfourth when v(clk_out)=v(half) rise=4
let tstart = (tfourth - ten) * 1e6
echo "t_start_us = $&tstart"

* Keep the waveform for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(en) v(clk_out) v(xdut.ramp)
.endc

.end
