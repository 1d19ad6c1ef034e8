LDO sampled bench: no-load current, loop gain at 0 and 1 mA, load step 0 to 100 mA and back, 200 pF
.param ifrom=0 ito=0

VIN VIN 0 {vdd}
VREF VREF 0 1.25
XDUT VIN VOUT VSENSE VREF 0 ldo
* A mismatch sample once found an operating point with VOUT far below ground (see the dc bench),
* so every op starts from the regulated output.
.nodeset v(VOUT)=2.5
CL VOUT 0 200p
* load current follows the ramp and falls to zero as VOUT nears ground
VRAMP ramp 0 pwl(0 {ifrom} 0.2u {ifrom} 0.3u {ito} 5u {ito})
BLOAD VOUT 0 I=v(ramp)*tanh(v(VOUT)/0.1)

* Tian probe: a short at DC and nothing in the transient
Vtian VOUT VSENSE dc 0 ac 0
Itian 0 VSENSE dc 0 ac 0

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
let iin0 = -op1.vin#branch
let vout1 = v(vout)
let iin1 = -i(vin)
let iload1 = 0.1*tanh(v(vout)/0.1)
wrdata op.dat vout0 vout1 iin0 iin1 iload1

* loop gain at 0 mA
alterparam ifrom=0
alterparam ito=0
reset
alter vtian acmag=1
ac dec 20 1 10g
wrdata tian_v_0ma.dat v(vsense) i(vtian)
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1 10g
wrdata tian_i_0ma.dat v(vsense) i(vtian)

* loop gain at 1 mA
alterparam ifrom=1m
alterparam ito=1m
reset
alter vtian acmag=1
ac dec 20 1 10g
wrdata tian_v_1ma.dat v(vsense) i(vtian)
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1 10g
wrdata tian_i_1ma.dat v(vsense) i(vtian)

* rising edge from the 0 mA operating point
alterparam ifrom=0
alterparam ito=0.1
reset
save v(vout)
tran 1n 4.5u 0 2n
wrdata rise.dat v(vout)

* falling edge from the 100 mA operating point
alterparam ifrom=0.1
alterparam ito=0
reset
save v(vout)
tran 1n 4.5u 0 2n
wrdata fall.dat v(vout)
.endc
.end
