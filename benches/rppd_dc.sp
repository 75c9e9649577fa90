* rppd_2k resistance at 10 uA
Xdut plus 0 0 rppd_2k
Iforce 0 plus 10u

.control
op
let r = v(plus) / 10u
echo "r_ohm = $&r"
.endc
.end
