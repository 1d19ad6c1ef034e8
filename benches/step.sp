LDO load step 0 to 100 mA and back, 100 ns edges, 200 pF
.param ifrom=0 ito=0.1

VIN VIN 0 {vdd}
VREF VREF 0 1.25
XDUT VIN VOUT VOUT VREF 0 ldo
CL VOUT 0 200p
* load current follows the ramp and falls to zero as VOUT nears ground
VRAMP ramp 0 pwl(0 {ifrom} 0.2u {ifrom} 0.3u {ito} 5u {ito})
BLOAD VOUT 0 I=v(ramp)*tanh(v(VOUT)/0.1)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* operating points of both loads
alterparam ifrom=0
alterparam ito=0
reset
op
alterparam ifrom=0.1
alterparam ito=0.1
reset
op
let vout0 = op1.v(vout)
let vout1 = v(vout)
let iin1 = -i(vin)
let iload1 = 0.1*tanh(v(vout)/0.1)
wrdata op.dat vout0 vout1 iin1 iload1

* rising edge from the 0 mA operating point
alterparam ifrom=0
alterparam ito=0.1
reset
* device currents as the kit's PSP model prints them, positive when on; the names are the
* schematic's, so an extracted netlist needs them renamed
save v(vout) v(xdut.vpg) v(xdut.va) v(xdut.vb) v(xdut.nf) v(xdut.vea) @n.xdut.xpass.xm1.nsg13_hv_pmos[ids] @n.xdut.xm1.nsg13_hv_pmos[ids] @n.xdut.xmt.nsg13_hv_nmos[ids] @n.xdut.xmtb.nsg13_hv_nmos[ids] @n.xdut.xmls.nsg13_hv_pmos[ids] @n.xdut.xmlsp.nsg13_hv_pmos[ids] @n.xdut.xmrd.nsg13_hv_pmos[ids] @n.xdut.xmf3.nsg13_hv_nmos[ids] @n.xdut.xmf4.nsg13_hv_nmos[ids] @n.xdut.xmd3.nsg13_hv_pmos[ids] @n.xdut.xmcg.nsg13_hv_nmos[ids] @n.xdut.xmrs.nsg13_hv_nmos[ids] @n.xdut.xmrl.nsg13_hv_nmos[ids] @n.xdut.xmrv.nsg13_hv_pmos[ids] @n.xdut.xmsp.nsg13_hv_pmos[ids] @n.xdut.xmsf.nsg13_hv_pmos[ids]
tran 1n 4.5u 0 2n
let i_mp = @n.xdut.xpass.xm1.nsg13_hv_pmos[ids]
let i_m1 = @n.xdut.xm1.nsg13_hv_pmos[ids]
let i_mt = @n.xdut.xmt.nsg13_hv_nmos[ids]
let i_mtb = @n.xdut.xmtb.nsg13_hv_nmos[ids]
let i_mls = @n.xdut.xmls.nsg13_hv_pmos[ids]
let i_mlsp = @n.xdut.xmlsp.nsg13_hv_pmos[ids]
let i_mrd = @n.xdut.xmrd.nsg13_hv_pmos[ids]
let i_mf3 = @n.xdut.xmf3.nsg13_hv_nmos[ids]
let i_mf4 = @n.xdut.xmf4.nsg13_hv_nmos[ids]
let i_md3 = @n.xdut.xmd3.nsg13_hv_pmos[ids]
let i_mcg = @n.xdut.xmcg.nsg13_hv_nmos[ids]
let i_mrs = @n.xdut.xmrs.nsg13_hv_nmos[ids]
let i_mrl = @n.xdut.xmrl.nsg13_hv_nmos[ids]
let i_mrv = @n.xdut.xmrv.nsg13_hv_pmos[ids]
let i_msp = @n.xdut.xmsp.nsg13_hv_pmos[ids]
let i_msf = @n.xdut.xmsf.nsg13_hv_pmos[ids]
wrdata rise.dat v(vout) v(xdut.vpg) v(xdut.va) v(xdut.vb) v(xdut.nf) v(xdut.vea) i_mp i_m1 i_mt i_mtb i_mls i_mlsp i_mrd i_mf3 i_mf4 i_md3 i_mcg i_mrs i_mrl i_mrv i_msp i_msf

* falling edge from the 100 mA operating point
alterparam ifrom=0.1
alterparam ito=0
reset
save v(vout) v(xdut.vpg) v(xdut.va) v(xdut.vb) v(xdut.nf) v(xdut.vea) @n.xdut.xpass.xm1.nsg13_hv_pmos[ids] @n.xdut.xm1.nsg13_hv_pmos[ids] @n.xdut.xmt.nsg13_hv_nmos[ids] @n.xdut.xmtb.nsg13_hv_nmos[ids] @n.xdut.xmls.nsg13_hv_pmos[ids] @n.xdut.xmlsp.nsg13_hv_pmos[ids] @n.xdut.xmrd.nsg13_hv_pmos[ids] @n.xdut.xmf3.nsg13_hv_nmos[ids] @n.xdut.xmf4.nsg13_hv_nmos[ids] @n.xdut.xmd3.nsg13_hv_pmos[ids] @n.xdut.xmcg.nsg13_hv_nmos[ids] @n.xdut.xmrs.nsg13_hv_nmos[ids] @n.xdut.xmrl.nsg13_hv_nmos[ids] @n.xdut.xmrv.nsg13_hv_pmos[ids] @n.xdut.xmsp.nsg13_hv_pmos[ids] @n.xdut.xmsf.nsg13_hv_pmos[ids]
tran 1n 4.5u 0 2n
let i_mp = @n.xdut.xpass.xm1.nsg13_hv_pmos[ids]
let i_m1 = @n.xdut.xm1.nsg13_hv_pmos[ids]
let i_mt = @n.xdut.xmt.nsg13_hv_nmos[ids]
let i_mtb = @n.xdut.xmtb.nsg13_hv_nmos[ids]
let i_mls = @n.xdut.xmls.nsg13_hv_pmos[ids]
let i_mlsp = @n.xdut.xmlsp.nsg13_hv_pmos[ids]
let i_mrd = @n.xdut.xmrd.nsg13_hv_pmos[ids]
let i_mf3 = @n.xdut.xmf3.nsg13_hv_nmos[ids]
let i_mf4 = @n.xdut.xmf4.nsg13_hv_nmos[ids]
let i_md3 = @n.xdut.xmd3.nsg13_hv_pmos[ids]
let i_mcg = @n.xdut.xmcg.nsg13_hv_nmos[ids]
let i_mrs = @n.xdut.xmrs.nsg13_hv_nmos[ids]
let i_mrl = @n.xdut.xmrl.nsg13_hv_nmos[ids]
let i_mrv = @n.xdut.xmrv.nsg13_hv_pmos[ids]
let i_msp = @n.xdut.xmsp.nsg13_hv_pmos[ids]
let i_msf = @n.xdut.xmsf.nsg13_hv_pmos[ids]
wrdata fall.dat v(vout) v(xdut.vpg) v(xdut.va) v(xdut.vb) v(xdut.nf) v(xdut.vea) i_mp i_m1 i_mt i_mtb i_mls i_mlsp i_mrd i_mf3 i_mf4 i_md3 i_mcg i_mrs i_mrl i_mrv i_msp i_msf
.endc
.end
