* Metal1 to Metal3 strap for 1 mA: one net, labelled a at both ends
.subckt strap_1ma a
.ends strap_1ma
