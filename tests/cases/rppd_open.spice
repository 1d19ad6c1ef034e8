* rppd_s16 with port A left open
.subckt rppd_s16 A B SUB
X0 n1 B SUB rppd l=40u w=1u
.ends rppd_s16
