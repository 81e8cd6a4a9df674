Frequency against supply and idle current, range A, code 0

.include $ROOT/cells/osc.sp

* One oscillator for each supply, each with its own sources
vdd vdd 0 1.2
vlo vddlo 0 1.08
vhi vddhi 0 1.32
vref vrs 0 0.3
rref vrs vref 10k
rref2 vrs vref2 10k
rref3 vrs vref3 10k
cvref vref 0 1p
cvref2 vref2 0 1p
cvref3 vref3 0 1p
ven ens 0 pwl(0 0 100n 0 101n 1.2)
ren ens en 1k
venl ensl 0 pwl(0 0 100n 0 101n 1.08)
renl ensl enl 1k
venh ensh 0 pwl(0 0 100n 0 101n 1.32)
renh ensh enh 1k
vlow lows 0 0
rlow lows low 1k

xnom vref en low low low low low low low clk vdd 0 osc
xlo vref2 enl low low low low low low low clklo vddlo 0 osc
xhi vref3 enh low low low low low low low clkhi vddhi 0 osc

* Output loads, 50 fF plus the controller's clock pin
c1 clk 0 53f
c2 clklo 0 53f
c3 clkhi 0 53f

.include $ROOT/benches/transient_options.sp

* Start each copy's operating point from the disabled state, with its bias lines off
* Without these the operating point at tt failed gmin and source stepping, with the 1.32 V copy's
* ladder past its vmax, and ngspice fell back to a transient one.
.nodeset v(xnom.xbias.pbf)=1.2 v(xnom.vsrc)=1.2 v(xnom.vsnk)=0
.nodeset v(xlo.xbias.pbf)=1.08 v(xlo.vsrc)=1.08 v(xlo.vsnk)=0
.nodeset v(xhi.xbias.pbf)=1.32 v(xhi.vsrc)=1.32 v(xhi.vsnk)=0
.save v(clk) v(clklo) v(clkhi) i(vdd)

.control
tran 1n 8u 0 0.5n

* Mean period over the eight clocks after 5 us, when the bias and the C_B plate reference have settled
meas tran t1 when v(clk)=0.6 rise=1 td=5u
meas tran t2 when v(clk)=0.6 rise=9 td=5u
meas tran l1 when v(clklo)=0.54 rise=1 td=5u
meas tran l2 when v(clklo)=0.54 rise=9 td=5u
meas tran h1 when v(clkhi)=0.66 rise=1 td=5u
meas tran h2 when v(clkhi)=0.66 rise=9 td=5u
let fnom = 8 / (t2 - t1)
let flo = 8 / (l2 - l1)
let fhi = 8 / (h2 - h1)

* Change across the whole supply range, highest less lowest of the three over the nominal
let f = vector(3)
let f[0] = fnom
let f[1] = flo
let f[2] = fhi
let fchange = 100 * (vecmax(f) - vecmin(f)) / fnom

* Idle current over the same whole clocks at 1.2 V
meas tran iavg avg i(vdd) from=t1 to=t2
let idd = -1e6 * iavg
let fnom_mhz = fnom / 1e6
let flo_mhz = flo / 1e6
let fhi_mhz = fhi / 1e6
echo "f_nom_mhz = $&fnom_mhz"
echo "f_lo_mhz = $&flo_mhz"
echo "f_hi_mhz = $&fhi_mhz"
echo "fchange_pct = $&fchange"
echo "idd_ua = $&idd"
.endc

.end
