* twin of xr in bias_reference, so the reference current reads as v(rsrc) times i(vrtwin) at any corner
xrtwin rtwin rtwin_split 0 rppd w=1u l=4.6u
xrtwin_sil rtwin_split 0 0 rsil w=0.5u l=87.5u
vrtwin rtwin 0 1
