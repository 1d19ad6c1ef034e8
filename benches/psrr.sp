LDO PSRR from VIN at 100 mA
VIN VIN 0 dc {vdd} ac 1
VREF VREF 0 1.25
XDUT VIN VOUT VOUT VREF 0 ldo
CL VOUT 0 200p
BLOAD VOUT 0 I=0.1*tanh(v(VOUT)/0.1)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 10 10 10meg
wrdata psrr.dat v(vout)
.endc
.end
