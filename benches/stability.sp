Integrator loop stability

* supply and references
vdd vdd 0 {vdd}
vrefp refpsrc 0 1.3
vrefn refnsrc 0 0.5
rrefp refpsrc refp 50
rrefn refnsrc refn 50
crefp refp 0 20p
crefn refn 0 20p

* The loops close inside the resonator cell, so each integrator is rebuilt here from the
* ota and cmfb cells with the resonator's capacitors and switches. Keep these sizes in step
* with the resonator. An open switch leads to vcm where the resonator leads to the other
* integrator, and a floating plate gets 1 TOhm to vcm for the operating point.
.subckt int1_load vdd vss vcm refp refn o1p o1n vg1p vg1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
* p side
xcf1p vg1p o1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=16
ccf1p_bottom o1p vss 32f
xrst1pn vg1p vss o1p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst1pp vg1p vdd o1p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcd1p d1p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xsd1pn o1p ph2 d1p vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xsd1pp o1p ph2b d1p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
rd1p d1p vcm 1t
xc2p t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=16
cc2p_bottom b2p vss 32f
xs2opn b2p ph1 o1p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2opp b2p ph1b o1p vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2bpn b2p ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2bpp b2p ph2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2tpn t2p ph1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2tpp t2p ph1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2gpn t2p ph2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2gpp t2p ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xcap mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=37
ccap_bottom bap vss 74f
xcbp mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=11
ccbp_bottom vcm vss 22f
xccp mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=37
cccp_bottom bcp vss 74f
xsaopn bap ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xsaopp bap ph2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xsabpn bap ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xsabpp bap ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xscbpn bcp ph2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xscbpp bcp ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xscgpn vg1p ph1e bcp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xscgpp vg1p ph1eb bcp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsmpn mp ph2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xsmpp mp ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
rmp mp vcm 1t
cw_vg1p vg1p vss 15f
cw_o1p o1p vss 10f
cw_t2p t2p vss 5f
cw_b2p b2p vss 5f
cw_bap bap vss 5f
cw_bcp bcp vss 5f
cw_mp mp vss 5f
* n side
xcf1n vg1n o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=16
ccf1n_bottom o1n vss 32f
xrst1nn vg1n vss o1n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst1np vg1n vdd o1n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcd1n d1n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xsd1nn o1n ph2 d1n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xsd1np o1n ph2b d1n vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
rd1n d1n vcm 1t
xc2n t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=16
cc2n_bottom b2n vss 32f
xs2onn b2n ph1 o1n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2onp b2n ph1b o1n vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2bnn b2n ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2bnp b2n ph2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2tnn t2n ph1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2tnp t2n ph1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2gnn t2n ph2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2gnp t2n ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xcan mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=37
ccan_bottom ban vss 74f
xcbn mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=11
ccbn_bottom vcm vss 22f
xccn mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=37
cccn_bottom bcn vss 74f
xsaonn ban ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xsaonp ban ph2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xsabnn ban ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xsabnp ban ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xscbnn bcn ph2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xscbnp bcn ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xscgnn vg1n ph1e bcn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xscgnp vg1n ph1eb bcn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsmnn mn ph2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xsmnp mn ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
rmn mn vcm 1t
cw_vg1n vg1n vss 15f
cw_o1n o1n vss 10f
cw_t2n t2n vss 5f
cw_b2n b2n vss 5f
cw_ban ban vss 5f
cw_bcn bcn vss 5f
cw_mn mn vss 5f
* sampler and DAC at mid-scale
rinp inp vcm 1.5k
rinn inn vcm 1.5k
xsampler vdd vss inp inn vg1p vg1n vcm ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vss sampler
xdac vdd vss vss vss vss vss vdd vdd vdd vdd vss vss refp refn vcm vg1p vg1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb dac
.ends int1_load

.subckt int2_load vdd vss vcm o2p o2n vg2p vg2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
* p side
xcf2p vg2p o2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=8
ccf2p_bottom o2p vss 16f
xrst2pn vg2p vss o2p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst2pp vg2p vdd o2p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl2p z2p vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrz2p o2p z2p vss sky130_fd_pr__res_high_po w=1.41 l=1
cqp o2p vss 50f
xc2p t2p b2p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=16
cc2p_bottom b2p vss 32f
xs2opn b2p ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2opp b2p ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2bpn b2p ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2bpp b2p ph2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2tpn t2p ph1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2tpp t2p ph1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2gpn vg2p ph2e t2p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2gpp vg2p ph2eb t2p vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xcap mp bap sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=37
ccap_bottom bap vss 74f
xcbp mp vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=11
ccbp_bottom vcm vss 22f
xccp mp bcp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=37
cccp_bottom bcp vss 74f
xsaopn bap ph2 o2p vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xsaopp bap ph2b o2p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xsabpn bap ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xsabpp bap ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xscbpn bcp ph2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xscbpp bcp ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xscgpn bcp ph1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xscgpp bcp ph1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsmpn mp ph2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xsmpp mp ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
rmp mp vcm 1t
cw_vg2p vg2p vss 3f
cw_o2p o2p vss 25f
cw_t2p t2p vss 5f
cw_b2p b2p vss 5f
cw_bap bap vss 5f
cw_bcp bcp vss 5f
cw_mp mp vss 5f
* n side
xcf2n vg2n o2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=8
ccf2n_bottom o2n vss 16f
xrst2nn vg2n vss o2n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst2np vg2n vdd o2n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl2n z2n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrz2n o2n z2n vss sky130_fd_pr__res_high_po w=1.41 l=1
cqn o2n vss 50f
xc2n t2n b2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=16
cc2n_bottom b2n vss 32f
xs2onn b2n ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2onp b2n ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2bnn b2n ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2bnp b2n ph2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2tnn t2n ph1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2tnp t2n ph1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2gnn vg2n ph2e t2n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xs2gnp vg2n ph2eb t2n vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xcan mn ban sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=37
ccan_bottom ban vss 74f
xcbn mn vcm sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=11
ccbn_bottom vcm vss 22f
xccn mn bcn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=37
cccn_bottom bcn vss 74f
xsaonn ban ph2 o2n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xsaonp ban ph2b o2n vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xsabnn ban ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xsabnp ban ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xscbnn bcn ph2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xscbnp bcn ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xscgnn bcn ph1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xscgnp bcn ph1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsmnn mn ph2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xsmnp mn ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
rmn mn vcm 1t
cw_vg2n vg2n vss 3f
cw_o2n o2n vss 25f
cw_t2n t2n vss 5f
cw_b2n b2n vss 5f
cw_ban ban vss 5f
cw_bcn bcn vss 5f
cw_mn mn vss 5f
.ends int2_load

* Each copy holds the phase lines at the levels of one setup. Inductors of 1 GH close the
* DC loops only. The cmc servo stands in for the charge on the sense capacitors, which have
* no DC path, and sets cmc to the output common mode less vcm plus vbn.
* INT1 in phase 1
xbias_i1a vdd 0 vbn_i1a vbp_i1a vbcn_i1a vbcp_i1a bias
vcm_i1a vcmsrc_i1a 0 0.9
rcm_i1a vcmsrc_i1a vcm_i1a 2k
ccm_i1a vcm_i1a 0 20p
xota_i1a vdd 0 in_n_i1a in_p_i1a o_p_i1a o_n_i1a cmcin_i1a vbn_i1a vbp_i1a vbcn_i1a vbcp_i1a ota
xcmfb_i1a vdd 0 o_p_i1a o_n_i1a cmc_i1a vcm_i1a vbn_i1a vdd 0 0 vdd cmfb
xload_i1a vdd 0 vcm_i1a refp refn o_p_i1a o_n_i1a g_p_i1a g_n_i1a vdd 0 vdd 0 0 vdd 0 vdd int1_load
vdp_i1a in_p_i1a g_p_i1a dc 0 ac 0
vdn_i1a in_n_i1a g_n_i1a dc 0 ac 0 180
idp_i1a 0 g_p_i1a dc 0 ac 0
idn_i1a 0 g_n_i1a dc 0 ac 0 180
vcc_i1a cmcin_i1a cmc_i1a dc 0 ac 0
icc_i1a 0 cmc_i1a dc 0 ac 0
lsp_i1a o_p_i1a g_p_i1a 1g
lsn_i1a o_n_i1a g_n_i1a 1g
ecmp_i1a cmp_i1a 0 o_p_i1a 0 0.5
ecmn_i1a cmo_i1a cmp_i1a o_n_i1a 0 0.5
ecmr_i1a cmx_i1a cmo_i1a vbn_i1a vcm_i1a 1
lcm_i1a cmx_i1a cmc_i1a 1g

* INT1 in phase 2
xbias_i1b vdd 0 vbn_i1b vbp_i1b vbcn_i1b vbcp_i1b bias
vcm_i1b vcmsrc_i1b 0 0.9
rcm_i1b vcmsrc_i1b vcm_i1b 2k
ccm_i1b vcm_i1b 0 20p
xota_i1b vdd 0 in_n_i1b in_p_i1b o_p_i1b o_n_i1b cmcin_i1b vbn_i1b vbp_i1b vbcn_i1b vbcp_i1b ota
xcmfb_i1b vdd 0 o_p_i1b o_n_i1b cmc_i1b vcm_i1b vbn_i1b 0 vdd vdd 0 cmfb
xload_i1b vdd 0 vcm_i1b refp refn o_p_i1b o_n_i1b g_p_i1b g_n_i1b 0 vdd 0 vdd vdd 0 vdd 0 int1_load
vdp_i1b in_p_i1b g_p_i1b dc 0 ac 0
vdn_i1b in_n_i1b g_n_i1b dc 0 ac 0 180
idp_i1b 0 g_p_i1b dc 0 ac 0
idn_i1b 0 g_n_i1b dc 0 ac 0 180
vcc_i1b cmcin_i1b cmc_i1b dc 0 ac 0
icc_i1b 0 cmc_i1b dc 0 ac 0
lsp_i1b o_p_i1b g_p_i1b 1g
lsn_i1b o_n_i1b g_n_i1b 1g
ecmp_i1b cmp_i1b 0 o_p_i1b 0 0.5
ecmn_i1b cmo_i1b cmp_i1b o_n_i1b 0 0.5
ecmr_i1b cmx_i1b cmo_i1b vbn_i1b vcm_i1b 1
lcm_i1b cmx_i1b cmc_i1b 1g

* INT2 in phase 1
xbias_i2a vdd 0 vbn_i2a vbp_i2a vbcn_i2a vbcp_i2a bias
vcm_i2a vcmsrc_i2a 0 0.9
rcm_i2a vcmsrc_i2a vcm_i2a 2k
ccm_i2a vcm_i2a 0 20p
xota_i2a vdd 0 in_n_i2a in_p_i2a o_p_i2a o_n_i2a cmcin_i2a vbn_i2a vbp_i2a vbcn_i2a vbcp_i2a ota
xcmfb_i2a vdd 0 o_p_i2a o_n_i2a cmc_i2a vcm_i2a vbn_i2a vdd 0 0 vdd cmfb
xload_i2a vdd 0 vcm_i2a o_p_i2a o_n_i2a g_p_i2a g_n_i2a vdd 0 vdd 0 0 vdd 0 vdd int2_load
vdp_i2a in_p_i2a g_p_i2a dc 0 ac 0
vdn_i2a in_n_i2a g_n_i2a dc 0 ac 0 180
idp_i2a 0 g_p_i2a dc 0 ac 0
idn_i2a 0 g_n_i2a dc 0 ac 0 180
vcc_i2a cmcin_i2a cmc_i2a dc 0 ac 0
icc_i2a 0 cmc_i2a dc 0 ac 0
lsp_i2a o_p_i2a g_p_i2a 1g
lsn_i2a o_n_i2a g_n_i2a 1g
ecmp_i2a cmp_i2a 0 o_p_i2a 0 0.5
ecmn_i2a cmo_i2a cmp_i2a o_n_i2a 0 0.5
ecmr_i2a cmx_i2a cmo_i2a vbn_i2a vcm_i2a 1
lcm_i2a cmx_i2a cmc_i2a 1g

* INT2 in phase 2
xbias_i2b vdd 0 vbn_i2b vbp_i2b vbcn_i2b vbcp_i2b bias
vcm_i2b vcmsrc_i2b 0 0.9
rcm_i2b vcmsrc_i2b vcm_i2b 2k
ccm_i2b vcm_i2b 0 20p
xota_i2b vdd 0 in_n_i2b in_p_i2b o_p_i2b o_n_i2b cmcin_i2b vbn_i2b vbp_i2b vbcn_i2b vbcp_i2b ota
xcmfb_i2b vdd 0 o_p_i2b o_n_i2b cmc_i2b vcm_i2b vbn_i2b 0 vdd vdd 0 cmfb
xload_i2b vdd 0 vcm_i2b o_p_i2b o_n_i2b g_p_i2b g_n_i2b 0 vdd 0 vdd vdd 0 vdd 0 int2_load
vdp_i2b in_p_i2b g_p_i2b dc 0 ac 0
vdn_i2b in_n_i2b g_n_i2b dc 0 ac 0 180
idp_i2b 0 g_p_i2b dc 0 ac 0
idn_i2b 0 g_n_i2b dc 0 ac 0 180
vcc_i2b cmcin_i2b cmc_i2b dc 0 ac 0
icc_i2b 0 cmc_i2b dc 0 ac 0
lsp_i2b o_p_i2b g_p_i2b 1g
lsn_i2b o_n_i2b g_n_i2b 1g
ecmp_i2b cmp_i2b 0 o_p_i2b 0 0.5
ecmn_i2b cmo_i2b cmp_i2b o_n_i2b 0 0.5
ecmr_i2b cmx_i2b cmo_i2b vbn_i2b vcm_i2b 1
lcm_i2b cmx_i2b cmc_i2b 1g

* open-loop gain, outputs 0 V off mid-rail
xbias_g0 vdd 0 vbn_g0 vbp_g0 vbcn_g0 vbcp_g0 bias
vcm_g0 vcm_g0 0 0.9
xota_g0 vdd 0 in_p_g0 in_n_g0 o_p_g0 o_n_g0 cmc_g0 vbn_g0 vbp_g0 vbcn_g0 vbcp_g0 ota
xcmfb_g0 vdd 0 o_p_g0 o_n_g0 cmc_g0 vcm_g0 vbn_g0 vdd 0 0 vdd cmfb
ecmp_g0 cmp_g0 0 o_p_g0 0 0.5
ecmn_g0 cmo_g0 cmp_g0 o_n_g0 0 0.5
ecmr_g0 cmx_g0 cmo_g0 vbn_g0 vcm_g0 1
lcm_g0 cmx_g0 cmc_g0 1g
vsp_g0 o_p_g0 fb_n_g0 0
vsn_g0 fb_p_g0 o_n_g0 0
lfp_g0 fb_n_g0 in_n_g0 1g
lfn_g0 fb_p_g0 in_p_g0 1g
cap_g0 in_p_g0 ap_g0 1
can_g0 in_n_g0 an_g0 1
vap_g0 ap_g0 0 dc 0 ac 0.5
van_g0 an_g0 0 dc 0 ac 0.5 180
clp_g0 o_p_g0 0 1p
cln_g0 o_n_g0 0 1p

* open-loop gain, outputs 0.35 V off mid-rail
xbias_g35 vdd 0 vbn_g35 vbp_g35 vbcn_g35 vbcp_g35 bias
vcm_g35 vcm_g35 0 0.9
xota_g35 vdd 0 in_p_g35 in_n_g35 o_p_g35 o_n_g35 cmc_g35 vbn_g35 vbp_g35 vbcn_g35 vbcp_g35 ota
xcmfb_g35 vdd 0 o_p_g35 o_n_g35 cmc_g35 vcm_g35 vbn_g35 vdd 0 0 vdd cmfb
ecmp_g35 cmp_g35 0 o_p_g35 0 0.5
ecmn_g35 cmo_g35 cmp_g35 o_n_g35 0 0.5
ecmr_g35 cmx_g35 cmo_g35 vbn_g35 vcm_g35 1
lcm_g35 cmx_g35 cmc_g35 1g
vsp_g35 o_p_g35 fb_n_g35 0.35
vsn_g35 fb_p_g35 o_n_g35 0.35
lfp_g35 fb_n_g35 in_n_g35 1g
lfn_g35 fb_p_g35 in_p_g35 1g
cap_g35 in_p_g35 ap_g35 1
can_g35 in_n_g35 an_g35 1
vap_g35 ap_g35 0 dc 0 ac 0.5
van_g35 an_g35 0 dc 0 ac 0.5 180
clp_g35 o_p_g35 0 1p
cln_g35 o_n_g35 0 1p

* starting point for the operating point
.nodeset v(o_p_i1a)=0.9 v(o_n_i1a)=0.9 v(g_p_i1a)=0.9 v(g_n_i1a)=0.9 v(cmc_i1a)=0.72
.nodeset v(o_p_i1b)=0.9 v(o_n_i1b)=0.9 v(g_p_i1b)=0.9 v(g_n_i1b)=0.9 v(cmc_i1b)=0.72
.nodeset v(o_p_i2a)=0.9 v(o_n_i2a)=0.9 v(g_p_i2a)=0.9 v(g_n_i2a)=0.9 v(cmc_i2a)=0.72
.nodeset v(o_p_i2b)=0.9 v(o_n_i2b)=0.9 v(g_p_i2b)=0.9 v(g_n_i2b)=0.9 v(cmc_i2b)=0.72
.nodeset v(o_p_g0)=0.9 v(o_n_g0)=0.9 v(cmc_g0)=0.72
.nodeset v(o_p_g35)=1.25 v(o_n_g35)=0.55 v(cmc_g35)=0.72

.control
set noaskquit
save v(g_p_i1a) i(vdp_i1a) v(cmc_i1a) i(vcc_i1a) v(g_p_i1b) i(vdp_i1b) v(cmc_i1b) i(vcc_i1b) v(g_p_i2a) i(vdp_i2a) v(cmc_i2a) i(vcc_i2a) v(g_p_i2b) i(vdp_i2b) v(cmc_i2b) i(vcc_i2b) v(o_p_g0) v(o_n_g0) v(in_p_g0) v(in_n_g0) v(o_p_g35) v(o_n_g35) v(in_p_g35) v(in_n_g35)

* inject differential voltage
alter @vdp_i1a[acmag] = 1
alter @vdp_i1b[acmag] = 1
alter @vdp_i2a[acmag] = 1
alter @vdp_i2b[acmag] = 1
alter @vdn_i1a[acmag] = 1
alter @vdn_i1b[acmag] = 1
alter @vdn_i2a[acmag] = 1
alter @vdn_i2b[acmag] = 1
ac dec 40 1k 10g

* inject differential current
alter @vdp_i1a[acmag] = 0
alter @vdp_i1b[acmag] = 0
alter @vdp_i2a[acmag] = 0
alter @vdp_i2b[acmag] = 0
alter @vdn_i1a[acmag] = 0
alter @vdn_i1b[acmag] = 0
alter @vdn_i2a[acmag] = 0
alter @vdn_i2b[acmag] = 0
alter @idp_i1a[acmag] = 1
alter @idp_i1b[acmag] = 1
alter @idp_i2a[acmag] = 1
alter @idp_i2b[acmag] = 1
alter @idn_i1a[acmag] = 1
alter @idn_i1b[acmag] = 1
alter @idn_i2a[acmag] = 1
alter @idn_i2b[acmag] = 1
ac dec 40 1k 10g

* inject common-mode voltage
alter @idp_i1a[acmag] = 0
alter @idp_i1b[acmag] = 0
alter @idp_i2a[acmag] = 0
alter @idp_i2b[acmag] = 0
alter @idn_i1a[acmag] = 0
alter @idn_i1b[acmag] = 0
alter @idn_i2a[acmag] = 0
alter @idn_i2b[acmag] = 0
alter @vcc_i1a[acmag] = 1
alter @vcc_i1b[acmag] = 1
alter @vcc_i2a[acmag] = 1
alter @vcc_i2b[acmag] = 1
ac dec 40 1k 10g

* inject common-mode current
alter @vcc_i1a[acmag] = 0
alter @vcc_i1b[acmag] = 0
alter @vcc_i2a[acmag] = 0
alter @vcc_i2b[acmag] = 0
alter @icc_i1a[acmag] = 1
alter @icc_i1b[acmag] = 1
alter @icc_i2a[acmag] = 1
alter @icc_i2b[acmag] = 1
ac dec 40 1k 10g

* combine the injections into loop gains, T = -(v + i) / (1 + v + i)
* (Tian et al., Striving for small-signal stability, 2001)
let tdm_i1a = -(ac1.v(g_p_i1a) - ac2.i(vdp_i1a)) / (1 + ac1.v(g_p_i1a) - ac2.i(vdp_i1a))
let tcm_i1a = -(ac3.v(cmc_i1a) - ac4.i(vcc_i1a)) / (1 + ac3.v(cmc_i1a) - ac4.i(vcc_i1a))
let mag_dm_i1a = db(tdm_i1a)
let ph_dm_i1a = 180 / pi * cph(tdm_i1a)
meas ac fc_dm_i1a when mag_dm_i1a = 0
meas ac phc_dm_i1a find ph_dm_i1a when mag_dm_i1a = 0
let pm_dm_i1a = 180 + phc_dm_i1a
let mag_cm_i1a = db(tcm_i1a)
let ph_cm_i1a = 180 / pi * cph(tcm_i1a)
meas ac fc_cm_i1a when mag_cm_i1a = 0
meas ac phc_cm_i1a find ph_cm_i1a when mag_cm_i1a = 0
let pm_cm_i1a = 180 + phc_cm_i1a
let tdm_i1b = -(ac1.v(g_p_i1b) - ac2.i(vdp_i1b)) / (1 + ac1.v(g_p_i1b) - ac2.i(vdp_i1b))
let tcm_i1b = -(ac3.v(cmc_i1b) - ac4.i(vcc_i1b)) / (1 + ac3.v(cmc_i1b) - ac4.i(vcc_i1b))
let mag_dm_i1b = db(tdm_i1b)
let ph_dm_i1b = 180 / pi * cph(tdm_i1b)
meas ac fc_dm_i1b when mag_dm_i1b = 0
meas ac phc_dm_i1b find ph_dm_i1b when mag_dm_i1b = 0
let pm_dm_i1b = 180 + phc_dm_i1b
let mag_cm_i1b = db(tcm_i1b)
let ph_cm_i1b = 180 / pi * cph(tcm_i1b)
meas ac fc_cm_i1b when mag_cm_i1b = 0
meas ac phc_cm_i1b find ph_cm_i1b when mag_cm_i1b = 0
let pm_cm_i1b = 180 + phc_cm_i1b
let tdm_i2a = -(ac1.v(g_p_i2a) - ac2.i(vdp_i2a)) / (1 + ac1.v(g_p_i2a) - ac2.i(vdp_i2a))
let tcm_i2a = -(ac3.v(cmc_i2a) - ac4.i(vcc_i2a)) / (1 + ac3.v(cmc_i2a) - ac4.i(vcc_i2a))
let mag_dm_i2a = db(tdm_i2a)
let ph_dm_i2a = 180 / pi * cph(tdm_i2a)
meas ac fc_dm_i2a when mag_dm_i2a = 0
meas ac phc_dm_i2a find ph_dm_i2a when mag_dm_i2a = 0
let pm_dm_i2a = 180 + phc_dm_i2a
let mag_cm_i2a = db(tcm_i2a)
let ph_cm_i2a = 180 / pi * cph(tcm_i2a)
meas ac fc_cm_i2a when mag_cm_i2a = 0
meas ac phc_cm_i2a find ph_cm_i2a when mag_cm_i2a = 0
let pm_cm_i2a = 180 + phc_cm_i2a
let tdm_i2b = -(ac1.v(g_p_i2b) - ac2.i(vdp_i2b)) / (1 + ac1.v(g_p_i2b) - ac2.i(vdp_i2b))
let tcm_i2b = -(ac3.v(cmc_i2b) - ac4.i(vcc_i2b)) / (1 + ac3.v(cmc_i2b) - ac4.i(vcc_i2b))
let mag_dm_i2b = db(tdm_i2b)
let ph_dm_i2b = 180 / pi * cph(tdm_i2b)
meas ac fc_dm_i2b when mag_dm_i2b = 0
meas ac phc_dm_i2b find ph_dm_i2b when mag_dm_i2b = 0
let pm_dm_i2b = 180 + phc_dm_i2b
let mag_cm_i2b = db(tcm_i2b)
let ph_cm_i2b = 180 / pi * cph(tcm_i2b)
meas ac fc_cm_i2b when mag_cm_i2b = 0
meas ac phc_cm_i2b find ph_cm_i2b when mag_cm_i2b = 0
let pm_cm_i2b = 180 + phc_cm_i2b

* lower margin of the two phase setups
let pm_int1_dm = pm_dm_i1a
if pm_dm_i1b < pm_dm_i1a
  let pm_int1_dm = pm_dm_i1b
end
let pm_int1_cm = pm_cm_i1a
if pm_cm_i1b < pm_cm_i1a
  let pm_int1_cm = pm_cm_i1b
end
let pm_int2_dm = pm_dm_i2a
if pm_dm_i2b < pm_dm_i2a
  let pm_int2_dm = pm_dm_i2b
end
let pm_int2_cm = pm_cm_i2a
if pm_cm_i2b < pm_cm_i2a
  let pm_int2_cm = pm_cm_i2b
end

* settling in the integrating setups
let tau_int1 = 1e9 / (2 * pi * fc_dm_i1a)
let tau_int2 = 1e9 / (2 * pi * fc_dm_i2b)

* open-loop gain at 1 kHz
let gain_g0 = db((ac1.v(o_p_g0) - ac1.v(o_n_g0)) / (ac1.v(in_p_g0) - ac1.v(in_n_g0)))
meas ac a0_g0 find gain_g0 at = 1e3
let gain_g35 = db((ac1.v(o_p_g35) - ac1.v(o_n_g35)) / (ac1.v(in_p_g35) - ac1.v(in_n_g35)))
meas ac a0_g35 find gain_g35 at = 1e3
let a0 = a0_g0
if a0_g35 < a0_g0
  let a0 = a0_g35
end

echo "pm_int1_dm_deg = $&pm_int1_dm"
echo "pm_int1_cm_deg = $&pm_int1_cm"
echo "pm_int2_dm_deg = $&pm_int2_dm"
echo "pm_int2_cm_deg = $&pm_int2_cm"
echo "tau_int1_ns = $&tau_int1"
echo "tau_int2_ns = $&tau_int2"
echo "a0_db = $&a0"
echo "a0_mid_db = $&a0_g0"
echo "pm_int1_dm_phase1_deg = $&pm_dm_i1a"
echo "pm_int1_dm_phase2_deg = $&pm_dm_i1b"
echo "pm_int2_dm_phase1_deg = $&pm_dm_i2a"
echo "pm_int2_dm_phase2_deg = $&pm_dm_i2b"
echo "pm_int1_cm_phase1_deg = $&pm_cm_i1a"
echo "pm_int1_cm_phase2_deg = $&pm_cm_i1b"
echo "pm_int2_cm_phase1_deg = $&pm_cm_i2a"
echo "pm_int2_cm_phase2_deg = $&pm_cm_i2b"
.endc

.end
