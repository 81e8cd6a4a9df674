rppd segment sweep

* Candidate segments, w = 0.5 um
xs05 n05 0 0 rppd w=0.5e-6 l=0.5e-6 b=0
xs10 n10 0 0 rppd w=0.5e-6 l=1e-6 b=0
xs15 n15 0 0 rppd w=0.5e-6 l=1.5e-6 b=0
xs20 n20 0 0 rppd w=0.5e-6 l=2e-6 b=0
xs30 n30 0 0 rppd w=0.5e-6 l=3e-6 b=0
xs40 n40 0 0 rppd w=0.5e-6 l=4e-6 b=0

* Plain long resistor for comparison
xlong nlong 0 0 rppd w=0.5e-6 l=60e-6 b=0

* Force 10 mV so self-heating and the field term stay out
v05 n05 0 dc 0.01
v10 n10 0 dc 0.01
v15 n15 0 dc 0.01
v20 n20 0 dc 0.01
v30 n30 0 dc 0.01
v40 n40 0 dc 0.01
vlong nlong 0 dc 0.01

.control
* Measure at the corner temperature
op
let r05 = 0.01/(-i(v05))
let r10 = 0.01/(-i(v10))
let r15 = 0.01/(-i(v15))
let r20 = 0.01/(-i(v20))
let r30 = 0.01/(-i(v30))
let r40 = 0.01/(-i(v40))
let rlong = 0.01/(-i(vlong))

* Split heads from body with two lengths, since the body scales with l and the heads do not
let head = (4*r10 - 1*r40)/(4 - 1)
let body10 = r10 - head
let share05 = 100*head/r05
let share10 = 100*head/r10
let share15 = 100*head/r15
let share20 = 100*head/r20
echo "head_ohm = $&head"
echo "body_ohm = $&body10"
echo "segment_ohm = $&r10"
echo "head_share_pct = $&share10"
echo "seg05_ohm = $&r05"
echo "seg10_ohm = $&r10"
echo "seg15_ohm = $&r15"
echo "seg20_ohm = $&r20"
echo "seg30_ohm = $&r30"
echo "seg40_ohm = $&r40"
echo "long_ohm = $&rlong"
echo "share05_pct = $&share05"
echo "share15_pct = $&share15"
echo "share20_pct = $&share20"

* Repeat at both ends of the temperature range
option temp=-20
op
let c05 = 0.01/(-i(v05))
let c10 = 0.01/(-i(v10))
let c15 = 0.01/(-i(v15))
let c20 = 0.01/(-i(v20))
let clong = 0.01/(-i(vlong))
echo "seg05_cold_ohm = $&c05"
echo "seg10_cold_ohm = $&c10"
echo "seg15_cold_ohm = $&c15"
echo "seg20_cold_ohm = $&c20"
echo "long_cold_ohm = $&clong"

option temp=110
op
let h05 = 0.01/(-i(v05))
let h10 = 0.01/(-i(v10))
let h15 = 0.01/(-i(v15))
let h20 = 0.01/(-i(v20))
let hlong = 0.01/(-i(vlong))
echo "seg05_hot_ohm = $&h05"
echo "seg10_hot_ohm = $&h10"
echo "seg15_hot_ohm = $&h15"
echo "seg20_hot_ohm = $&h20"
echo "long_hot_ohm = $&hlong"
.endc

.end
