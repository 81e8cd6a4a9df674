Sink steering array steps

* Supply and unit bias, a kit NMOS diode like the unit sink
vdd vdd 0 {vdd}
ibias vdd vbias 45n
xmd vbias vbias 0 0 sg13_lv_nmos w=1u l=16u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Shared node held near the diode's gate voltage, sensed on the way in
vnsh nshx 0 0.5
rnsh nshx nsense 1k
vsense nsh nsense 0

xdut b0 b1 b2 vbias nsh vdd 0 steer_snk

* Swept code through 1 kOhm bit drivers
vcode code 0 0
bs0 s0x 0 v = {vdd} * (v(code) - 2 * floor(v(code) / 2 + 0.01))
bs1 s1x 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
bs2 s2x 0 v = {vdd} * floor(v(code) / 4 + 0.01)
rs0 s0x b0 1k
rs1 s1x b1 1k
rs2 s2x b2 1k

.control
dc vcode 0 7 1
let current = -i(vsense)
let step = current[1,7] - current[0,6]
let wrong = 7 * mean(step le 0)
let unit_na = 1e9 * (current[7] - current[0]) / 7
echo "steps_wrong = $&wrong"
echo "unit_na = $&unit_na"
.endc

.end
