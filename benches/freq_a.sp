Centre frequency and deviation, range A

.include $ROOT/cells/osc.sp

* Code changes, after start-up and its settling, then every 2.6 us
.param tplus=7.8u tminus=10.4u

* Supply and bench sources through real impedances
vdd vdd 0 {vdd}
vref vrs 0 0.3
rref vrs vref 10k
cvref vref 0 1p
ven ens 0 pwl(0 0 100n 0 101n {vdd})
ren ens en 1k
vrange rs 0 0
rrange rs range 1k

* Code 0, then +7, then -7, with 1 ns edges
vsrc srcs 0 pwl(0 0 {tplus} 0 {tplus + 1n} {vdd} {tminus} {vdd} {tminus + 1n} 0)
vsnk snks 0 pwl(0 0 {tminus} 0 {tminus + 1n} {vdd})
rsrc0 srcs src0 1k
rsrc1 srcs src1 1k
rsrc2 srcs src2 1k
rsnk0 snks snk0 1k
rsnk1 snks snk1 1k
rsnk2 snks snk2 1k

x1 vref en range src0 src1 src2 snk0 snk1 snk2 clk vdd 0 osc

* Output load, 50 fF plus the controller's clock input
cclk clk 0 55f

.include $ROOT/benches/transient_options.sp
.save v(clk) v(srcs) v(snks)

.control
tran 1n 13u 0 0.5n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata freq.dat v(clk) v(srcs) v(snks)
.endc

.end
