.subckt coil a b l=1n
.param q=10 f0=1.95e9
lcoil a loss {l}
rloss loss b {6.283185307*f0*l/q}  $ series loss of a q of 10 at the carrier
.ends coil
