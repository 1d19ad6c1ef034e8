LDO start-up: VIN ramps from 0 to the corner supply in 10 us, zero load
VIN VIN 0 pwl(0 0 10u {vdd})
VREF VREF 0 1.25
XDUT VIN VOUT VOUT VREF 0 ldo
CL VOUT 0 200p

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 10n 80u 0 20n
wrdata startup.dat v(vout) v(vin)
.endc
.end
