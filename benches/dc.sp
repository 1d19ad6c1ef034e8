LDO DC: load and line regulation, no-load current and output error
VIN VIN 0 {vdd}
VREF VREF 0 1.25
XDUT VIN VOUT VOUT VREF 0 ldo
* Without a guess, the operating point of one mismatch sample (seed 12 at tt) lands on a solution
* with VOUT at -3.2 V and 2.7 A through the drain junctions on VOUT. The start-up benches judge the
* real power-up, so the op starts from the regulated output here.
.nodeset v(VOUT)=2.5
* load current set by VSET, falling to zero as VOUT nears ground
VSET set 0 0
BLOAD VOUT 0 I=v(set)*tanh(v(VOUT)/0.1)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* load sweep
dc VSET 0 0.1 0.01
let iin = -i(vin)
wrdata load.dat v(vout) iin

* line sweep at 100 mA
alter VSET dc=0.1
dc VIN 3.0 3.6 0.05
wrdata line.dat v(vout)

* operating points for the headroom table
alter VSET dc=0
op
let vpg_0ma = v(xdut.vpg)
let va_0ma = v(xdut.va)
let vea_0ma = v(xdut.vea)
print vpg_0ma va_0ma vea_0ma
alter VSET dc=0.1
op
let vpg_100ma = v(xdut.vpg)
let va_100ma = v(xdut.va)
let vea_100ma = v(xdut.vea)
print vpg_100ma va_100ma vea_100ma
.endc
.end
