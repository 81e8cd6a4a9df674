Whole oscillator with the controller, range A, 4 clocks per step

.include $ROOT/cells/osc.sp
.include $ROOT/cells/crane_dither.sp

* Supply and bench sources through real impedances
vdd vdd 0 {vdd}
vref vrs 0 0.3
rref vrs vref 10k
cvref vref 0 1p
ven ens 0 pwl(0 0 100n 0 101n {vdd})
ren ens en 1k
vrange rs 0 0
rrange rs range 1k
vstep ss 0 0
rstep ss step32 1k
vdith ds 0 {vdd}
rdith ds dither_en 1k

xdut vref en range step32 dither_en clk_out vdd 0 crane_dither

* 50 fF load plus the controller's clock pin
cload clk_out 0 53f

.include $ROOT/benches/profile_options.sp
.save v(en) v(clk_out) v(xdut.tick) v(xdut.src0) v(xdut.src1) v(xdut.src2) v(xdut.snk0) v(xdut.snk1) v(xdut.snk2)

.control
* End the run once the scored steps are complete
* src2 rises at code +4, first at clock 16, where scoring begins, and again at clock 128, where
* the next profile begins. The run stops 700 ns after that second rise, which leaves at least two
* periods of code +4 at the slowest corner. The levels are 0.5 V, below half of the lowest supply.
* Each resume is guarded, because resume after a finished run starts the whole run again.
stop when v(xdut.src2) > 0.5 when time > 1u
tran 2n 48u 0 5n
delete all
stop when v(xdut.src2) < 0.5
if time[length(time) - 1] < 47.9u
  resume
end
delete all
stop when v(xdut.src2) > 0.5
if time[length(time) - 1] < 47.9u
  resume
end
delete all
let until = time[length(time) - 1] + 700n
stop when time > $&until
if time[length(time) - 1] < 47.9u
  resume
end

* Report the solver statistics
rusage all

* Write the profile signals
let tick = v(xdut.tick)
let src0 = v(xdut.src0)
let src1 = v(xdut.src1)
let src2 = v(xdut.src2)
let snk0 = v(xdut.snk0)
let snk1 = v(xdut.snk1)
let snk2 = v(xdut.snk2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata profile.dat v(en) v(clk_out) tick src0 src1 src2 snk0 snk1 snk2
.endc

.end
