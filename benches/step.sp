LDO load step 0 to 100 mA and back, 100 ns edges, 200 pF
.param ifrom=0 ito=0.1

VIN VIN 0 {vdd}
VREF VREF 0 1.25
XDUT VIN VOUT VOUT VREF 0 ldo
CL VOUT 0 200p
* load current follows the ramp and falls to zero as VOUT nears ground
VRAMP ramp 0 pwl(0 {ifrom} 0.2u {ifrom} 0.3u {ito} 5u {ito})
BLOAD VOUT 0 I=v(ramp)*tanh(v(VOUT)/0.1)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* operating points of both loads
alterparam ifrom=0
alterparam ito=0
reset
op
alterparam ifrom=0.1
alterparam ito=0.1
reset
op
let vout0 = op1.v(vout)
let vout1 = v(vout)
let iin1 = -i(vin)
let iload1 = 0.1*tanh(v(vout)/0.1)
wrdata op.dat vout0 vout1 iin1 iload1

* rising edge from the 0 mA operating point
alterparam ifrom=0
alterparam ito=0.1
reset
tran 1n 4.5u 0 2n
wrdata rise.dat v(vout) v(xdut.vpg) v(xdut.va) v(xdut.vb) v(xdut.nf) v(xdut.vea)

* falling edge from the 100 mA operating point
alterparam ifrom=0.1
alterparam ito=0
reset
tran 1n 4.5u 0 2n
wrdata fall.dat v(vout) v(xdut.vpg) v(xdut.va) v(xdut.vb) v(xdut.nf) v(xdut.vea)
.endc
.end
