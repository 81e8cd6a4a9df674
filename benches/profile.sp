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

.include $ROOT/benches/transient_options.sp
.save v(en) v(clk_out) v(xdut.tick) v(xdut.src0) v(xdut.src1) v(xdut.src2) v(xdut.snk0) v(xdut.snk1) v(xdut.snk2)

.control
tran 2n 48u 0 0.5n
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
