* extracted_bench.spice
x1 RFIN OUTP OUTN IBIAS VDD GND balun
VRF RFIN GND 0.6
VB IBIAS GND 0.7
VDD VDD GND {vdd}
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include $ROOT/tests/cases/extracted_schematic.spice
.param vdd=1.2
.control
op
print @n.x1.xm1.nsg13_lv_nmos[ids] @n.x1.xm1.nsg13_lv_nmos[vds] > op.txt
print @n.x1.xm6a.nsg13_lv_nmos[ids] @n.x1.xm6b.nsg13_lv_nmos[ids] >> op.txt
print @n.x1.xstack.xa2.nsg13_lv_nmos[ids] @n.x1.xstack.xa1.nsg13_lv_nmos[gm] v(x1.outp) >> op.txt
print @q.x1.xtail.xqout1.qnpn13g2[ic] v(x1.xtail.eout2) >> op.txt
.endc
.end
