Tian probe on a loop whose gain dips below 1 and comes back
* forward path: transconductor into R1 C1, three buffered lead sections
G1 n1 0 c 0 1.1e-3
R1 n1 0 1e6
C1 n1 0 10e-9
E1 a1 0 n1 0 100
RA1 a1 b1 99e3
CA1 a1 b1 33.7e-12
RB1 b1 0 1e3
E2 a2 0 b1 0 100
RA2 a2 b2 99e3
CA2 a2 b2 33.7e-12
RB2 b2 0 1e3
E3 a3 0 b2 0 100
RA3 a3 b3 99e3
CA3 a3 b3 33.7e-12
RB3 b3 0 1e3
E4 x 0 b3 0 1

* driving side
RO x vout 1e3
CL vout 0 70e-12

* probe
Vtian vout vsense dc 0 ac 0
Itian 0 vsense dc 0 ac 0

* sensing side
RS vsense 0 10e3
R3 vsense c 100
C3 c 0 33.3e-9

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
