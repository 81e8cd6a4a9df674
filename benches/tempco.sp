Centre-frequency drift over temperature, range A, code 0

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
.save v(clk_out) v(half)

.control
* Mean frequency over eight clocks after 5 us at each temperature, kept as
* variables because every run starts a new plot
option temp=25
tran 1n 8u 0 0.5n
meas tran a1 when v(clk_out)=v(half) rise=1 td=5u
meas tran a2 when v(clk_out)=v(half) rise=9 td=5u
let fnom = 8 / (a2 - a1)
set fnom = "$&fnom"

option temp=-20
tran 1n 8u 0 0.5n
meas tran c1 when v(clk_out)=v(half) rise=1 td=5u
meas tran c2 when v(clk_out)=v(half) rise=9 td=5u
let fcold = 8 / (c2 - c1)
set fcold = "$&fcold"

option temp=110
tran 1n 8u 0 0.5n
meas tran h1 when v(clk_out)=v(half) rise=1 td=5u
meas tran h2 when v(clk_out)=v(half) rise=9 td=5u
let fhot = 8 / (h2 - h1)
set fhot = "$&fhot"

* Largest departure from the 25 C frequency
let dcold = 100 * abs($fcold / $fnom - 1)
let dhot = 100 * abs($fhot / $fnom - 1)
let drift = dcold
if dhot > dcold
  let drift = dhot
end
let fnom_mhz = $fnom / 1e6
let fcold_mhz = $fcold / 1e6
let fhot_mhz = $fhot / 1e6
echo "f_25c_mhz = $&fnom_mhz"
echo "f_cold_mhz = $&fcold_mhz"
echo "f_hot_mhz = $&fhot_mhz"
echo "drift_pct = $&drift"
.endc

.end
