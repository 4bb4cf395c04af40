* Bench shunt model
* The shunt voltage follows V(CTRL), SN sits VGND above VSS, and each
* sense line has the shunt's own milliohms plus 2 Ohm of board and bond wire.
.subckt shunt_model SP SN VSS CTRL vgnd=0
ESH PI NI CTRL VSS 1
VGN NI VSS {vgnd}
RSP PI SP 2
RSN NI SN 2
CSP SP VSS 2p
CSN SN VSS 2p
.ends shunt_model
