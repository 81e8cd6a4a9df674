rppd segment sweep
xr1 a 0 0 rppd w=0.5e-6 l=1e-6 b=0
va a 0 dc 0.1
.control
op
let r = 0.1/(-i(va))
echo "r1_ohm = $&r"
.endc
.end
