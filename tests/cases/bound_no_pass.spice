* LDO whose pass device is not a subcircuit of the file
.subckt ldo VIN VOUT VSENSE VREF VSS
XPASS VOUT vpg VIN sg13_hv_pmos w=4800u l=0.45u ng=480
XMLS VSS va vpg vpg sg13_hv_pmos w=72u l=0.45u ng=8
.ends ldo
