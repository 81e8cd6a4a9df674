* Code 0 of each range on transistors, for the model's agreement

* Supply and reference through real impedances
vdd vdd 0 {vdd}
vref vrs 0 0.3
rref vrs vref 10k
cvref vref 0 1p

* The reference is enabled from the operating point, so only the ramp, latch and range register
* start at en. That leaves the settling of the filtered bias lines out of the run.
vrefen refens 0 {vdd}
rrefen refens refen 1k
ven ens 0 pwl(0 0 10n 0 11n {vdd})
ren ens en 1k
* Range pin, selected by vselect (0 for A, 1 for B)
vselect select 0 0
brange rs 0 v = {vdd} * v(select)
rrange rs range 1k

* Codes held at 0 through the controller's drive impedance
vcode codes 0 0
rsrc0 codes src0 1k
rsrc1 codes src1 1k
rsrc2 codes src2 1k
rsnk0 codes snk0 1k
rsnk1 codes snk1 1k
rsnk2 codes snk2 1k

* Oscillator as in osc.sp, with the enable of the reference apart
xref vref refen pbias ng ng vdd 0 ref
xbias pbias vh nsh vsrc vsnk nbias vcas vdd 0 bias
xlad vh vl 0 ladder
xsrc src0 src1 src2 vsrc nsh vdd 0 steer_src
xsnk snk0 snk1 snk2 vsnk nsh vdd 0 steer_snk
xcore ramp dir nsh vcas range_q en vdd 0 core
xchi ramp vh hi nbias vdd 0 comp_hi
xclo ramp vl lo pbias vdd 0 comp_lo
xlat hi lo en range dir range_q vdd 0 latch
xbuf dir clk vdd 0 buffer

* Estimated wire loads of the top-level routes, as in osc.sp
cw1 nsh 0 5f
cw2 vh 0 10f
cw3 vl 0 10f
cw4 hi 0 3f
cw5 lo 0 3f
cw6 pbias 0 10f
cw10 ng 0 3f
cw7 nbias 0 5f
cw8 vsrc 0 5f
cw9 vsnk 0 5f
cw11 vcas 0 5f
cw12 ramp 0 10f

* Output load, 50 fF plus the controller's clock input
cclk clk 0 55f

.nodeset v(vsrc)=0.7 v(vsnk)=0.5 v(xbias.pbf)=0.6
.include $ROOT/benches/transient_options.sp
.save v(clk)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* Range A, after the first charge ramp in range B and the plate's settling
tran 1n 4u 0 0.5n
wrdata tran_a.dat v(clk)

* Range B
alter vselect dc = 1
tran 1n 6u 0 0.5n
wrdata tran_b.dat v(clk)
.endc

.end
