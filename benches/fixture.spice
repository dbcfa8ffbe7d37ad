* bench parts around the macro

* photodiode: 0.3 pF and 50 Ohm; bond wire 1 nH with Q 20 at 400 MHz
* the photocurrent source goes from vpd to pd in the bench
.subckt photodiode vpd pd pad
cpd vpd pd 0.3p
rpd pd wire 50
lbond wire bond 1n
rbond bond pad 0.126
.ends photodiode

* bond pad of the chip's ring with its route to the macro pin, the same on pad_in and pad_rep;
* route adds the capacitance of a longer route on one pin
.subckt ring_pad pin route=0
cpad pin 0 {100f + route}
.ends ring_pad

* reference current from a mirror with 5 MOhm output resistance
.subckt iref_source vdd out
iref vdd out dc 10u
rout vdd out 5meg
.ends iref_source

* trim pins driven from the supply through a logic driver's output resistance
.subckt trim_pins vdd vss t4 t3 t2 t1 t0 code=0
.param u = {code < 0 ? code + 32 : code}
.param b4 = {floor(u/16) - 2*floor(u/32)}
.param b3 = {floor(u/8) - 2*floor(u/16)}
.param b2 = {floor(u/4) - 2*floor(u/8)}
.param b1 = {floor(u/2) - 2*floor(u/4)}
.param b0 = {u - 2*floor(u/2)}
e4 d4 vss vdd vss {b4}
e3 d3 vss vdd vss {b3}
e2 d2 vss vdd vss {b2}
e1 d1 vss vdd vss {b1}
e0 d0 vss vdd vss {b0}
r4 d4 t4 1k
r3 d3 t3 1k
r2 d2 t2 1k
r1 d1 t1 1k
r0 d0 t0 1k
.ends trim_pins
