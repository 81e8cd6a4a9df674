Comparator, latch and buffer delay at three supplies

* Threshold path as in the oscillator, driven by an ideal ramp at the range-A slope
.subckt tdpath ramp clk en vdd
xref vref en pbias ng ng vdd 0 ref
xbias pbias vh nsh vsrc vsnk nbias vcas vdd 0 bias
xlad vh vl 0 ladder
xmsh nsh nsh 0 0 sg13_lv_nmos w=16u l=8u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xchi ramp vh hi nbias vdd 0 comp_hi
xclo ramp vl lo pbias vdd 0 comp_lo
xlat hi lo en 0 dir range_q vdd 0 latch
xbuf dir clk vdd 0 buffer
vref vrs 0 0.3
rref vrs vref 10k
cvref vref 0 1p
* Switch gates that the latch drives in the core
cdir dir 0 8f
.ends tdpath

* 3.4 mV/ns between 0.22 and 0.74 V, twice, after the bias has settled
vramp ramp 0 pwl(0 0.22 1u 0.22 1.153u 0.74 1.306u 0.22 1.5u 0.22 1.653u 0.74 1.806u 0.22)

vlo vddlo 0 1.08
vnom vddnom 0 1.2
vhi vddhi 0 1.32
xlo ramp clklo vddlo vddlo tdpath
xnom ramp clknom vddnom vddnom tdpath
xhi ramp clkhi vddhi vddhi tdpath
c1 clklo 0 53f
c2 clknom 0 53f
c3 clkhi 0 53f

.include $ROOT/benches/transient_options.sp
.save v(ramp) v(clklo) v(clknom) v(clkhi) v(xlo.vh) v(xlo.vl) v(xnom.vh) v(xnom.vl) v(xhi.vh) v(xhi.vl)

.control
* comp_lo's tail headroom at 1.08 V, with the ramp 30 mV below V_L as at its trip
op
let vds = @n.xlo.xclo.xmt.nsg13_lv_pmos[vds]
let vdss = @n.xlo.xclo.xmt.nsg13_lv_pmos[vdss]
let margin = 1000 * (vds - vdss)
let vdsmv = 1000 * vds
echo "tail_lo_vds_mv = $&vdsmv"
echo "tail_lo_margin_mv = $&margin"

tran 0.1n 1.9u

* Delay from each threshold crossing of the second ramp to the clock edge
meas tran hlo when v(ramp)=v(xlo.vh) rise=1 td=1.5u
meas tran hnom when v(ramp)=v(xnom.vh) rise=1 td=1.5u
meas tran hhi when v(ramp)=v(xhi.vh) rise=1 td=1.5u
meas tran llo when v(ramp)=v(xlo.vl) fall=1 td=1.6u
meas tran lnom when v(ramp)=v(xnom.vl) fall=1 td=1.6u
meas tran lhi when v(ramp)=v(xhi.vl) fall=1 td=1.6u
meas tran chlo when v(clklo)=0.54 fall=1 td=1.5u
meas tran chnom when v(clknom)=0.6 fall=1 td=1.5u
meas tran chhi when v(clkhi)=0.66 fall=1 td=1.5u
meas tran cllo when v(clklo)=0.54 rise=1 td=1.6u
meas tran clnom when v(clknom)=0.6 rise=1 td=1.6u
meas tran clhi when v(clkhi)=0.66 rise=1 td=1.6u
let td_hi = 1e9 * (chnom - hnom)
let td_lo = 1e9 * (clnom - lnom)
let dhi = 1e9 * abs((chhi - hhi) - (chlo - hlo))
let dlo = 1e9 * abs((clhi - lhi) - (cllo - llo))
let change = dhi
if dlo > dhi
  let change = dlo
end
echo "td_hi_ns = $&td_hi"
echo "td_lo_ns = $&td_lo"
echo "td_hi_change_ns = $&dhi"
echo "td_lo_change_ns = $&dlo"
echo "td_change_ns = $&change"
.endc

.end
