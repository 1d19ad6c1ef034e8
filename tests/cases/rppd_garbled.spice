* rppd_s16 calling a subcircuit that does not exist
.subckt rppd_s16 A B SUB
X0 A B SUB rppd_unknown l=40u w=1u
.ends rppd_s16
