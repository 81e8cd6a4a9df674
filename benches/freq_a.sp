Centre frequency and deviation, range A

.include $ROOT/cells/osc.sp

* Supply and bench sources through real impedances
vdd vdd 0 {vdd}
vref vrs 0 0.3
rref vrs vref 10k
cvref vref 0 1p
ven ens 0 pwl(0 0 100n 0 101n {vdd})
ren ens en 1k
vrange rs 0 0
rrange rs range 1k
vhi his 0 {vdd}
rhi his hi 1k
vlo los 0 0
rlo los lo 1k

* Code 0, +7 and -7
x0 vref en range lo lo lo lo lo lo clk0 vdd 0 osc
xp vref en range hi hi hi lo lo lo clkp vdd 0 osc
xm vref en range lo lo lo hi hi hi clkm vdd 0 osc

* Output loads, 50 fF plus the controller's clock input
c0 clk0 0 55f
cp clkp 0 55f
cm clkm 0 55f

.include $ROOT/benches/transient_options.sp
.save v(clk0) v(clkp) v(clkm)

.control
tran 1n 5u 0 0.5n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata freq.dat v(clk0) v(clkp) v(clkm)
.endc

.end
