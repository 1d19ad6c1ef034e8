LDO loop gain by a Tian probe between VOUT and VSENSE, 200 pF, load {iload}
.param iload=0

VIN VIN 0 {vdd}
VREF VREF 0 1.25
XDUT VIN VOUT VSENSE VREF 0 ldo
CL VOUT 0 200p
* load falls to zero as VOUT nears ground
BLOAD VOUT 0 I={iload}*tanh(v(VOUT)/0.1)

* probe: VOUT drives, VSENSE senses
Vtian VOUT VSENSE dc 0 ac 0
Itian 0 VSENSE dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* voltage injection
alter vtian acmag=1
ac dec 20 1 10g
wrdata tian_v.dat v(vsense) i(vtian)

* current injection
alter vtian acmag=0
alter itian acmag=1
ac dec 20 1 10g
wrdata tian_i.dat v(vsense) i(vtian)
.endc
.end
