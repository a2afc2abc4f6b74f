* ==============================================================================
* ddel.sp    data delay matching the recovered clock path
* ==============================================================================
* Each edge toggle runs through its own copy of the clock path, so a bit
* narrower than the copies' own edges still reaches dd, and dxor joins the
* two again. Each clock edge then lands half a UI after the data edge it follows.

.subckt ddel d hold c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 band nbias dd vdd vss

xsplit d hold tr tf vdd vss esplit
xchr   tr c7 c8 c9 c10 band nbias rx rxb vdd vss dchain
xchf   tf c7 c8 c9 c10 band nbias fx fxb vdd vss dchain
xout   rx rxb fx fxb dd vdd vss dxor

* routes
ctr    tr  vss '2f*cscale*wscale'
ctf    tf  vss '2f*cscale*wscale'
crx    rx  vss '2f*cscale*wscale'
crxb   rxb vss '2f*cscale*wscale'
cfx    fx  vss '2f*cscale*wscale'
cfxb   fxb vss '2f*cscale*wscale'

.ends ddel
