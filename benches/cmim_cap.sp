* cmim array capacitance at 1 MHz, bottom plates grounded
Xsmall top4 0 cmim_4
Xdecap topd 0 cmim_decap
Vsmall top4 0 dc 0 ac 1
Vdecap topd 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let small = -imag(i(vsmall)) / (2 * pi * 1e6) * 1e15
let decap = -imag(i(vdecap)) / (2 * pi * 1e6) * 1e12
echo "cmim4_ff = $&small"
echo "decap_pf = $&decap"
.endc
.end
