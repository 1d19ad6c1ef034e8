Tian probe on a three-pole RC loop
* forward path
G1 n1 0 c 0 1e-3
R1 n1 0 1e6
C1 n1 0 159e-12
E2 x 0 n1 0 1

* driving side
RO x vout 1e3
CL vout 0 150e-12

* probe
Vtian vout vsense dc 0 ac 0
Itian 0 vsense dc 0 ac 0

* sensing side
RS vsense 0 10e3
R3 vsense c 1e3
C3 c 0 15.9e-12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
alter vtian acmag=1
ac dec 50 1 1e9
wrdata tian_v.dat v(vsense) i(vtian)
alter vtian acmag=0
alter itian acmag=1
ac dec 50 1 1e9
wrdata tian_i.dat v(vsense) i(vtian)
.endc
.end
