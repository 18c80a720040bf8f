* twin of xr in bias_reference, so the reference current reads as v(rsrc) times i(vrtwin) at any corner
xrtwin rtwin 0 0 rppd w=1u l=9.2u
vrtwin rtwin 0 1
