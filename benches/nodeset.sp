* PARQ bench first guesses for the divider's inner nodes

* From a poor start the res_xhigh_po segments can settle at kilovolts, where their
* voltage coefficient makes the resistance negative (one 30 mA mismatch sample of the
* loop bench found fb at -8.6 kV). Each tap gets its share of 1.2 V.
.nodeset v(xdut.xbody.xdiv.a1)=1.1625
.nodeset v(xdut.xbody.xdiv.a2)=1.1250
.nodeset v(xdut.xbody.xdiv.a3)=1.0875
.nodeset v(xdut.xbody.xdiv.a4)=1.0500
.nodeset v(xdut.xbody.xdiv.a5)=1.0125
.nodeset v(xdut.xbody.xdiv.a6)=0.9750
.nodeset v(xdut.xbody.xdiv.a7)=0.9375
.nodeset v(xdut.xbody.xdiv.a8)=0.9000
.nodeset v(xdut.xbody.xdiv.a9)=0.8625
.nodeset v(xdut.xbody.xdiv.a10)=0.8250
.nodeset v(xdut.xbody.xdiv.a11)=0.7875
.nodeset v(xdut.xbody.xdiv.a12)=0.7500
.nodeset v(xdut.xbody.xdiv.a13)=0.7125
.nodeset v(xdut.xbody.xdiv.a14)=0.6750
.nodeset v(xdut.xbody.xdiv.a15)=0.6375
.nodeset v(xdut.xbody.xdiv.b1)=0.5625
.nodeset v(xdut.xbody.xdiv.b2)=0.5250
.nodeset v(xdut.xbody.xdiv.b3)=0.4875
.nodeset v(xdut.xbody.xdiv.b4)=0.4500
.nodeset v(xdut.xbody.xdiv.b5)=0.4125
.nodeset v(xdut.xbody.xdiv.b6)=0.3750
.nodeset v(xdut.xbody.xdiv.b7)=0.3375
.nodeset v(xdut.xbody.xdiv.b8)=0.3000
.nodeset v(xdut.xbody.xdiv.b9)=0.2625
.nodeset v(xdut.xbody.xdiv.b10)=0.2250
.nodeset v(xdut.xbody.xdiv.b11)=0.1875
.nodeset v(xdut.xbody.xdiv.b12)=0.1500
.nodeset v(xdut.xbody.xdiv.b13)=0.1125
.nodeset v(xdut.xbody.xdiv.b14)=0.0750
.nodeset v(xdut.xbody.xdiv.b15)=0.0375
