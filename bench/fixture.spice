* kaolna bench fixture
* The pad sources and the bench current come from bench/supplies.spice, or from the startup bench's own ramps.

* supplies, each through its own bond wire from its pad
Lbw1 vdd_pad vdd_bw 1n
Rbw1 vdd_bw vdd 0.1
Lbw2 dump_pad dump_bw 1n
Rbw2 dump_bw vdd_dump 0.1

* gain and enable pins through 1 kohm
Rgc0 pin0 gc0 1k
Rgc1 pin1 gc1 1k
Rgc2 pin2 gc2 1k
Ren pinen en 1k

Xdut rfin rfout gc0 gc1 gc2 en ibias vdd vdd_dump 0 kaolna_lna

* mixer-input load, 300 fF || 2 kohm
XCmix rfout 0 cap_cmim w=14u l=14u m=1
XRmix rfout 0 0 rppd w=0.5u l=3.5u m=1 b=0

* op record of every bias-loop device, written by each bench after its op (kaolna/opcheck.py judges it)
.control
alias bias_record wrdata bias_op.txt @n.xdut.xcore.xbias.xmnc.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmnc.nsg13_lv_nmos[vdss] @n.xdut.xcore.xbias.xmpd.nsg13_lv_pmos[vds] @n.xdut.xcore.xbias.xmpd.nsg13_lv_pmos[vdss] @n.xdut.xcore.xbias.xmprep.nsg13_lv_pmos[vds] @n.xdut.xcore.xbias.xmprep.nsg13_lv_pmos[vdss] @n.xdut.xcore.xbias.xmpbn.nsg13_lv_pmos[vds] @n.xdut.xcore.xbias.xmpbn.nsg13_lv_pmos[vdss] @n.xdut.xcore.xbias.xmpr.nsg13_lv_pmos[vds] @n.xdut.xcore.xbias.xmpr.nsg13_lv_pmos[vdss] @n.xdut.xcore.xbias.xmnd.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmnd.nsg13_lv_nmos[vdss] @n.xdut.xcore.xbias.xmnr.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmnr.nsg13_lv_nmos[vdss] @n.xdut.xcore.xbias.xmgs.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmgs.nsg13_lv_nmos[vdss] @n.xdut.xcore.xbias.xmbs.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmbs.nsg13_lv_nmos[vdss] @n.xdut.xcore.xbias.xmd.nsg13_lv_pmos[vds] @n.xdut.xcore.xbias.xmd.nsg13_lv_pmos[vdss] @n.xdut.xcore.xbias.xmrc.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmrc.nsg13_lv_nmos[vdss] @n.xdut.xcore.xbias.xmrepa.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmrepa.nsg13_lv_nmos[vdss] @n.xdut.xcore.xbias.xmrepb.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmrepb.nsg13_lv_nmos[vdss] @n.xdut.xcore.xbias.xmrepc.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmrepc.nsg13_lv_nmos[vdss] @n.xdut.xcore.xbias.xmrepd.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmrepd.nsg13_lv_nmos[vdss] @n.xdut.xcore.xbias.xmrepe.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmrepe.nsg13_lv_nmos[vdss] @n.xdut.xcore.xbias.xmrepf.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmrepf.nsg13_lv_nmos[vdss] @n.xdut.xcore.xbias.xmrepg.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmrepg.nsg13_lv_nmos[vdss] @n.xdut.xcore.xbias.xmreph.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmreph.nsg13_lv_nmos[vdss] @n.xdut.xcore.xbias.xmcg1.nsg13_lv_pmos[vds] @n.xdut.xcore.xbias.xmcg1.nsg13_lv_pmos[vdss] @n.xdut.xcore.xbias.xmf1.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmf1.nsg13_lv_nmos[vdss] @n.xdut.xcore.xbias.xmf2.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmf2.nsg13_lv_nmos[vdss] @n.xdut.xcore.xbias.xmh1.nsg13_lv_pmos[vds] @n.xdut.xcore.xbias.xmh1.nsg13_lv_pmos[vdss] @n.xdut.xcore.xbias.xmh2.nsg13_lv_pmos[vds] @n.xdut.xcore.xbias.xmh2.nsg13_lv_pmos[vdss] @n.xdut.xcore.xbias.xmbf.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmbf.nsg13_lv_nmos[vdss] @n.xdut.xcore.xbias.xmbn.nsg13_lv_nmos[vds] @n.xdut.xcore.xbias.xmbn.nsg13_lv_nmos[vdss] @n.xdut.xcore.xbias.xmcg2.nsg13_lv_pmos[vds] @n.xdut.xcore.xbias.xmcg2.nsg13_lv_pmos[vdss]
.endc
