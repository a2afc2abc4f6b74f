* ==============================================================================
* ddel.sp    data delay matching the recovered clock path
* ==============================================================================
* Each edge toggle runs through its own copy of the clock path, so a bit
* narrower than the copies' own edges still reaches dd, and dxor joins the
* two again. Each clock edge then lands half a UI after the data edge it follows.
* The rising chain copies ring A and runs on its code, the falling chain ring B's.

.subckt ddel d hold ca0 ca1 ca2 ca3 ca4 ca5 ca6 ca7 ca8 ca9 ca10
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 band nbias dd vdd vss

xsplit d hold tr tf vdd vss esplit
xchr   tr ca7 ca8 ca9 ca10 band nbias rx rxb vdd vss dchain
xchf   tf cb7 cb8 cb9 cb10 band nbias fx fxb vdd vss dchain
xout   rx rxb fx fxb dd vdd vss dxor

* routes
ctr    tr  vss '2f*cscale*wscale'
ctf    tf  vss '2f*cscale*wscale'
crx    rx  vss '2f*cscale*wscale'
crxb   rxb vss '2f*cscale*wscale'
cfx    fx  vss '2f*cscale*wscale'
cfxb   fxb vss '2f*cscale*wscale'

.ends ddel
