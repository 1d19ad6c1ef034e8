LDO error amplifier alone, open-loop gain
VIN VIN 0 {vdd}
VINP INP 0 dc 1.25 ac 1
IIB VIN IB 10u
XEA VIN 0 INP INM OUT IB ldo_ea

* DC servo holds OUT near its operating level in the LDO; its 1e9 s filter opens the loop above 1 nHz
VCM cm 0 1.25
VSETP setp 0 1.8
RSERVO OUT filtered 1g
CSERVO filtered 0 1
EINM INM cm filtered setp 0.001

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 10 0.01 100meg
wrdata ea.dat v(out)
.endc
.end
