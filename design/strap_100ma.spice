* TopMetal1 to TopMetal2 strap for 100 mA: one net, labelled a at both ends
.subckt strap_100ma a
.ends strap_100ma
