* LDO cut short before its .ends
.subckt parray_pass D G S
XM1 D G S S sg13_hv_pmos w=4800u l=0.45u ng=480
.ends parray_pass

.subckt ldo VIN VOUT VSENSE VREF VSS
XPASS VOUT vpg VIN parray_pass
XMLS VSS va vpg vpg sg13_hv_pmos w=72u l=0.45u ng=8
