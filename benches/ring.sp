* ring: the ring alone on a rail from a voltage source, at 0.5 and 1.1 V (frequency plan record)
* the ring and its cell as netlisted, outside any listed cell
.include $ROOT/build/ilixor_xor.spice
.include $ROOT/spice/ilixor_ring.spice
Vrail rail 0 0.5
XR rail 0 tap ilixor_ring
* the buffer's input on the tap, as its copy (the dummy) loads stages 1-4
XDT tap rail 0 ilixor_ring_dummy
.ic v(xr.n1)=0
.options num_threads=1
.control
set wr_singlescale
set wr_vecnames
save v(tap) i(Vrail)
tran 1n 6u 0 1n
wrdata ring_0p5.dat v(tap) i(Vrail)
alter Vrail dc=1.1
tran 10p 120n 0 10p
wrdata ring_1p1.dat v(tap) i(Vrail)
.endc
.end
